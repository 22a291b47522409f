* ring_r1: schematic
.subckt ring_r1 b
.ends ring_r1
