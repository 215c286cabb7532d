* Two bins of a made-up nfet_g5v0d10v5 beside a pfet, laid out as the kit's continuous models are
.subckt  sky130_fd_pr__pfet_g5v0d10v5  d g s b  mult=1
.param  l = 1 w = 1
Msky130_fd_pr__pfet_g5v0d10v5  d g s b phv_model l = {l} w = {w}
.model phv_model.1 pmos
+ level = 54 alpha0 = 4.0E-8 beta0 = 20
.ends sky130_fd_pr__pfet_g5v0d10v5

.subckt  sky130_fd_pr__nfet_g5v0d10v5  d g s b  mult=1
.param  l = 1 w = 1
Msky130_fd_pr__nfet_g5v0d10v5  d g s b nhv_model l = {l} w = {w}
.model nhv_model.1 nmos
+ level = 54 lmin = 5E-7 lmax = 2E-6
+ alpha0 = 1.6301e-008 lalpha0 = -2.2E-11
+ alpha1 = 0.5 beta0 = 36.96
.model nhv_model.2 nmos
+ level = 54 lmin = 2E-6 lmax = 2E-5
+ vtl = 0 xn = 3 alpha0 = 3.0448E-7 walpha0 = 1E-12 palpha0 = -.5e-18
+ alpha1 = 0.72 beta0 = 37.72
.ends sky130_fd_pr__nfet_g5v0d10v5
