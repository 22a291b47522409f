v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* ffvco.sch: feedforward four-stage ring VCO block
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {feedforward ring VCO with V-to-I and bias} 0 -200 0 0 0.4 0.4 {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=vin}
C {devices/ipin.sym} -300 40 0 0 {name=p2 lab=en}
C {devices/opin.sym} -300 80 0 0 {name=p3 lab=ck}
C {devices/iopin.sym} -300 120 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -300 160 0 0 {name=p5 lab=vss}
C {stage.sym} 0 0 0 0 {name=XS1 cell=stage_p1p68_n0p42_l0p3_fp1p68_fn0p42_fl0p15_t1_tl2_s0p42_sl0p15_h4_hl0p15_f1_g0}
C {devices/lab_pin.sym} -100 -40 2 0 {name=p6 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} -100 -20 2 0 {name=p7 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 100 0 0 0 {name=p8 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} -100 20 2 0 {name=p9 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} -100 40 2 0 {name=p10 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} -100 60 2 0 {name=p11 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} -20 -100 2 0 {name=p12 sig_type=std_logic lab=vddr1}
C {devices/lab_pin.sym} 20 -100 0 0 {name=p13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 100 0 0 {name=p14 sig_type=std_logic lab=vss}
C {stage.sym} 300 0 0 0 {name=XS2 cell=stage_p1p68_n0p42_l0p3_fp1p68_fn0p42_fl0p15_t1_tl2_s0p42_sl0p15_h4_hl0p15_f1_g0}
C {devices/lab_pin.sym} 200 -40 2 0 {name=p15 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 200 -20 2 0 {name=p16 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 400 0 0 0 {name=p17 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 200 20 2 0 {name=p18 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 200 40 2 0 {name=p19 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 200 60 2 0 {name=p20 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 280 -100 2 0 {name=p21 sig_type=std_logic lab=vddr2}
C {devices/lab_pin.sym} 320 -100 0 0 {name=p22 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 100 0 0 {name=p23 sig_type=std_logic lab=vss}
C {stage.sym} 600 0 0 0 {name=XS3 cell=stage_p1p68_n0p42_l0p3_fp1p68_fn0p42_fl0p15_t1_tl2_s0p42_sl0p15_h4_hl0p15_f1_g0}
C {devices/lab_pin.sym} 500 -40 2 0 {name=p24 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 500 -20 2 0 {name=p25 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 700 0 0 0 {name=p26 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 500 20 2 0 {name=p27 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 500 40 2 0 {name=p28 sig_type=std_logic lab=st3}
C {devices/lab_pin.sym} 500 60 2 0 {name=p29 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 580 -100 2 0 {name=p30 sig_type=std_logic lab=vddr3}
C {devices/lab_pin.sym} 620 -100 0 0 {name=p31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 600 100 0 0 {name=p32 sig_type=std_logic lab=vss}
C {stage.sym} 900 0 0 0 {name=XS4 cell=stage_p1p68_n0p42_l0p3_fp1p68_fn0p42_fl0p15_t1_tl2_s0p42_sl0p15_h4_hl0p15_f1_g0}
C {devices/lab_pin.sym} 800 -40 2 0 {name=p33 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 800 -20 2 0 {name=p34 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 1000 0 0 0 {name=p35 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 800 20 2 0 {name=p36 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 800 40 2 0 {name=p37 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 800 60 2 0 {name=p38 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 880 -100 2 0 {name=p39 sig_type=std_logic lab=vddr4}
C {devices/lab_pin.sym} 920 -100 0 0 {name=p40 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 900 100 0 0 {name=p41 sig_type=std_logic lab=vss}
C {mirror.sym} 0 400 0 0 {name=XP cell=mirror_pfet_w4_l1_f1_r1_dabd_dbad_g0}
C {devices/lab_pin.sym} -80 380 2 0 {name=p42 sig_type=std_logic lab=iin}
C {devices/lab_pin.sym} 80 380 0 0 {name=p43 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} -80 420 2 0 {name=p44 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -20 460 2 0 {name=p45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 460 0 0 {name=p46 sig_type=std_logic lab=vdd}
C {mirror.sym} 300 400 0 0 {name=XN cell=mirror_nfet_w1_l2_f1_r1_dad_dbd_dbd_dad_g0}
C {devices/lab_pin.sym} 220 380 2 0 {name=p47 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 380 380 0 0 {name=p48 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 220 420 2 0 {name=p49 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 280 460 2 0 {name=p50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 460 0 0 {name=p51 sig_type=std_logic lab=vss}
C {ccpair.sym} 600 400 0 0 {name=XV cell=ccpair_nfet_w5_l1_f1_r1_dabd_dbad_g0}
C {devices/lab_pin.sym} 560 320 2 0 {name=p52 sig_type=std_logic lab=iin}
C {devices/lab_pin.sym} 520 400 2 0 {name=p53 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 560 480 2 0 {name=p54 sig_type=std_logic lab=vs}
C {devices/lab_pin.sym} 640 320 0 0 {name=p55 sig_type=std_logic lab=iin}
C {devices/lab_pin.sym} 680 400 0 0 {name=p56 sig_type=std_logic lab=vs}
C {devices/lab_pin.sym} 640 480 0 0 {name=p57 sig_type=std_logic lab=vs}
C {devices/lab_pin.sym} 600 480 0 0 {name=p58 sig_type=std_logic lab=vss}
C {resbias.sym} 900 400 0 0 {name=XR cell=resbias_w0p69_l23_s4_e2_g0}
C {devices/lab_pin.sym} 900 340 0 0 {name=p59 sig_type=std_logic lab=vs}
C {devices/lab_pin.sym} 900 460 0 0 {name=p60 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 850 420 2 0 {name=p61 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 850 400 2 0 {name=p62 sig_type=std_logic lab=vss}
C {sky130_stdcells/inv_1.sym} 0 800 0 0 {name=XEN VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -40 800 2 0 {name=p63 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 40 800 0 0 {name=p64 sig_type=std_logic lab=enb}
C {sky130_stdcells/clkdlybuf4s25_1.sym} 300 800 0 0 {name=XD VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 260 800 2 0 {name=p65 sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 340 800 0 0 {name=p66 sig_type=std_logic lab=st3}
C {sky130_stdcells/inv_1.sym} 600 800 0 0 {name=XB1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 560 800 2 0 {name=p67 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 640 800 0 0 {name=p68 sig_type=std_logic lab=ck}
C {sky130_stdcells/inv_1.sym} 900 800 0 0 {name=XB2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 860 800 2 0 {name=p69 sig_type=std_logic lab=n2}
C {devices/lab_pin.sym} 940 800 0 0 {name=p70 sig_type=std_logic lab=y2}
C {sky130_stdcells/inv_1.sym} 1200 800 0 0 {name=XB3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1160 800 2 0 {name=p71 sig_type=std_logic lab=n3}
C {devices/lab_pin.sym} 1240 800 0 0 {name=p72 sig_type=std_logic lab=y3}
C {sky130_stdcells/inv_1.sym} 1500 800 0 0 {name=XB4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1460 800 2 0 {name=p73 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 1540 800 0 0 {name=p74 sig_type=std_logic lab=y4}
