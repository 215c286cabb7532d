# A pair inner box of negative width
kit = "sky130"

[[cell]]
name = "tc_case_pair"
primitive = "pair"
device = "nfet_g5v0d10v5"
w = 5
l = 1
units = 2

[[cell]]
name = "tc_case_negative_inner"
primitive = "pair"
device = "nfet_g5v0d10v5"
w = 5
l = 1
units = 2
inner = [-30, 30]
