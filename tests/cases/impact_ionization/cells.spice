** units of two devices whose names share a prefix, and a subcircuit of another name
.subckt postamp VDD VSS GP GN NAB PAB
XMA2_1 GP NAB GN VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=2 nf=1 m=1
XMA2_2 GP NAB GN VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=2 nf=1 m=1
XMA21_1 GP NAB GN VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=2 nf=1 m=1
XMA1_1 GN PAB GP VDD sky130_fd_pr__pfet_g5v0d10v5 L=1 W=4 nf=1 m=1
.ends

.subckt pa_pair D1 S VSS
XMA2_1 D1 S S VSS sky130_fd_pr__nfet_g5v0d10v5 L=2 W=20 nf=1 m=1
.ends
