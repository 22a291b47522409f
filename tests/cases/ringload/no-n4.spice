* ffvco, a ring with no n4
.subckt ffvco vin en ck vdd vss
Cw0 n1 n2 1f
Cw1 n3 vss 1f
.ends ffvco
