* amp_x1, extracted
.subckt amp_x1 in out vdd vss
Cw0 in out 1f
Cw1 in__p1 vss 2e-15
Cw2 out untied_substrate 0.5f
Cw3 vdd vss__p2 3f
Rw0 in in__p1 20
Rw1 vdd vdd__p1 5
Rw2 vdd__p1 vdd__p3 5
Rw3 vss vss__p2 4
X0 out__p1 in__p1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends amp_x1
