# A string of several rows whose resistors are not in mirrored pairs of equal units
kit = "sky130"

[[cell]]
name = "tc_case_string"
primitive = "string"
device = "res_high_po_0p69"
l = 10
rows = 3
resistors = [{name = "R1", units = 8, start = "R1P", end = "R1M"}, {name = "R2", units = 12, start = "R2P", end = "R2M"}]
