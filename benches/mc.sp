* mc.sp: ffvco gain from one period at each window edge
* ----------------------------------------------------------------------------

.include benches/window.inc
.include benches/rates.inc

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
.param    t_en     = 5n
.param    settle   = 150n
.param    vin_hi   = {vin_lo + 0.35}

* Each edge is held for settle and two periods at f_slow, which covers the
* first fall after settle and the next one. The ring runs faster at the top.
.param    hold     = {settle + 2.2 * t_slow}
.csparam  t_lo     = {t_en + settle}
.param    t_step   = {t_en + hold}
.csparam  t_hi     = {t_en + hold + settle}
.csparam  duration = {t_en + 2 * hold}
.csparam  half     = {vdd / 2}
.csparam  span_v   = 0.35

vdd   vdd  0  {vdd}
vvin  vin  0  pwl(0 {vin_lo} {t_step} {vin_lo} {t_step + 1n} {vin_hi})
ven   en   0  pwl(0 0 {t_en} 0 {t_en + 0.1n} {vdd})

* ----------------------------------------------------------------------------
* Block and load
* ----------------------------------------------------------------------------
xdut  vin  en   ck  vdd  0  ffvco
xload ck   vdd  0   ckload

.save v(ck) v(vin)

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
.control
set num_threads = 1
tran 0.5n $&duration 0 0.5n
rusage
rusage trantime tranpoints

* One period at each edge
meas tran period_lo trig v(ck) val=$&half fall=1 td=$&t_lo targ v(ck) val=$&half fall=2 td=$&t_lo
meas tran period_hi trig v(ck) val=$&half fall=1 td=$&t_hi targ v(ck) val=$&half fall=2 td=$&t_hi

let f_lo_mhz        = 1e-6 / period_lo
let f_hi_mhz        = 1e-6 / period_hi
let kvco_mhz_per_v  = (f_hi_mhz - f_lo_mhz) / span_v
let sim_us          = time[length(time) - 1] * 1e6
let steps           = length(time)

echo "f_lo_mhz = $&f_lo_mhz"
echo "f_hi_mhz = $&f_hi_mhz"
echo "kvco_mhz_per_v = $&kvco_mhz_per_v"
echo "sim_us = $&sim_us"
echo "steps = $&steps"
.endc
.end
