* mimcap.sp: hold capacitance, tracking and hold error of every listed mimcap point

* ----------------------------------------------------------------------------
* Supplies and timing
* ----------------------------------------------------------------------------
* Track from the DC point at 1.6 V, step vin to 0.2 V at 300 ns and back to 1.6 V at
* 500 ns, each step tracked for 200 ns. Then sample each window edge for 200 ns,
* lower SAMPLE, and move vin to the opposite edge 50 ns later for a 16 us hold.
vdd     vdd     0  {vdd}
vmid    mid     0  0.9
vin     vin     0  pwl(0 1.6 300n 1.6 301n 0.2 500n 0.2 501n 1.6 700n 1.6 701n 0.85
+                      950n 0.85 960n 1.2 17.15u 1.2 17.16u 0.85)
vsample sample  0  pwl(0 {vdd} 900n {vdd} 900.1n 0 16.9u 0 16.901u {vdd} 17.1u {vdd} 17.1001u 0)
vsampb  sampleb 0  pwl(0 0 900n 0 900.1n {vdd} 16.9u {vdd} 16.901u 0 17.1u 0 17.1001u {vdd})

* ----------------------------------------------------------------------------
* Points
* ----------------------------------------------------------------------------
* Each point has a transient instance and an AC instance whose hold node is driven.
* The reference is the kit MIM at the same unit size and count, and apart from it the
* two switch devices biased off as in the cell, so that what remains is wiring.
xt1 vin hold1 sample sampleb vdd 0 mimcap_w20_l20_r1_c1_n0p42_p0p84_l0p15
xa1 mid drive1 0 vdd vdd 0 mimcap_w20_l20_r1_c1_n0p42_p0p84_l0p15
va1 drive1 0 dc 0.9 ac 1
xc1 mim1 0 sky130_fd_pr__cap_mim_m3_1 W=20 L=20 m=1 mult=1
vm1 mim1 0 dc 0.9 ac 1
xn1 mid 0 switch1 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1
xp1 switch1 vdd mid vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
vw1 switch1 0 dc 0.9 ac 1
xt2 vin hold2 sample sampleb vdd 0 mimcap_w10_l10_r2_c2_n0p42_p0p84_l0p15
xa2 mid drive2 0 vdd vdd 0 mimcap_w10_l10_r2_c2_n0p42_p0p84_l0p15
va2 drive2 0 dc 0.9 ac 1
xc2 mim2 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 m=4 mult=4
vm2 mim2 0 dc 0.9 ac 1
xn2 mid 0 switch2 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1
xp2 switch2 vdd mid vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1
vw2 switch2 0 dc 0.9 ac 1
xt3 vin hold3 sample sampleb vdd 0 mimcap_w12_l12_r3_c1_n0p5_p1_l0p15
xa3 mid drive3 0 vdd vdd 0 mimcap_w12_l12_r3_c1_n0p5_p1_l0p15
va3 drive3 0 dc 0.9 ac 1
xc3 mim3 0 sky130_fd_pr__cap_mim_m3_1 W=12 L=12 m=3 mult=3
vm3 mim3 0 dc 0.9 ac 1
xn3 mid 0 switch3 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.5 nf=1
xp3 switch3 vdd mid vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
vw3 switch3 0 dc 0.9 ac 1
.options reltol=1e-5 vntol=1e-8

