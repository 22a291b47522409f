* ----------------------------------------------------------------------------
* fsweep.inc: ffvco input staircase and ck waveform for both forms
* ----------------------------------------------------------------------------
.include benches/window.inc

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
.param    vin_hi   = {vin_lo + 0.35}
.param    vin_step = {(vin_hi - vin_lo) / (points - 1)}
.param    ramp     = 1n
.param    lead     = 1u
.csparam  duration = {lead + points * hold}

vdd   vdd  0  {vdd}
ven   en   0  pwl(0 0 5n 0 5.1n {vdd})

* Point k holds vin_lo + k * vin_step from lead + k * hold on, after a ramp of
* 1 ns. The first point is held lead longer, for the ring's start from EN.
bvin  vin  0  v = {vin_lo} + {vin_step} * max(0, floor(max(0, time - {lead}) / {hold}) - 1 +
+             min(1, (max(0, time - {lead}) - floor(max(0, time - {lead}) / {hold}) * {hold}) / {ramp}))

* ----------------------------------------------------------------------------
* Block and load
* ----------------------------------------------------------------------------
xdut  vin  en   ck  vdd  0  ffvco
xload ck   vdd  0   ckload

* EN rises at 5 ns, so the ring starts from its power-down state with every
* node low, and the first point's lead covers the start.

.save v(ck) v(vin)

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* The maximum step is 0.5 ns, which gives the frequency of a 50 ps run within
* 0.1 % on the extracted block (doc/ffvco.rst).
.control
set num_threads = 1
set wr_singlescale
set wr_vecnames
tran 0.5n $&duration 0 0.5n
wrdata fsweep.txt v(ck) v(vin)
.endc
