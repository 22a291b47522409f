* mirror.sp: ratio error of every listed mirror point at 10 uA

vdd vdd 0 {vdd}

* nfet mirrors sink from vdd
i1 vdd in1 dc 10u
x1 in1 out1 0 0 mirror_nfet_w0p42_l0p15_f1_r1_dabbad
e1 copy1 0 in1 0 1
v1 copy1 out1 0

i3 vdd in3 dc 10u
x3 in3 out3 0 0 mirror_nfet_w4_l1_f4_r2_dbabd
e3 copy3 0 in3 0 1
v3 copy3 out3 0

i4 vdd in4 dc 10u
x4 in4 out4 0 0 mirror_nfet_w2_l1_f2_r1_dabbad_dbaabd
e4 copy4 0 in4 0 1
v4 copy4 out4 0

* pfet mirrors source into ground
i2 in2 0 dc 10u
x2 in2 out2 vdd vdd mirror_pfet_w4_l1_f1_r1_dabbad
e2 copy2 0 in2 0 1
v2 out2 copy2 0

i5 in5 0 dc 10u
x5 in5 out5 vdd vdd mirror_pfet_w2_l0p5_f1_r2_dbabd_dbabd
e5 copy5 0 in5 0 1
v5 out5 copy5 0

.control
* One thread a run, since runs go in parallel
set num_threads=1
op
let error1 = abs(i(v1) / 10u - 1) * 100
let error2 = abs(i(v2) / 10u - 1) * 100
let error3 = abs(i(v3) / 20u - 1) * 100
let error4 = abs(i(v4) / 10u - 1) * 100
let error5 = abs(i(v5) / 20u - 1) * 100
echo "ratio_error_pct = $&error1"
echo "ratio_error_pct = $&error2"
echo "ratio_error_pct = $&error3"
echo "ratio_error_pct = $&error4"
echo "ratio_error_pct = $&error5"
.endc
.end
