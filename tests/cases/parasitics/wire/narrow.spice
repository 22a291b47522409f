* narrow: met1 wire, 0.14 um by 100 um, labelled a at both ends
.subckt narrow a
.ends narrow
