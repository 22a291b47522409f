* run at tt 1.8 V 27 C
.param v_first = 0.6
.param v_step  = 0.05
.param points  = 17
