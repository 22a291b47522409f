* amp_x1, extracted with vss lost
.subckt amp_x1 in out vdd
Cw0 in out 1f
.ends amp_x1
