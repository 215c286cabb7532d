# A resistor of a string without the net at its end
kit = "sky130"

[[cell]]
name = "tc_case_pair"
primitive = "pair"
device = "nfet_g5v0d10v5"
w = 5
l = 1
units = 2

[[cell]]
name = "tc_case_string"
primitive = "string"
device = "res_high_po_0p69"
l = 10
resistors = [{name = "R1", units = 4, start = "R1P"}, {name = "R2", units = 4, start = "R2P", end = "R2M"}]
