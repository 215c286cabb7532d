# Two capacitors of two names, beside capacitor_named_twice_case.toml
kit = "sky130"

[[cell]]
name = "tc_case_array"
primitive = "array"
w = 5
l = 5
capacitors = [{name = "C1", units = 4, top = "C1T", bottom = "C1B"}, {name = "C2", units = 4, top = "C2T", bottom = "C2B"}]
