# The one cell name that the check command tests use, drawn by drawn_cases.py
kit = "sky130"

[[cell]]
name = "tc_check"
primitive = "pair"
device = "nfet_g5v0d10v5"
w = 5
l = 1
units = 2
