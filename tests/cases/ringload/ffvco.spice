* ffvco, a constructed ring of four nets in pieces
.subckt ffvco vin en ck vdd vss
X0 n1__b n4__a vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
X1 n2__a n1__b vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
X2 n3__c n2__a vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
X3 n4__a n3__c vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
Rw0 n1__a n1__b 10
Rw1 n2__a n2__b 10
Rw2 n3__b n3__c 10
Rw3 n3__a n3__b 10
Cw0 n1__a n2__b 1e-15
Cw1 n3__a n4__a 2e-15
Cw2 n1__a vss 3e-15
Cw3 n2__b en 4e-15
.ends ffvco
