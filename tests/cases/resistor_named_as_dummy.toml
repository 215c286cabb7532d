# A resistor named rd, which SPICE reads as RD, the device of the string's dummy units
kit = "sky130"

[[cell]]
name = "tc_case_string"
primitive = "string"
device = "res_high_po_0p69"
l = 10
resistors = [{name = "R1", units = 4, start = "R1P", end = "R1M"}, {name = "rd", units = 4, start = "R2P", end = "R2M"}]
