# a characterisation cut off in the middle of a table
device = "sky130_fd_pr__nfet_g5v0d10v5"
corner = "tt"

[[geometry]]
w = 3
l = 2
kp = 8.45118e-05
vth = 0.759
fit_rms = [1.5e-03,
