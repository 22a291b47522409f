* garbled
.subckt g a b
Cw0 a b 2e-15x
.ends g
