[library
cells = ["amp_x1"]
