* startup.sp: ffvco start from the DC state at the window's bottom
* ----------------------------------------------------------------------------

.include benches/window.inc
.include benches/rates.inc

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
.param    t_en     = 5n
.param    periods  = 10

* Ten periods at f_slow follow 100 ns after EN, and 1.5 more keep the last
* fall inside the run at the slowest point.
.csparam  start    = {t_en}
.csparam  late     = {t_en + 100n}
.csparam  duration = {t_en + 100n + (periods + 1.5) * t_slow}
.csparam  half     = {vdd / 2}

vdd   vdd  0  {vdd}
vvin  vin  0  {vin_lo}
ven   en   0  pwl(0 0 {t_en} 0 {t_en + 0.1n} {vdd})

* ----------------------------------------------------------------------------
* Block and load
* ----------------------------------------------------------------------------
xdut  vin  en   ck  vdd  0  ffvco
xload ck   vdd  0   ckload

.save v(ck) v(xdut.vbn)

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* The maximum step is 1 ns, twice that of fsweep, since only the settling of
* the period to 2 % is read here.
.control
set num_threads = 1
set wr_singlescale
set wr_vecnames
tran 1n $&duration 0 1n
rusage
rusage trantime tranpoints
wrdata startup.txt v(ck) v(xdut.vbn)

* First falls of ck after EN
meas tran fall1 when v(ck)=$&half fall=1 td=$&start
meas tran fall2 when v(ck)=$&half fall=2 td=$&start
meas tran fall3 when v(ck)=$&half fall=3 td=$&start

* Ten periods from 100 ns after EN
meas tran ten trig v(ck) val=$&half fall=1 td=$&late targ v(ck) val=$&half fall=11 td=$&late

let period_ns      = ten / 10 * 1e9
let fall1_ns       = (fall1 - start) * 1e9
let fall2_ns       = (fall2 - start) * 1e9
let fall3_ns       = (fall3 - start) * 1e9
let second_pct     = ((fall3 - fall2) * 1e9 / period_ns - 1) * 100
let f_settled_mhz  = 1e3 / period_ns
let sim_us         = time[length(time) - 1] * 1e6
let steps          = length(time)

echo "fall1_ns = $&fall1_ns"
echo "fall2_ns = $&fall2_ns"
echo "fall3_ns = $&fall3_ns"
echo "second_pct = $&second_pct"
echo "f_settled_mhz = $&f_settled_mhz"
echo "sim_us = $&sim_us"
echo "steps = $&steps"
.endc
.end
