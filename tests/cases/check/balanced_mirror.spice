* 1:2:2 cascode mirror with balanced outputs, hand-written for the wiring balance tests
* the reference branch (X0, IREF) is wired unlike the outputs on purpose, and inner nets are in lower case
.subckt tc_balance IREF OUT1 OUT2 VCASC VSS
X0 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=2.32 pd=16.58 as=9.28 ps=66.32 w=8 l=4
X1 x0 IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=4
X2 x1 IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=4
X3 x1 IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=4
X4 x2 IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=4
X5 x2 IREF VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=4
X6 IREF VCASC x0 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=1
X7 OUT1 VCASC x1 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=1
X8 OUT1 VCASC x1 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=1
X9 OUT2 VCASC x2 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=1
X10 OUT2 VCASC x2 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=1
X11 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=2.32 pd=16.58 as=0 ps=0 w=8 l=1
Cw0 IREF OUT1 4.7e-16
Cw1 IREF OUT2 4.7e-16
Cw2 IREF VCASC 5.65e-15
Cw3 IREF VSS 2.5e-14
Cw4 IREF x0 1.13e-14
Cw5 IREF x1 5.2e-15
Cw6 IREF x2 5.2e-15
Cw7 OUT1 OUT2 2.9e-16
Cw8 OUT1 VCASC 1.21e-15
Cw9 OUT1 VSS 2e-14
Cw10 OUT1 x0 3.2e-16
Cw11 OUT1 x1 5.78e-15
Cw12 OUT1 x2 4.5e-16
Cw13 OUT2 VCASC 1.21e-15
Cw14 OUT2 VSS 2e-14
Cw15 OUT2 x0 3.2e-16
Cw16 OUT2 x1 4.5e-16
Cw17 OUT2 x2 5.78e-15
Cw18 VCASC VSS 3e-15
Cw19 VCASC x0 1e-15
Cw20 VCASC x1 1.5e-15
Cw21 VCASC x2 1.5e-15
Cw22 VSS x0 4e-15
Cw23 VSS x1 8e-15
Cw24 VSS x2 8e-15
Cw25 x0 x1 6e-16
Cw26 x0 x2 6e-16
Cw27 x1 x2 3e-16
.ends tc_balance
