# Capacitors given as one table instead of a list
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
capacitors = {name = "C1", units = 4, top = "C1T", bottom = "C1B"}
