# A bare string in the cell list where a cell table belongs
kit = "sky130"
cell = [
    { name = "tc_case_pair", primitive = "pair", device = "nfet_g5v0d10v5", w = 5, l = 1, units = 2 },
    "tc_case_bare_string",
]
