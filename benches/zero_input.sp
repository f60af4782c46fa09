* quadratic cell at zero input with an excess of the I4 source over its sink in M14
Xdut IIN I4 IOUT VSS DNW quadratic_cell
Vss VSS 0 0
Vsupply VDDA 0 {vdd}
Vdnw DNW 0 {vdd}
Vout IOUT 0 3.0
Isource VDDA I4 20u
Isink IIN VSS 20u
Iexcess VDDA IIN 0

.control
set num_threads=1
* IOUT sinks I16, and the block's output is I16 less I5 = I4/4, since M13 is off at zero input
alter Iexcess dc = 0
op
let iout_0 = (-i(vout) - 5e-6) * 1e6
echo "iout_excess_0_ua = $&iout_0"
alter Iexcess dc = 0.1u
op
let iout_0p1u = (-i(vout) - 5e-6) * 1e6
echo "iout_excess_0p1u_ua = $&iout_0p1u"
alter Iexcess dc = 0.3u
op
let iout_0p3u = (-i(vout) - 5e-6) * 1e6
echo "iout_excess_0p3u_ua = $&iout_0p3u"
alter Iexcess dc = 1u
op
let iout_1u = (-i(vout) - 5e-6) * 1e6
echo "iout_excess_1u_ua = $&iout_1u"
.endc
.end
