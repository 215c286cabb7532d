* nfet_test holds no model card
.subckt  sky130_fd_pr__nfet_other  d g s b  mult=1
Mother d g s b other_model l = {l} w = {w}
.model other_model.1 nmos
+ level = 54 fnoimod = 1 toxe = 2E-8 epsrox = 3.9
+ noia = 9E41 noib = 0 noic = 0 ef = 1
.ends sky130_fd_pr__nfet_other

.subckt  sky130_fd_pr__nfet_test  d g s b  mult=1
.param  l = 1 w = 1 nf = 1
Mtest d g s b test_model l = {l} w = {w}
.ends sky130_fd_pr__nfet_test
