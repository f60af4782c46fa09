* a core netlist without the cascode over MNP
.subckt sqrt_core IIN IQ IOUT VCM VCN VCP VDD VSS
XM6_0 IIN IIN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
XMNP_0 PQ IQ VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=16
.ends
