# Ports OUT and out, the starts of two resistors, which SPICE reads as one net
kit = "sky130"

[[cell]]
name = "tc_case_string"
primitive = "string"
device = "res_high_po_0p69"
l = 10
resistors = [{name = "R1", units = 4, start = "OUT", end = "R1M"}, {name = "R2", units = 4, start = "out", end = "R2M"}]
