# A 1:1 cascode mirror with one output, at the sizes of tc_mirror_n1
kit = "sky130"

[[cell]]
name = "tc_mirror_n11"
primitive = "mirror"
device = "nfet_g5v0d10v5"
w = 8
l = 1
cascode_w = 8
cascode_l = 1
ratio = [1, 1]
units = 4
