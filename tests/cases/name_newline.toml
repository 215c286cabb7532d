# A cell name that ends in a newline
kit = "sky130"

[[cell]]
name = "tc_case_pair"
primitive = "pair"
device = "nfet_g5v0d10v5"
w = 5
l = 1
units = 2

[[cell]]
name = "tc_case_name_newline\n"
primitive = "pair"
device = "nfet_g5v0d10v5"
w = 5
l = 1
units = 2
