* ckload, a constructed load
.subckt ckload ck vdd vss
Cw0 ck vss 1f
.ends ckload
