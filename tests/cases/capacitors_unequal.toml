# Two capacitors of unequal size in one array
kit = "sky130"

[[cell]]
name = "tc_case_pair"
primitive = "pair"
device = "nfet_g5v0d10v5"
w = 5
l = 1
units = 2

[[cell]]
name = "tc_case_array"
primitive = "array"
w = 5
l = 5
capacitors = [{name = "C1", units = 4, top = "C1T", bottom = "C1B"}, {name = "C2", units = 8, top = "C2T", bottom = "C2B"}]
