# Ring inner box 3 um wide and 30 um high, too narrow for its W = 5 um transistor
kit = "sky130"

[[cell]]
name = "tc_case_pair"
primitive = "pair"
device = "nfet_g5v0d10v5"
w = 5
l = 1
units = 2

[[cell]]
name = "tc_case_narrow_ring_inner"
primitive = "ring"
kind = "p"
inner_w = 3
inner_h = 30
