* stage.sp: settled output levels of every listed stage point, tails starved

vdd vdd 0 {vdd}
vbn vbn 0 0.7
vin in 0 pulse(0 {vdd} 20n 1n 1n 99n 200n)

x1 in in out1 vbn 0 vdd vdd 0 stage_p0p42_n0p42_l0p15_fp0p42_fn0p42_fl0p15_t0p42_tl0p15_s0p42_sl0p15_f1
c1 out1 0 5f
x2 in in out2 vbn 0 vdd vdd 0 stage_p1p68_n0p42_l0p3_fp1p68_fn0p42_fl0p15_t1_tl2_s0p42_sl0p15_f1
c2 out2 0 5f
x3 in in out3 vbn 0 vdd vdd 0 stage_p3p36_n0p84_l0p3_fp3p36_fn0p84_fl0p3_t2_tl2_s0p42_sl0p15_f2
c3 out3 0 5f

.control
* One thread a run, since runs go in parallel
set num_threads=1
tran 0.2n 420n
meas tran high1 find v(out1) at=415n
meas tran low1 find v(out1) at=315n
meas tran high2 find v(out2) at=415n
meas tran low2 find v(out2) at=315n
meas tran high3 find v(out3) at=415n
meas tran low3 find v(out3) at=315n
let swing1 = high1 - low1
let swing2 = high2 - low2
let swing3 = high3 - low3
echo "swing_v = $&swing1"
echo "swing_v = $&swing2"
echo "swing_v = $&swing3"
.endc
.end