.control
* Hold capacitance against the reference
ac lin 1 1meg 1meg
let scale = 2 * pi * 1meg
let hold1 = abs(imag(i(va1))) / scale
let mim1 = abs(imag(i(vm1))) / scale
let switch1 = abs(imag(i(vw1))) / scale
let cap1 = hold1 / 1f
let unit1 = (hold1 - mim1 - switch1) / (mim1 / 1)
set cap1 = $&cap1
set unit1 = $&unit1
let hold2 = abs(imag(i(va2))) / scale
let mim2 = abs(imag(i(vm2))) / scale
let switch2 = abs(imag(i(vw2))) / scale
let cap2 = hold2 / 1f
let unit2 = (hold2 - mim2 - switch2) / (mim2 / 4)
set cap2 = $&cap2
set unit2 = $&unit2
let hold3 = abs(imag(i(va3))) / scale
let mim3 = abs(imag(i(vm3))) / scale
let switch3 = abs(imag(i(vw3))) / scale
let cap3 = hold3 / 1f
let unit3 = (hold3 - mim3 - switch3) / (mim3 / 3)
set cap3 = $&cap3
set unit3 = $&unit3
* Tracking, 200 ns after each full-scale step
tran 1n 33.2u
meas tran vlow find v(vin) at=499n
meas tran vhigh find v(vin) at=699n
meas tran vbottom find v(vin) at=899n
meas tran vtop find v(vin) at=17.099u
meas tran low1 find v(hold1) at=499n
meas tran high1 find v(hold1) at=699n
meas tran bmax1 max v(hold1) from=950n to=16.89u
meas tran bmin1 min v(hold1) from=950n to=16.89u
meas tran tmax1 max v(hold1) from=17.15u to=33.15u
meas tran tmin1 min v(hold1) from=17.15u to=33.15u
let tracklow1 = abs(low1 - vlow) / 1m
let trackhigh1 = abs(high1 - vhigh) / 1m
let holdbottom1 = max(abs(bmax1 - vbottom), abs(bmin1 - vbottom)) / 1m
let holdtop1 = max(abs(tmax1 - vtop), abs(tmin1 - vtop)) / 1m
meas tran low2 find v(hold2) at=499n
meas tran high2 find v(hold2) at=699n
meas tran bmax2 max v(hold2) from=950n to=16.89u
meas tran bmin2 min v(hold2) from=950n to=16.89u
meas tran tmax2 max v(hold2) from=17.15u to=33.15u
meas tran tmin2 min v(hold2) from=17.15u to=33.15u
let tracklow2 = abs(low2 - vlow) / 1m
let trackhigh2 = abs(high2 - vhigh) / 1m
let holdbottom2 = max(abs(bmax2 - vbottom), abs(bmin2 - vbottom)) / 1m
let holdtop2 = max(abs(tmax2 - vtop), abs(tmin2 - vtop)) / 1m
meas tran low3 find v(hold3) at=499n
meas tran high3 find v(hold3) at=699n
meas tran bmax3 max v(hold3) from=950n to=16.89u
meas tran bmin3 min v(hold3) from=950n to=16.89u
meas tran tmax3 max v(hold3) from=17.15u to=33.15u
meas tran tmin3 min v(hold3) from=17.15u to=33.15u
let tracklow3 = abs(low3 - vlow) / 1m
let trackhigh3 = abs(high3 - vhigh) / 1m
let holdbottom3 = max(abs(bmax3 - vbottom), abs(bmin3 - vbottom)) / 1m
let holdtop3 = max(abs(tmax3 - vtop), abs(tmin3 - vtop)) / 1m
* Figures by point
echo "point mimcap_w20_l20_r1_c1_n0p42_p0p84_l0p15"
echo "hold_cap_ff = $cap1"
echo "cap_error_units = $unit1"
echo "track_error_mv = $&tracklow1"
echo "track_error_mv = $&trackhigh1"
echo "hold_error_mv = $&holdbottom1"
echo "hold_error_mv = $&holdtop1"
echo "point mimcap_w10_l10_r2_c2_n0p42_p0p84_l0p15"
echo "hold_cap_ff = $cap2"
echo "cap_error_units = $unit2"
echo "track_error_mv = $&tracklow2"
echo "track_error_mv = $&trackhigh2"
echo "hold_error_mv = $&holdbottom2"
echo "hold_error_mv = $&holdtop2"
echo "point mimcap_w12_l12_r3_c1_n0p5_p1_l0p15"
echo "hold_cap_ff = $cap3"
echo "cap_error_units = $unit3"
echo "track_error_mv = $&tracklow3"
echo "track_error_mv = $&trackhigh3"
echo "hold_error_mv = $&holdbottom3"
echo "hold_error_mv = $&holdtop3"
.endc
.end
