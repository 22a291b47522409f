* amp_x1: schematic
.subckt amp_x1 in out vdd
+ vss
X0 out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends amp_x1
