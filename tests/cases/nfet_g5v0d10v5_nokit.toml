# a characterisation of a device from another kit
device = "nokit_fd_pr__nfet_5v"
corner = "tt"

[[geometry]]
w = 3
l = 2
kp = 8.45118e-05
vth = 0.75937
