# L 0.01 um past the 20.2 um edge of the largest model bin
kit = "sky130"

[[cell]]
name = "tc_case_pair"
primitive = "pair"
device = "nfet_g5v0d10v5"
w = 5
l = 1
units = 2

[[cell]]
name = "tc_case_long_l"
primitive = "pair"
device = "nfet_g5v0d10v5"
w = 5
l = 20.21
units = 2
