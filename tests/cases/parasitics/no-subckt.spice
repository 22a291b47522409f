Cw0 a b 2e-15
Rw0 a a__p 1
