* two matched MIM capacitors with balanced wiring, hand-written for the wiring balance tests
.subckt tc_balance C1T C1B C2T C2B VSS
X0 C1T C1B sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X1 C2T C2B sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X2 C2T C2B sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X3 C1T C1B sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X4 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=4 w=4
Cw0 C1T C1B 1e-14
Cw1 C2T C2B 1e-14
Cw2 C1T VSS 2e-15
Cw3 C2T VSS 2e-15
Cw4 C1B VSS 2e-14
Cw5 C2B VSS 2e-14
Cw6 C1T C2T 3e-16
Cw7 C1B C2B 5e-16
Cw8 C1T C2B 2e-16
Cw9 C1B C2T 2e-16
.ends tc_balance
