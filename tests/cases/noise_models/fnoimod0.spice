* nfet_test uses the KF/AF flicker model (fnoimod = 0)
.subckt  sky130_fd_pr__nfet_other  d g s b  mult=1
Mother d g s b other_model l = {l} w = {w}
.model other_model.1 nmos
+ level = 54 fnoimod = 1 toxe = 2E-8 epsrox = 3.9
+ noia = 9E41 noib = 0 noic = 0 ef = 1
.ends sky130_fd_pr__nfet_other

.subckt  sky130_fd_pr__nfet_test  d g s b  mult=1
.param  l = 1 w = 1 nf = 1
Mtest d g s b test_model l = {l} w = {w}
.model test_model.1 nmos
+ level = 54 lmin = 8E-6 lmax = 2.02E-5
+ rgatemod = 0 epsrox = 3.9 toxe = 1.16E-8
+ fnoimod = 0 tnoimod = 1 diomod = 1
+ egidl = 0.8 noia = 2.6E41 noib = 8.53E24
+ noic = 8.4E7 em = 4.1E7 af = 1
+ ef = 0.89 kf = 0 lintnoi = 0
+ tnoia = 7.5E6 tnoib = 7.2E6 ntnoi = 1
.model test_model.2 nmos
+ level = 54 lmin = 1E-6 lmax = 8E-6
+ rgatemod = 0 epsrox = 3.9 toxe = 1.16E-8
+ fnoimod = 0 tnoimod = 1 diomod = 1
+ egidl = 0.8 noia = 2.6E41 noib = 8.53E24
+ noic = 8.4E7 em = 4.1E7 af = 1
+ ef = 0.89 kf = 0 lintnoi = 0
.ends sky130_fd_pr__nfet_test
