# A ring inner width of nan
kit = "sky130"

[[cell]]
name = "tc_case_pair"
primitive = "pair"
device = "nfet_g5v0d10v5"
w = 5
l = 1
units = 2

[[cell]]
name = "tc_case_nan_ring_inner"
primitive = "ring"
kind = "p"
inner_w = nan
inner_h = 8
