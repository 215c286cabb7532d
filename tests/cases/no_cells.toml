# An empty cell list
kit = "sky130"
cell = []
