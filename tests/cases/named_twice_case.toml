# The good cell again under a name that differs only in case, which SPICE reads as the same subcircuit
kit = "sky130"

[[cell]]
name = "tc_case_pair"
primitive = "pair"
device = "nfet_g5v0d10v5"
w = 5
l = 1
units = 2

[[cell]]
name = "TC_CASE_PAIR"
primitive = "pair"
device = "nfet_g5v0d10v5"
w = 5
l = 1
units = 2
