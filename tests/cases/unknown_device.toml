# A device the kit table does not hold
kit = "sky130"

[[cell]]
name = "tc_case_pair"
primitive = "pair"
device = "nfet_g5v0d10v5"
w = 5
l = 1
units = 2

[[cell]]
name = "tc_case_unknown_device"
primitive = "pair"
device = "nfet_made_up"
w = 5
l = 1
units = 2
