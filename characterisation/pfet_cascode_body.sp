* body current of a 5 V pfet cascode under M7 at ff, 5.5 V: L = 2 um against L = 4 um
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_ff.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_low.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_low.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_global.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_fet.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/corners/ff.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/corners/ff/specialized_cells.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/rescap/res_low__cap_low.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/rescap/res_low__cap_low__lin.spice
.temp 27

Vdd VDD 0 5.5
Vx X 0 1.0
Vcm VCM 0 2.7
Iin N6 0 20u

* diode and copy, one 4/4 unit each; a cascode's drain current less its source current is body current
X6 N6 N6 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
X7a A2 N6 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
Vs2 A2 B2 0
Xc2 D2 VCM B2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2
Vd2 D2 X 0
X7b A4 N6 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
Vs4 A4 B4 0
Xc4 D4 VCM B4 VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4
Vd4 D4 X 0

.control
set num_threads=1
op
let body_l2 = (i(vd2) - i(vs2)) / i(vs2) * 100
let body_l4 = (i(vd4) - i(vs4)) / i(vs4) * 100
echo "body_l2_pct = $&body_l2"
echo "body_l4_pct = $&body_l4"
.endc
.end
