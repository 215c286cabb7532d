# A 1:1 pfet cascode mirror with one output, at the sizes of tc_mirror_p1
kit = "sky130"

[[cell]]
name = "tc_mirror_p11"
primitive = "mirror"
device = "pfet_g5v0d10v5"
w = 8
l = 1
cascode_w = 8
cascode_l = 1
ratio = [1, 1]
units = 4
