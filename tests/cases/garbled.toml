# Not TOML: the table header is never closed and the value has no quotes
kit = "sky130"

[[cell
name = tc_case_pair
