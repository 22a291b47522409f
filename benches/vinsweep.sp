* vinsweep.sp: ffvco clock over a wide VIN staircase
* ----------------------------------------------------------------------------

* VIN steps from 0.6 V to 1.4 V in 17 points of 1.6 us, and the bench gates
* nothing. It is run at the nine points with signoff sim and --at
* temp=-40,27,85, and benches/window.py then reads the vinsweep.txt of every
* run (.venv/bin/python benches/window.py OUT/spec/vinsweep, OUT being the
* --out folder) and prints the INL and bottom frequency of each window start.
* The script drops 200 ns after each step and needs 2 whole periods a point,
* which the 1.6 us hold leaves down to about 2.1 MHz.
.param v_first = 0.6
.param v_step  = 0.05
.param points  = 17
.param hold    = 1.6u
.param ramp    = 1n
.csparam duration = {points * hold}

vdd   vdd  0  {vdd}
ven   en   0  pwl(0 0 5n 0 5.1n {vdd})
bvin  vin  0  v = {v_first} + {v_step} * max(0, floor(time / {hold}) - 1 +
+             min(1, (time - floor(time / {hold}) * {hold}) / {ramp}))

xdut  vin  en   ck  vdd  0  ffvco
xload ck   vdd  0   ckload

.save v(ck) v(vin) i(vdd)
.control
set num_threads = 1
set wr_singlescale
set wr_vecnames
tran 0.5n $&duration 0 0.5n
wrdata vinsweep.txt v(ck) v(vin) i(vdd)
.endc
.end
