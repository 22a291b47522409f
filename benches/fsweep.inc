* ----------------------------------------------------------------------------
* fsweep.inc: ffvco input staircase and ck waveform for every form
* ----------------------------------------------------------------------------
.include benches/window.inc
.include benches/fsweep_block.inc

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
.param    vin_hi   = {vin_lo + 0.35}
.param    vin_step = {(vin_hi - vin_lo) / (points - 1)}
.param    ramp     = 1n
.param    periods  = 3
.param    hold     = {settle + (periods + 1) * period}
.csparam  duration = {lead + points * hold}
.csparam  tmax     = {step}

vdd   vdd  0  {vdd}
vload vddl 0  {vdd}
ven   en   0  pwl(0 0 5n 0 5.1n {vdd})

* Point k holds vin_lo + k * vin_step from lead + k * hold on, after a ramp of
* 1 ns. The first point is held lead longer, for the ring's start from EN.
* Each point keeps its falls from settle after its start to its end, hold -
* settle, which holds periods + 1 slowest periods and so at least periods
* whole ones whatever the phase.
bvin  vin  0  v = {vin_lo} + {vin_step} * max(0, floor(max(0, time - {lead}) / {hold}) - 1 +
+             min(1, (max(0, time - {lead}) - floor(max(0, time - {lead}) / {hold}) * {hold}) / {ramp}))

* ----------------------------------------------------------------------------
* Block and load
* ----------------------------------------------------------------------------
xdut  vin  en   ck  vdd  0  ffvco
xload ck   vddl 0   ckload

* EN rises at 5 ns, so the ring starts from its power-down state with every
* node low, and the first point's lead covers the start. The load has its own
* supply, so that i(vdd) is the block's current alone.

.save v(ck) v(vin) i(vdd)

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* Each form sets the maximum step. The fine form's 50 ps checks the others'
* 0.2 ns (doc/ffvco.rst section 5.2).
.control
set num_threads = 1
set wr_singlescale
set wr_vecnames
tran $&tmax $&duration 0 $&tmax
wrdata fsweep.txt v(ck) v(vin) i(vdd)
.endc
