# An infinite L for the transistor inside a ring
kit = "sky130"

[[cell]]
name = "tc_case_pair"
primitive = "pair"
device = "nfet_g5v0d10v5"
w = 5
l = 1
units = 2

[[cell]]
name = "tc_case_inf_ring_l"
primitive = "ring"
kind = "p"
inner_w = 10
inner_h = 8
l = +inf
