* amp_x1, extracted, a capacitor cut short
.subckt amp_x1 in out vdd vss
Cw0 in out 1f
Cw1 in__p1
.ends amp_x1
