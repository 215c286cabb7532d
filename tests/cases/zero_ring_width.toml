# A ring width of zero
kit = "sky130"

[[cell]]
name = "tc_case_pair"
primitive = "pair"
device = "nfet_g5v0d10v5"
w = 5
l = 1
units = 2

[[cell]]
name = "tc_case_zero_ring_width"
primitive = "ring"
kind = "p"
inner_w = 10
inner_h = 8
width = 0
