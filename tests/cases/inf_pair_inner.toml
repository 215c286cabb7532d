# A pair inner box of infinite height
kit = "sky130"

[[cell]]
name = "tc_case_pair"
primitive = "pair"
device = "nfet_g5v0d10v5"
w = 5
l = 1
units = 2

[[cell]]
name = "tc_case_inf_pair_inner"
primitive = "pair"
device = "nfet_g5v0d10v5"
w = 5
l = 1
units = 2
inner = [30, inf]
