* amp_x2, extracted
.subckt amp_x2 in out vdd vss
Cw0 in vss 4f
Cw1 out vdd 1.25f
X0 out in vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
.ends amp_x2
