* Stand-in extracted netlist for the nodes that the starts leave out of their nodesets (written for the tests)
.subckt sqrt_extractor in out gd mid VDD VSS
* a stack of three devices of gate gd: s1 and s2 are its inner nodes, s1 with a wire capacitance
X1 out gd s1 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=0.0725 pd=0.79 as=0.0725 ps=0.79 w=0.5 l=19
X2 s1 gd s2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=19
X3 s2 gd VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=19
Cw1 s1 VSS 3.2e-17
* a stack whose middle node also drives a gate
X4 out gd t1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=19
X5 t1 gd VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=19
X6 VDD t1 in VDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
* two devices of different gates in series
X7 out gd u1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=19
X8 u1 in VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=19
* an n and a p device of one gate
X9 out gd w1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=19
X10 w1 gd VSS VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=19
* a port between two devices of one gate
X11 out gd mid VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=19
X12 mid gd VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=19
* a stack node that also meets a resistor, whose own inner nodes are the kit's
X13 out gd r1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=19
X14 r1 gd VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=19
X15 r1 in VSS sky130_fd_pr__res_xhigh_po_1p41 l=7
* a node between three devices of one gate
X16 out gd v1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=19
X17 v1 gd VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=19
X18 v1 gd VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=19
.ends sqrt_extractor
