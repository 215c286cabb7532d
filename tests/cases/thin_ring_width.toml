# A pair ring width of 0.4 um, 0.01 um under the 0.41 um a contacted tap needs
kit = "sky130"

[[cell]]
name = "tc_case_pair"
primitive = "pair"
device = "nfet_g5v0d10v5"
w = 5
l = 1
units = 2

[[cell]]
name = "tc_case_thin_ring_width"
primitive = "pair"
device = "nfet_g5v0d10v5"
w = 5
l = 1
units = 2
ring_width = 0.4
