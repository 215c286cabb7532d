# A mirror of W 0.4 um, below the 0.42 um minimum, after a good cell
kit = "sky130"

[[cell]]
name = "tc_case_pair"
primitive = "pair"
device = "nfet_g5v0d10v5"
w = 5
l = 1
units = 2

[[cell]]
name = "tc_case_mirror"
primitive = "mirror"
device = "nfet_g5v0d10v5"
w = 0.4
l = 1
cascode_w = 10
cascode_l = 1
ratio = [1, 2, 2]
units = 2
