# a characterisation whose fit lost its slope
device = "sky130_fd_pr__nfet_g5v0d10v5"
corner = "tt"

[[geometry]]
w = 3
l = 2
kp = "nan?"
vth = 0.75937
