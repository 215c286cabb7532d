* two pfet pairs with the same unit lines, of which only pa_pair_p is to move
.subckt pa_pair_q D1 D2 G1 G2 S VDD
XM1_1 D1 G1 S VDD sky130_fd_pr__pfet_g5v0d10v5 l=1 w=20 nf=1
XM2_1 D2 G2 S VDD sky130_fd_pr__pfet_g5v0d10v5 l=1 w=20 nf=1
.ends
.subckt pa_pair_p D1 D2 G1 G2 S VDD
XM1_1 D1 G1 S VDD sky130_fd_pr__pfet_g5v0d10v5 l=1 w=20 nf=1
XM1_2 D1 G1 S VDD sky130_fd_pr__pfet_g5v0d10v5 l=1 w=20 nf=1
XM2_1 D2 G2 S VDD sky130_fd_pr__pfet_g5v0d10v5 l=1 w=20 nf=1
XM2_2 D2 G2 S VDD sky130_fd_pr__pfet_g5v0d10v5 l=1 w=20 nf=1
XD_1 VDD VDD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 l=1 w=20 nf=1
.ends
.subckt postamp VDD VSS INP INN OUT IBIAS
XMSW_1 SWD PCAS SP VDD sky130_fd_pr__pfet_g5v0d10v5 l=1 w=20 nf=1
XPP FBL FBR INN INP SP VDD pa_pair_p
.ends
