# The good cell twice under two names, beside named_twice_case.toml
kit = "sky130"

[[cell]]
name = "tc_case_pair"
primitive = "pair"
device = "nfet_g5v0d10v5"
w = 5
l = 1
units = 2

[[cell]]
name = "tc_case_pair2"
primitive = "pair"
device = "nfet_g5v0d10v5"
w = 5
l = 1
units = 2
