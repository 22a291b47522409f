* mimcap.sp: hold capacitance, tracking and hold error of every listed mimcap point

* ----------------------------------------------------------------------------
* Supplies and timing
* ----------------------------------------------------------------------------
* Track full-scale steps to 0.2 V and 1.6 V, then a staircase of 0.25 V and 0.3 V steps
* over 0.75 V to 1.3 V, 200 ns a level. Four holds follow, each after 200 ns of tracking:
* SAMPLE falls, vin moves 0.35 V 60 ns later, and the hold lasts 16 us. The range is the
* pre-layout window (0.85 V to 1.2 V) with 0.1 V on each side.
vdd     vdd     0  {vdd}
vmid    mid     0  0.9
vin     vin     0  pwl(0n 1.6 300n 1.6 301n 0.2 500n 0.2 501n 1.6 700n 1.6 701n 0.75 900n 0.75 
+                      901n 1.05 1100n 1.05 1101n 0.8 1300n 0.8 1301n 1.1 1500n 1.1 1501n 0.85 
+                      1700n 0.85 1701n 1.15 1900n 1.15 1901n 0.9 2100n 0.9 2101n 1.2 2300n 1.2 
+                      2301n 0.95 2500n 0.95 2501n 1.25 2700n 1.25 2701n 1.0 2900n 1.0 2901n 1.3 
+                      3100n 1.3 3101n 0.95 3360n 0.95 3370n 1.3 19400n 1.3 19401n 1.3 19660n 1.3 
+                      19670n 0.95 35700n 0.95 35701n 1.1 35960n 1.1 35970n 0.75 52000n 0.75 
+                      52001n 0.75 52260n 0.75 52270n 1.1 68300n 1.1)
vsample sample  0  pwl(0n {vdd} 3300n {vdd} 3300.1n 0 19400n 0 19400.1n {vdd} 19600n {vdd} 
+                      19600.1n 0 35700n 0 35700.1n {vdd} 35900n {vdd} 35900.1n 0 52000n 0 
+                      52000.1n {vdd} 52200n {vdd} 52200.1n 0 68300n 0 68300.1n {vdd})
vsampb  sampleb 0  pwl(0n 0 3300n 0 3300.1n {vdd} 19400n {vdd} 19400.1n 0 19600n 0 19600.1n {vdd} 
+                      35700n {vdd} 35700.1n 0 35900n 0 35900.1n {vdd} 52000n {vdd} 52000.1n 0 
+                      52200n 0 52200.1n {vdd} 68300n {vdd} 68300.1n 0)

* ----------------------------------------------------------------------------
* Points
* ----------------------------------------------------------------------------
* Each point has a transient instance and an AC instance whose hold node is driven.
* The reference is the kit MIM at the same unit size and count, and apart from it the
* switch devices and their dummies biased as in the cell, so that what remains is wiring.
xt1 vin hold1 sample sampleb vdd 0 mimcap_w24_l24_r1_c1_n0p84_ln0p15_p0p84_lp0p35
xa1 mid drive1 0 vdd vdd 0 mimcap_w24_l24_r1_c1_n0p84_ln0p15_p0p84_lp0p35
va1 drive1 0 dc 0.9 ac 1
xc1 mim1 0 sky130_fd_pr__cap_mim_m3_1 W=24 L=24 m=1 mult=1
vm1 mim1 0 dc 0.9 ac 1
xn1 mid 0 switch1 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 nf=1
xp1 switch1 vdd mid vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1
xnd1 switch1 vdd switch1 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1
xpd1 switch1 0 switch1 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1
vw1 switch1 0 dc 0.9 ac 1
xt2 vin hold2 sample sampleb vdd 0 mimcap_w12_l12_r2_c2_n0p84_ln0p15_p0p84_lp0p35
xa2 mid drive2 0 vdd vdd 0 mimcap_w12_l12_r2_c2_n0p84_ln0p15_p0p84_lp0p35
va2 drive2 0 dc 0.9 ac 1
xc2 mim2 0 sky130_fd_pr__cap_mim_m3_1 W=12 L=12 m=4 mult=4
vm2 mim2 0 dc 0.9 ac 1
xn2 mid 0 switch2 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.84 nf=1
xp2 switch2 vdd mid vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1
xnd2 switch2 vdd switch2 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1
xpd2 switch2 0 switch2 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1
vw2 switch2 0 dc 0.9 ac 1
xt3 vin hold3 sample sampleb vdd 0 mimcap_w6_l20_r5_c1_n1_ln0p15_p1_lp0p35
xa3 mid drive3 0 vdd vdd 0 mimcap_w6_l20_r5_c1_n1_ln0p15_p1_lp0p35
va3 drive3 0 dc 0.9 ac 1
xc3 mim3 0 sky130_fd_pr__cap_mim_m3_1 W=6 L=20 m=5 mult=5
vm3 mim3 0 dc 0.9 ac 1
xn3 mid 0 switch3 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.0 nf=1
xp3 switch3 vdd mid vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.0 nf=1
xnd3 switch3 vdd switch3 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.5 nf=1
xpd3 switch3 0 switch3 vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.5 nf=1
vw3 switch3 0 dc 0.9 ac 1
.options reltol=1e-5 vntol=1e-8

