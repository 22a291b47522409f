* split: net a in three pieces, b in two, a ground return on 0
.subckt split a b vss
Cw0 a b 2e-15
Cw1 a__p1 b__x 1f
Cw2 a 0 3e-15
Cw3 a__p1 a__p2 0.5e-15
Cw4 b vss 4e-15
Rw0 a a__p1 10
Rw1 a__p1 a__p2 12.5
Rw2 b b__x 3
Rw3 b vss 1meg
X0 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
.ends split
