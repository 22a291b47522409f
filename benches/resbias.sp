* resbias.sp: extracted resistance of every listed resbias point against kit devices

* Each cell is held at 1 V beside a reference chain of kit devices with the same width, segment length
* and segment count, so that the heads match and only wiring and drawn sizes remain.

* resbias_w0p35_l0p51_s1
x1 p1 0 0 resbias_w0p35_l0p51_s1
v1 p1 0 1
xa1 q1 0 0 sky130_fd_pr__res_high_po_0p35 l=0.51
vref1 q1 0 1

* resbias_w0p69_l17p17_s4
x2 p2 0 0 resbias_w0p69_l17p17_s4
v2 p2 0 1
xa2 q2 r2a 0 sky130_fd_pr__res_high_po_0p69 l=17.17
xb2 r2a r2b 0 sky130_fd_pr__res_high_po_0p69 l=17.17
xc2 r2b r2c 0 sky130_fd_pr__res_high_po_0p69 l=17.17
xd2 r2c 0 0 sky130_fd_pr__res_high_po_0p69 l=17.17
vref2 q2 0 1

* resbias_w1p41_l6_s8
x3 p3 0 0 resbias_w1p41_l6_s8
v3 p3 0 1
xa3 q3 r3a 0 sky130_fd_pr__res_high_po_1p41 l=6
xb3 r3a r3b 0 sky130_fd_pr__res_high_po_1p41 l=6
xc3 r3b r3c 0 sky130_fd_pr__res_high_po_1p41 l=6
xd3 r3c r3d 0 sky130_fd_pr__res_high_po_1p41 l=6
xe3 r3d r3e 0 sky130_fd_pr__res_high_po_1p41 l=6
xf3 r3e r3f 0 sky130_fd_pr__res_high_po_1p41 l=6
xg3 r3f r3g 0 sky130_fd_pr__res_high_po_1p41 l=6
xh3 r3g 0 0 sky130_fd_pr__res_high_po_1p41 l=6
vref3 q3 0 1

* resbias_w5p73_l20_s2
x4 p4 0 0 resbias_w5p73_l20_s2
v4 p4 0 1
xa4 q4 r4a 0 sky130_fd_pr__res_high_po_5p73 l=20
xb4 r4a 0 0 sky130_fd_pr__res_high_po_5p73 l=20
vref4 q4 0 1

.control
* One thread a run, since runs go in parallel
set num_threads=1
op
let r1 = -1 / i(v1)
let r2 = -1 / i(v2)
let r3 = -1 / i(v3)
let r4 = -1 / i(v4)
let ref1 = -1 / i(vref1)
let ref2 = -1 / i(vref2)
let ref3 = -1 / i(vref3)
let ref4 = -1 / i(vref4)
let error1 = abs(r1 / ref1 - 1) * 100
let error2 = abs(r2 / ref2 - 1) * 100
let error3 = abs(r3 / ref3 - 1) * 100
let error4 = abs(r4 / ref4 - 1) * 100
echo "resbias_w0p35_l0p51_s1: cell $&r1 ohm, reference $&ref1 ohm"
echo "resistance_error_pct = $&error1"
echo "resbias_w0p69_l17p17_s4: cell $&r2 ohm, reference $&ref2 ohm"
echo "resistance_error_pct = $&error2"
echo "resbias_w1p41_l6_s8: cell $&r3 ohm, reference $&ref3 ohm"
echo "resistance_error_pct = $&error3"
echo "resbias_w5p73_l20_s2: cell $&r4 ohm, reference $&ref4 ohm"
echo "resistance_error_pct = $&error4"
.endc
.end
