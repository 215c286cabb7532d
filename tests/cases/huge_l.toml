# L of 1e6 um, far past the largest model bin
kit = "sky130"

[[cell]]
name = "tc_case_pair"
primitive = "pair"
device = "nfet_g5v0d10v5"
w = 5
l = 1
units = 2

[[cell]]
name = "tc_case_huge_l"
primitive = "pair"
device = "nfet_g5v0d10v5"
w = 5
l = 1e6
units = 2
