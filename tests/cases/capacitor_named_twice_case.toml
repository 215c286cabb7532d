# Two capacitors whose names differ only in case, which SPICE reads as one name
kit = "sky130"

[[cell]]
name = "tc_case_array"
primitive = "array"
w = 5
l = 5
capacitors = [{name = "C1", units = 4, top = "C1T", bottom = "C1B"}, {name = "c1", units = 4, top = "C2T", bottom = "C2B"}]
