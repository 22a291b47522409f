* powerdown.sp: ffvco power-down node levels, supply current and restart
* ----------------------------------------------------------------------------

* EN rises at 5 ns from the power-down state, falls at 2.5 us after a run, and
* rises again at 3.5 us. The node levels and the supply current are read 1 us
* after EN fell, just before the restart. The settled frequency and the ring's
* phase order after each start are read over ten periods from 1 us after it.
* VIN sits mid-window. The bench is run with signoff sim at the points that
* doc/ffvco.rst names, and gates nothing.
.include benches/window.inc

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
.param vin_mid = {vin_lo + 0.175}
.param t_off   = 2.5u
.param t_on    = 3.5u
.csparam rail  = {vdd}
.csparam half  = {vdd / 2}

vdd   vdd  0  {vdd}
vvin  vin  0  {vin_mid}
ven   en   0  pwl(0 0 5n 0 5.1n {vdd} {t_off} {vdd} {t_off + 0.1n} 0 {t_on} 0 {t_on + 0.1n} {vdd})

* ----------------------------------------------------------------------------
* Block and load
* ----------------------------------------------------------------------------
xdut  vin  en   ck  vdd  0  ffvco
xload ck   vdd  0   ckload

.save v(xdut.n1) v(xdut.n2) v(xdut.n3) v(xdut.n4) v(xdut.vbn) v(ck) i(vdd)

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
.control
set num_threads = 1
tran 0.5n 6u 0 0.5n

* Levels 1 us after EN fell, each node's distance to its nearer rail, with
* min(a, b) written as (a + b - |a - b|) / 2 and max alike
meas tran v1 find v(xdut.n1) at=3.49u
meas tran v2 find v(xdut.n2) at=3.49u
meas tran v3 find v(xdut.n3) at=3.49u
meas tran v4 find v(xdut.n4) at=3.49u
meas tran vb find v(xdut.vbn) at=3.49u
let d1 = (abs(v1) + abs(rail - v1) - abs(abs(v1) - abs(rail - v1))) / 2
let d2 = (abs(v2) + abs(rail - v2) - abs(abs(v2) - abs(rail - v2))) / 2
let d3 = (abs(v3) + abs(rail - v3) - abs(abs(v3) - abs(rail - v3))) / 2
let d4 = (abs(v4) + abs(rail - v4) - abs(abs(v4) - abs(rail - v4))) / 2
let d12 = (d1 + d2 + abs(d1 - d2)) / 2
let d34 = (d3 + d4 + abs(d3 - d4)) / 2
let pd_level_v = (d12 + d34 + abs(d12 - d34)) / 2
meas tran idd avg i(vdd) from=3.4u to=3.49u
let i_pd_ua = abs(idd) * 1e6

* Ten settled periods of ck after each start
meas tran ten1 trig v(ck) val=$&half fall=1 td=1.0u targ v(ck) val=$&half fall=11 td=1.0u
meas tran ten2 trig v(ck) val=$&half fall=1 td=4.5u targ v(ck) val=$&half fall=11 td=4.5u
let f_first_mhz = 10 / ten1 * 1e-6
let f_restart_mhz = 10 / ten2 * 1e-6
let restart_pct = abs(f_restart_mhz / f_first_mhz - 1) * 100

* Phase order, each node's rise after a rise of n1 as a share of the period
meas tran r11 when v(xdut.n1)=$&half rise=1 td=1.5u
meas tran r12 when v(xdut.n2)=$&half rise=1 td=r11
meas tran r13 when v(xdut.n3)=$&half rise=1 td=r11
meas tran r14 when v(xdut.n4)=$&half rise=1 td=r11
meas tran r21 when v(xdut.n1)=$&half rise=1 td=5.0u
meas tran r22 when v(xdut.n2)=$&half rise=1 td=r21
meas tran r23 when v(xdut.n3)=$&half rise=1 td=r21
meas tran r24 when v(xdut.n4)=$&half rise=1 td=r21
let lag12 = (r12 - r11) * 10 / ten1
let lag13 = (r13 - r11) * 10 / ten1
let lag14 = (r14 - r11) * 10 / ten1
let lag22 = (r22 - r21) * 10 / ten2
let lag23 = (r23 - r21) * 10 / ten2
let lag24 = (r24 - r21) * 10 / ten2
let e2 = abs(lag22 - lag12)
let e3 = abs(lag23 - lag13)
let e4 = abs(lag24 - lag14)
let e23 = (e2 + e3 + abs(e2 - e3)) / 2
let order_error = (e23 + e4 + abs(e23 - e4)) / 2

echo "pd_level_v = $&pd_level_v"
echo "i_pd_ua = $&i_pd_ua"
echo "f_first_mhz = $&f_first_mhz"
echo "f_restart_mhz = $&f_restart_mhz"
echo "restart_pct = $&restart_pct"
echo "lag_n2 = $&lag12"
echo "lag_n3 = $&lag13"
echo "lag_n4 = $&lag14"
echo "order_error = $&order_error"
.endc
.end
