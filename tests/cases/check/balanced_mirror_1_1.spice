* 1:1 cascode mirror with one output and balanced midpoints, hand-written for the wiring balance tests
* IREF carries the gates as well as the reference drain, so it is wired unlike OUT1, while x0 and x1 see the
* same wiring with IREF and OUT1 exchanged (x0 to IREF and OUT1 14.4 fF together, and x1 the same)
.subckt tc_balance IREF OUT1 VCASC VSS
X0 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=2.32 pd=16.58 as=4.64 ps=33.16 w=8 l=4
X1 x0 IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=4
X2 x1 IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=4
X3 x1 IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=4
X4 x0 IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=4
X5 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=2.32 pd=16.58 as=0 ps=0 w=8 l=4
X6 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=2.32 pd=16.58 as=4.64 ps=33.16 w=8 l=1
X7 IREF VCASC x0 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=1
X8 OUT1 VCASC x1 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=1
X9 OUT1 VCASC x1 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=1
X10 IREF VCASC x0 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=1
X11 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=2.32 pd=16.58 as=0 ps=0 w=8 l=1
Cw0 IREF OUT1 8.2e-16
Cw1 IREF VCASC 6.97e-15
Cw2 IREF VSS 1.9e-14
Cw3 IREF x0 1.18e-14
Cw4 IREF x1 8.6e-15
Cw5 OUT1 VCASC 2.21e-15
Cw6 OUT1 VSS 5.4e-15
Cw7 OUT1 x0 2.6e-15
Cw8 OUT1 x1 5.8e-15
Cw9 VCASC VSS 1.2e-14
Cw10 VCASC x0 2.4e-15
Cw11 VCASC x1 2.4e-15
Cw12 VSS x0 1.5e-14
Cw13 VSS x1 1.5e-14
Cw14 x0 x1 4.5e-15
.ends tc_balance
