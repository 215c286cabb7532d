# L 0.01 um below the 0.5 um minimum
kit = "sky130"

[[cell]]
name = "tc_case_pair"
primitive = "pair"
device = "nfet_g5v0d10v5"
w = 5
l = 1
units = 2

[[cell]]
name = "tc_case_short_l"
primitive = "pair"
device = "nfet_g5v0d10v5"
w = 5
l = 0.49
units = 2
