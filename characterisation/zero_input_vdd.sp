* sqrt_core at zero input, tt, VDD 4.5 V to 5.5 V: where the source/sink excess in M14 comes from
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/corners/tt.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/corners/tt/specialized_cells.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice
.include ../cells/quadratic_cell.spice
.include ../cells/sqrt_core.spice
.temp 27
.param vdd=5.0

* the sqcore bench's biases, with no input current
Xdut IIN IQ IOUT VCM VCN VCP VDD VSS ISENSE sqrt_core
Vdd VDD 0 {vdd}
Vss VSS 0 0
Vcm VCM 0 {vdd-3.0}
Vcp VCP 0 {vdd-2.1}
Vcn VCN 0 1.6
Vout IOUT VSS 3.0
Vsense ISENSE VSS 1.5
Iq VDD IQ 5u
Iin IIN VSS 0

.control
set num_threads=1
foreach supply 4.5 5.0 5.5
  alterparam vdd = $supply
  reset
  op
  * the kit reports id of either kind as a positive magnitude; isub is a cascode's substrate current
  let source = 8e6 * @m.xdut.xmps_0.msky130_fd_pr__pfet_g5v0d10v5[id]
  let sink = 8e6 * @m.xdut.xmns_0.msky130_fd_pr__nfet_g5v0d10v5[id]
  let excess = source - sink
  let reference = 2e6 * (@m.xdut.xmpq_0.msky130_fd_pr__pfet_g5v0d10v5[id] - @m.xdut.xmnp_0.msky130_fd_pr__nfet_g5v0d10v5[id])
  let body = 2e6 * @m.xdut.xcmnp_0.msky130_fd_pr__nfet_g5v0d10v5[isub]
  let m14 = 1e6 * @m.xdut.xquad.xm14.msky130_fd_pr__nfet_g5v0d10v5[id]
  let iout = -1e6 * i(vout)
  let pq = v(xdut.pq)
  echo "vdd_$supply pq_v = $&pq"
  echo "vdd_$supply excess_ua = $&excess"
  echo "vdd_$supply mpq_less_mnp_ua = $&reference"
  echo "vdd_$supply cmnp_body_ua = $&body"
  echo "vdd_$supply m14_ua = $&m14"
  echo "vdd_$supply iout_ua = $&iout"
end
.endc
.end
