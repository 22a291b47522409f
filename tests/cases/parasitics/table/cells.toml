# ----------------------------------------------------------------------------
# cells.toml: two kinds of constructed cells for the port table
# ----------------------------------------------------------------------------
kind = "analog"
kit  = "sky130"

[library]
schematic = "tests/cases/parasitics/table/schematics/{cell}.spice"
cells     = ["amp_x1", "amp_x2", "ring_r1"]
