* amp_x2: schematic
.subckt amp_x2 in out vdd vss
X0 out in vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
.ends amp_x2
