* the device is never closed
.subckt sky130_fd_pr__nfet_g5v0d10v5 d g s b
M1 d g s b nhv_model
.model nhv_model.1 nmos
+ level = 54 alpha0 = 1e-8
