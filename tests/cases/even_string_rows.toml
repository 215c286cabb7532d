# A string of several rows given an even number of rows, which has no middle row
kit = "sky130"

[[cell]]
name = "tc_case_string"
primitive = "string"
device = "res_high_po_0p69"
l = 10
rows = 2
resistors = [{name = "R1", units = 8, start = "R1P", end = "R1M"}, {name = "R2", units = 8, start = "R2P", end = "R2M"}]
