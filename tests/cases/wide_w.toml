# W 0.01 um past the 1010 um edge of the largest model bin
kit = "sky130"

[[cell]]
name = "tc_case_pair"
primitive = "pair"
device = "nfet_g5v0d10v5"
w = 5
l = 1
units = 2

[[cell]]
name = "tc_case_wide_w"
primitive = "pair"
device = "nfet_g5v0d10v5"
w = 1010.01
l = 1
units = 2
