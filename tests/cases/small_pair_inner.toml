# Pair inner box of 5 x 5 um, well short of the two rows of 5/1 units it must hold
kit = "sky130"

[[cell]]
name = "tc_case_pair"
primitive = "pair"
device = "nfet_g5v0d10v5"
w = 5
l = 1
units = 2

[[cell]]
name = "tc_case_small_pair_inner"
primitive = "pair"
device = "nfet_g5v0d10v5"
w = 5
l = 1
units = 2
inner = [5, 5]
