* wide: met1 wire, 10 um by 100 um, labelled a at both ends
.subckt wide a
.ends wide
