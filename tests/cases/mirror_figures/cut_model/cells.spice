* The cells of bench mirror_p
* tc_mirror_p, extracted by Magic
.subckt tc_mirror_p IREF OUT1 OUT2 VCASC VDD
X0 OUT1 VCASC X1 VDD sky130_fd_pr__pfet_g5v0d10v5 ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=1
X1 X1 IREF VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=4
X2 a_1520_830# VCASC OUT2 VDD sky130_fd_pr__pfet_g5v0d10v5 ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=1
X3 VDD IREF a_1520_830# VDD sky130_fd_pr__pfet_g5v0d10v5 ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=4
X4 IREF VCASC X0 VDD sky130_fd_pr__pfet_g5v0d10v5 ad=5.8 pd=40.58
+ as=5.8 ps=40.58 w=20 l=1
X5 X0 IREF VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=5.8 pd=40.58 as=5.8 ps=40.58 w=20 l=4
X6 VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=5.8 pd=40.58 as=0 ps=0 w=20 l=4
Cw0 OUT1 OUT2 1.0e-15
.ends
