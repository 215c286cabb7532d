# W 0.01 um below the 0.42 um minimum
kit = "sky130"

[[cell]]
name = "tc_case_pair"
primitive = "pair"
device = "nfet_g5v0d10v5"
w = 5
l = 1
units = 2

[[cell]]
name = "tc_case_narrow_w"
primitive = "pair"
device = "nfet_g5v0d10v5"
w = 0.41
l = 1
units = 2
