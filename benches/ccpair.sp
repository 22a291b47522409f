* ccpair.sp: current match of every listed common-centroid pair

vdd vdd 0 {vdd}
vg  g   0 0.9
vd  d   0 0.9

* nfet pairs sink from the drain supply
va1 d da1 0
vb1 d db1 0
x1 da1 g 0 db1 g 0 0 ccpair_nfet_w0p42_l0p15_f1_r1_dabbad

va2 d da2 0
vb2 d db2 0
x2 da2 g 0 db2 g 0 0 ccpair_nfet_w5_l1_f1_r1_dabbad

va3 d da3 0
vb3 d db3 0
x3 da3 g 0 db3 g 0 0 ccpair_nfet_w2_l1_f2_r1_dabbad_dbaabd

* pfet pairs source into the drain supply
va4 da4 d 0
vb4 db4 d 0
x4 da4 g vdd db4 g vdd vdd ccpair_pfet_w4_l0p5_f2_r1_dabbad_dbaabd

.control
* One thread a run, since runs go in parallel
set num_threads=1
op
let error1 = abs(i(va1) / i(vb1) - 1) * 100
let error2 = abs(i(va2) / i(vb2) - 1) * 100
let error3 = abs(i(va3) / i(vb3) - 1) * 100
let error4 = abs(i(va4) / i(vb4) - 1) * 100
echo "match_error_pct = $&error1"
echo "match_error_pct = $&error2"
echo "match_error_pct = $&error3"
echo "match_error_pct = $&error4"
.endc
.end
