# A pair of W 2 um, which the kit takes but whose stripes leave no room for the five tracks across the row,
# as only the layout finds
kit = "sky130"

[[cell]]
name = "tc_case_pair"
primitive = "pair"
device = "nfet_g5v0d10v5"
w = 5
l = 1
units = 2

[[cell]]
name = "tc_case_pair_w2"
primitive = "pair"
device = "nfet_g5v0d10v5"
w = 2
l = 1
units = 2
