* amp_x2 written under the name of amp_x1
.subckt amp_x2 in out vdd vss
Cw0 in out 1f
.ends amp_x2
