# A pair ring width of nan
kit = "sky130"

[[cell]]
name = "tc_case_pair"
primitive = "pair"
device = "nfet_g5v0d10v5"
w = 5
l = 1
units = 2

[[cell]]
name = "tc_case_nan_ring_width"
primitive = "pair"
device = "nfet_g5v0d10v5"
w = 5
l = 1
units = 2
ring_width = nan
