# A pair inner box given as text
kit = "sky130"

[[cell]]
name = "tc_case_pair"
primitive = "pair"
device = "nfet_g5v0d10v5"
w = 5
l = 1
units = 2

[[cell]]
name = "tc_case_text_inner"
primitive = "pair"
device = "nfet_g5v0d10v5"
w = 5
l = 1
units = 2
inner = "ab"
