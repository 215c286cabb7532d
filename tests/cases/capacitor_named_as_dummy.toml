# A capacitor named cd, which SPICE reads as CD, the device of the array's dummy units
kit = "sky130"

[[cell]]
name = "tc_case_array"
primitive = "array"
w = 5
l = 5
capacitors = [{name = "C1", units = 4, top = "C1T", bottom = "C1B"}, {name = "cd", units = 4, top = "C2T", bottom = "C2B"}]
