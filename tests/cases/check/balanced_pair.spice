* input pair with balanced wiring, hand-written for the wiring balance tests
.subckt tc_balance G1 G2 D1 D2 S VSS
X0 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=5.8 ps=42.32 w=5 l=1
X1 D1 G1 S VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=1
X2 D2 G2 S VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=1
X3 D2 G2 S VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=1
X4 D1 G1 S VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=1
X5 VSS VSS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=0 ps=0 w=5 l=1
Cw0 D1 D2 3e-16
Cw1 D1 G1 5e-15
Cw2 D1 G2 2e-16
Cw3 D1 S 1e-13
Cw4 D1 VSS 2e-15
Cw5 D2 G1 2e-16
Cw6 D2 G2 5e-15
Cw7 D2 S 1e-13
Cw8 D2 VSS 2e-15
Cw9 G1 G2 5e-16
Cw10 G1 S 1.4e-15
Cw11 G1 VSS 3e-15
Cw12 G2 S 1.4e-15
Cw13 G2 VSS 3e-15
Cw14 S VSS 3.5e-15
.ends tc_balance
