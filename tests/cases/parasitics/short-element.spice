* garbled
.subckt g a b
Cw0 a b
.ends g