.control
* One thread a run, since runs go in parallel
set num_threads=1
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
let unit3 = (hold3 - mim3 - switch3) / (mim3 / 5)
set cap3 = $&cap3
set unit3 = $&unit3
* Tracking at the end of each level, and the hold windows
tran 1n 68300n
meas tran vin0 find v(vin) at=499n
meas tran vin1 find v(vin) at=699n
meas tran vin2 find v(vin) at=899n
meas tran vin3 find v(vin) at=1099n
meas tran vin4 find v(vin) at=1299n
meas tran vin5 find v(vin) at=1499n
meas tran vin6 find v(vin) at=1699n
meas tran vin7 find v(vin) at=1899n
meas tran vin8 find v(vin) at=2099n
meas tran vin9 find v(vin) at=2299n
meas tran vin10 find v(vin) at=2499n
meas tran vin11 find v(vin) at=2699n
meas tran vin12 find v(vin) at=2899n
meas tran vin13 find v(vin) at=3099n
meas tran ref0 find v(vin) at=3299n
meas tran ref1 find v(vin) at=19599n
meas tran ref2 find v(vin) at=35899n
meas tran ref3 find v(vin) at=52199n
meas tran t1_0 find v(hold1) at=499n
let track1_0 = abs(t1_0 - vin0) / 1m
meas tran t1_1 find v(hold1) at=699n
let track1_1 = abs(t1_1 - vin1) / 1m
meas tran t1_2 find v(hold1) at=899n
let track1_2 = abs(t1_2 - vin2) / 1m
meas tran t1_3 find v(hold1) at=1099n
let track1_3 = abs(t1_3 - vin3) / 1m
meas tran t1_4 find v(hold1) at=1299n
let track1_4 = abs(t1_4 - vin4) / 1m
meas tran t1_5 find v(hold1) at=1499n
let track1_5 = abs(t1_5 - vin5) / 1m
meas tran t1_6 find v(hold1) at=1699n
let track1_6 = abs(t1_6 - vin6) / 1m
meas tran t1_7 find v(hold1) at=1899n
let track1_7 = abs(t1_7 - vin7) / 1m
meas tran t1_8 find v(hold1) at=2099n
let track1_8 = abs(t1_8 - vin8) / 1m
meas tran t1_9 find v(hold1) at=2299n
let track1_9 = abs(t1_9 - vin9) / 1m
meas tran t1_10 find v(hold1) at=2499n
let track1_10 = abs(t1_10 - vin10) / 1m
meas tran t1_11 find v(hold1) at=2699n
let track1_11 = abs(t1_11 - vin11) / 1m
meas tran t1_12 find v(hold1) at=2899n
let track1_12 = abs(t1_12 - vin12) / 1m
meas tran t1_13 find v(hold1) at=3099n
let track1_13 = abs(t1_13 - vin13) / 1m
meas tran hx1_0 max v(hold1) from=3350n to=19350n
meas tran hn1_0 min v(hold1) from=3350n to=19350n
let holderr1_0 = max(abs(hx1_0 - ref0), abs(hn1_0 - ref0)) / 1m
meas tran hx1_1 max v(hold1) from=19650n to=35650n
meas tran hn1_1 min v(hold1) from=19650n to=35650n
let holderr1_1 = max(abs(hx1_1 - ref1), abs(hn1_1 - ref1)) / 1m
meas tran hx1_2 max v(hold1) from=35950n to=51950n
meas tran hn1_2 min v(hold1) from=35950n to=51950n
let holderr1_2 = max(abs(hx1_2 - ref2), abs(hn1_2 - ref2)) / 1m
meas tran hx1_3 max v(hold1) from=52250n to=68250n
meas tran hn1_3 min v(hold1) from=52250n to=68250n
let holderr1_3 = max(abs(hx1_3 - ref3), abs(hn1_3 - ref3)) / 1m
meas tran t2_0 find v(hold2) at=499n
let track2_0 = abs(t2_0 - vin0) / 1m
meas tran t2_1 find v(hold2) at=699n
let track2_1 = abs(t2_1 - vin1) / 1m
meas tran t2_2 find v(hold2) at=899n
let track2_2 = abs(t2_2 - vin2) / 1m
meas tran t2_3 find v(hold2) at=1099n
let track2_3 = abs(t2_3 - vin3) / 1m
meas tran t2_4 find v(hold2) at=1299n
let track2_4 = abs(t2_4 - vin4) / 1m
meas tran t2_5 find v(hold2) at=1499n
let track2_5 = abs(t2_5 - vin5) / 1m
meas tran t2_6 find v(hold2) at=1699n
let track2_6 = abs(t2_6 - vin6) / 1m
meas tran t2_7 find v(hold2) at=1899n
let track2_7 = abs(t2_7 - vin7) / 1m
meas tran t2_8 find v(hold2) at=2099n
let track2_8 = abs(t2_8 - vin8) / 1m
meas tran t2_9 find v(hold2) at=2299n
let track2_9 = abs(t2_9 - vin9) / 1m
meas tran t2_10 find v(hold2) at=2499n
let track2_10 = abs(t2_10 - vin10) / 1m
meas tran t2_11 find v(hold2) at=2699n
let track2_11 = abs(t2_11 - vin11) / 1m
meas tran t2_12 find v(hold2) at=2899n
let track2_12 = abs(t2_12 - vin12) / 1m
meas tran t2_13 find v(hold2) at=3099n
let track2_13 = abs(t2_13 - vin13) / 1m
meas tran hx2_0 max v(hold2) from=3350n to=19350n
meas tran hn2_0 min v(hold2) from=3350n to=19350n
let holderr2_0 = max(abs(hx2_0 - ref0), abs(hn2_0 - ref0)) / 1m
meas tran hx2_1 max v(hold2) from=19650n to=35650n
meas tran hn2_1 min v(hold2) from=19650n to=35650n
let holderr2_1 = max(abs(hx2_1 - ref1), abs(hn2_1 - ref1)) / 1m
meas tran hx2_2 max v(hold2) from=35950n to=51950n
meas tran hn2_2 min v(hold2) from=35950n to=51950n
let holderr2_2 = max(abs(hx2_2 - ref2), abs(hn2_2 - ref2)) / 1m
meas tran hx2_3 max v(hold2) from=52250n to=68250n
meas tran hn2_3 min v(hold2) from=52250n to=68250n
let holderr2_3 = max(abs(hx2_3 - ref3), abs(hn2_3 - ref3)) / 1m
meas tran t3_0 find v(hold3) at=499n
let track3_0 = abs(t3_0 - vin0) / 1m
meas tran t3_1 find v(hold3) at=699n
let track3_1 = abs(t3_1 - vin1) / 1m
meas tran t3_2 find v(hold3) at=899n
let track3_2 = abs(t3_2 - vin2) / 1m
meas tran t3_3 find v(hold3) at=1099n
let track3_3 = abs(t3_3 - vin3) / 1m
meas tran t3_4 find v(hold3) at=1299n
let track3_4 = abs(t3_4 - vin4) / 1m
meas tran t3_5 find v(hold3) at=1499n
let track3_5 = abs(t3_5 - vin5) / 1m
meas tran t3_6 find v(hold3) at=1699n
let track3_6 = abs(t3_6 - vin6) / 1m
meas tran t3_7 find v(hold3) at=1899n
let track3_7 = abs(t3_7 - vin7) / 1m
meas tran t3_8 find v(hold3) at=2099n
let track3_8 = abs(t3_8 - vin8) / 1m
meas tran t3_9 find v(hold3) at=2299n
let track3_9 = abs(t3_9 - vin9) / 1m
meas tran t3_10 find v(hold3) at=2499n
let track3_10 = abs(t3_10 - vin10) / 1m
meas tran t3_11 find v(hold3) at=2699n
let track3_11 = abs(t3_11 - vin11) / 1m
meas tran t3_12 find v(hold3) at=2899n
let track3_12 = abs(t3_12 - vin12) / 1m
meas tran t3_13 find v(hold3) at=3099n
let track3_13 = abs(t3_13 - vin13) / 1m
meas tran hx3_0 max v(hold3) from=3350n to=19350n
meas tran hn3_0 min v(hold3) from=3350n to=19350n
let holderr3_0 = max(abs(hx3_0 - ref0), abs(hn3_0 - ref0)) / 1m
meas tran hx3_1 max v(hold3) from=19650n to=35650n
meas tran hn3_1 min v(hold3) from=19650n to=35650n
let holderr3_1 = max(abs(hx3_1 - ref1), abs(hn3_1 - ref1)) / 1m
meas tran hx3_2 max v(hold3) from=35950n to=51950n
meas tran hn3_2 min v(hold3) from=35950n to=51950n
let holderr3_2 = max(abs(hx3_2 - ref2), abs(hn3_2 - ref2)) / 1m
meas tran hx3_3 max v(hold3) from=52250n to=68250n
meas tran hn3_3 min v(hold3) from=52250n to=68250n
let holderr3_3 = max(abs(hx3_3 - ref3), abs(hn3_3 - ref3)) / 1m
* Figures by point
echo "point mimcap_w24_l24_r1_c1_n0p84_ln0p15_p0p84_lp0p35"
echo "hold_cap_ff = $cap1"
echo "cap_error_units = $unit1"
echo "track_error_mv = $&track1_0"
echo "track_error_mv = $&track1_1"
echo "track_error_mv = $&track1_2"
echo "track_error_mv = $&track1_3"
echo "track_error_mv = $&track1_4"
echo "track_error_mv = $&track1_5"
echo "track_error_mv = $&track1_6"
echo "track_error_mv = $&track1_7"
echo "track_error_mv = $&track1_8"
echo "track_error_mv = $&track1_9"
echo "track_error_mv = $&track1_10"
echo "track_error_mv = $&track1_11"
echo "track_error_mv = $&track1_12"
echo "track_error_mv = $&track1_13"
echo "hold_error_mv = $&holderr1_0"
echo "hold_error_mv = $&holderr1_1"
echo "hold_error_mv = $&holderr1_2"
echo "hold_error_mv = $&holderr1_3"
echo "point mimcap_w12_l12_r2_c2_n0p84_ln0p15_p0p84_lp0p35"
echo "hold_cap_ff = $cap2"
echo "cap_error_units = $unit2"
echo "track_error_mv = $&track2_0"
echo "track_error_mv = $&track2_1"
echo "track_error_mv = $&track2_2"
echo "track_error_mv = $&track2_3"
echo "track_error_mv = $&track2_4"
echo "track_error_mv = $&track2_5"
echo "track_error_mv = $&track2_6"
echo "track_error_mv = $&track2_7"
echo "track_error_mv = $&track2_8"
echo "track_error_mv = $&track2_9"
echo "track_error_mv = $&track2_10"
echo "track_error_mv = $&track2_11"
echo "track_error_mv = $&track2_12"
echo "track_error_mv = $&track2_13"
echo "hold_error_mv = $&holderr2_0"
echo "hold_error_mv = $&holderr2_1"
echo "hold_error_mv = $&holderr2_2"
echo "hold_error_mv = $&holderr2_3"
echo "point mimcap_w6_l20_r5_c1_n1_ln0p15_p1_lp0p35"
echo "hold_cap_ff = $cap3"
echo "cap_error_units = $unit3"
echo "track_error_mv = $&track3_0"
echo "track_error_mv = $&track3_1"
echo "track_error_mv = $&track3_2"
echo "track_error_mv = $&track3_3"
echo "track_error_mv = $&track3_4"
echo "track_error_mv = $&track3_5"
echo "track_error_mv = $&track3_6"
echo "track_error_mv = $&track3_7"
echo "track_error_mv = $&track3_8"
echo "track_error_mv = $&track3_9"
echo "track_error_mv = $&track3_10"
echo "track_error_mv = $&track3_11"
echo "track_error_mv = $&track3_12"
echo "track_error_mv = $&track3_13"
echo "hold_error_mv = $&holderr3_0"
echo "hold_error_mv = $&holderr3_1"
echo "hold_error_mv = $&holderr3_2"
echo "hold_error_mv = $&holderr3_3"
.endc
.end
