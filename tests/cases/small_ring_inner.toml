# Ring inner box of 3 x 3 um, too short for its W = 5 um transistor
kit = "sky130"

[[cell]]
name = "tc_case_pair"
primitive = "pair"
device = "nfet_g5v0d10v5"
w = 5
l = 1
units = 2

[[cell]]
name = "tc_case_small_ring_inner"
primitive = "ring"
kind = "p"
inner_w = 3
inner_h = 3
