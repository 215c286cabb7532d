# Ring inner box 30 um wide and 3 um high, too low for its W = 5 um transistor
kit = "sky130"

[[cell]]
name = "tc_case_pair"
primitive = "pair"
device = "nfet_g5v0d10v5"
w = 5
l = 1
units = 2

[[cell]]
name = "tc_case_low_ring_inner"
primitive = "ring"
kind = "p"
inner_w = 30
inner_h = 3
