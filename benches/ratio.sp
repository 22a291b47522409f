* ratio.sp: ffvco span and top current at the window edges, for ratio trials
* ----------------------------------------------------------------------------

* EN rises at 5 ns with VIN at the window's bottom, and VIN steps to the top at
* 0.8 us. Five periods from 0.45 us give the bottom rate and five from 1.05 us
* the top rate. The supply current is averaged over the last 0.3 us. The bench
* gates nothing and runs with signoff sim at the points that doc/ffvco.rst
* section 6 names.
.include benches/window.inc

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
.param    vin_hi = {vin_lo + 0.35}
.csparam  half   = {vdd / 2}

vdd   vdd   0  {vdd}
vload vload 0  {vdd}
ven   en    0  pwl(0 0 5n 0 5.1n {vdd})
vvin  vin   0  pwl(0 {vin_lo} 0.8u {vin_lo} 0.801u {vin_hi})

* ----------------------------------------------------------------------------
* Block and load
* ----------------------------------------------------------------------------
xdut  vin  en     ck  vdd  0  ffvco
xload ck   vload  0   ckload

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
.control
set num_threads = 1
tran 0.5n 1.4u 0 0.5n
meas tran tlo trig v(ck) val=$&half fall=1 td=0.45u targ v(ck) val=$&half fall=6 td=0.45u
meas tran thi trig v(ck) val=$&half fall=1 td=1.05u targ v(ck) val=$&half fall=6 td=1.05u
meas tran ihi avg i(vdd) from=1.1u to=1.4u
let f_lo_mhz = 5 / tlo * 1e-6
let f_hi_mhz = 5 / thi * 1e-6
let span_mhz = f_hi_mhz - f_lo_mhz
let i_hi_ua = -ihi * 1e6
print f_lo_mhz f_hi_mhz span_mhz i_hi_ua
.endc
.end
