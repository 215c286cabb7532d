# A cell that names no primitive
kit = "sky130"

[[cell]]
name = "tc_case_pair"
primitive = "pair"
device = "nfet_g5v0d10v5"
w = 5
l = 1
units = 2

[[cell]]
name = "tc_case_no_primitive"
device = "nfet_g5v0d10v5"
w = 5
l = 1
units = 2
