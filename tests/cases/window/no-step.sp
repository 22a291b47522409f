* run at tt, 1.8 V, 27 C
.param v_first = 0.6
.param points  = 17
