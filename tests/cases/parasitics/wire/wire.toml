# ----------------------------------------------------------------------------
# wire.toml: plain met1 wires over field for the capacitance check
# ----------------------------------------------------------------------------
kind = "analog"
kit  = "sky130"

[vars]
drawn = "build/tests/wire"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27

[[corner]]
name    = "ss"
process = "ss"
vdd     = 1.8
temp    = 27
res     = "high"
cap     = "high"

[[corner]]
name    = "ff"
process = "ff"
vdd     = 1.8
temp    = 27
res     = "low"
cap     = "low"

[library]
layout     = "$drawn/{cell}.gds"
schematic  = "tests/cases/parasitics/wire/{cell}.spice"
parasitics = "rc"
cells      = ["wide", "narrow"]
