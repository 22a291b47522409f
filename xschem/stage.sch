v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* stage.sch: starved inverter stage of the feedforward ring VCO
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {feedforward ring VCO stage} 100 -420 0 0 0.4 0.4 {}
N 100 -220 220 -220 {lab=vddr}
N 220 -220 480 -220 {lab=vddr}
N 480 -220 740 -220 {lab=vddr}
N 480 -250 480 -220 {lab=vddr}
N 480 -340 480 -310 {lab=vdd}
N 480 -340 560 -340 {lab=vdd}
N 480 -280 560 -280 {lab=vdd}
N 400 -280 440 -280 {lab=enb}
N 220 -220 220 -190 {lab=vddr}
N 740 -220 740 -190 {lab=vddr}
N 100 -100 140 -100 {lab=ina}
N 140 -160 140 -100 {lab=ina}
N 140 -100 140 -40 {lab=ina}
N 140 -160 180 -160 {lab=ina}
N 140 -40 180 -40 {lab=ina}
N 820 -100 880 -100 {lab=inb}
N 820 -160 820 -100 {lab=inb}
N 820 -100 820 -40 {lab=inb}
N 780 -160 820 -160 {lab=inb}
N 780 -40 820 -40 {lab=inb}
N 220 -130 220 -100 {lab=out}
N 220 -100 220 -70 {lab=out}
N 740 -130 740 -100 {lab=out}
N 740 -100 740 -70 {lab=out}
N 220 -100 480 -100 {lab=out}
N 480 -100 740 -100 {lab=out}
N 480 -100 480 -20 {lab=out}
N 480 -20 480 50 {lab=out}
N 480 -20 540 -20 {lab=out}
N 220 -10 220 20 {lab=ta}
N 220 20 220 50 {lab=ta}
N 740 -10 740 20 {lab=tb}
N 740 20 740 50 {lab=tb}
N 100 80 180 80 {lab=vbn}
N 780 80 820 80 {lab=vbn}
N 100 140 220 140 {lab=vss}
N 220 140 480 140 {lab=vss}
N 480 140 740 140 {lab=vss}
N 220 110 220 140 {lab=vss}
N 480 110 480 140 {lab=vss}
N 740 110 740 140 {lab=vss}
N 220 -160 300 -160 {lab=vdd}
N 660 -160 740 -160 {lab=vdd}
N 220 -40 300 -40 {lab=vss}
N 660 -40 740 -40 {lab=vss}
N 220 80 300 80 {lab=vss}
N 480 80 560 80 {lab=vss}
N 660 80 740 80 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -160 0 0 {name=MPA
L=dp_l
W=dp_wp
nf=nf
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 200 -40 0 0 {name=MNA
L=dp_l
W=dp_wn
nf=nf
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 200 80 0 0 {name=MTA
L=tail_l
W=tail_w
nf=nf
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 760 -160 0 1 {name=MPB
L=ff_l
W=ff_wp
nf=nf
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 760 -40 0 1 {name=MNB
L=ff_l
W=ff_wn
nf=nf
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 760 80 0 1 {name=MTB
L=tail_l
W=tail_w
nf=nf
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 460 80 0 0 {name=MS
L=start_l
W=start_w
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 460 -280 0 0 {name=MH
L=header_l
W=header_w
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/ipin.sym} 100 -100 0 0 {name=p1 lab=ina}
C {devices/ipin.sym} 880 -100 2 0 {name=p2 lab=inb}
C {devices/opin.sym} 540 -20 0 0 {name=p3 lab=out}
C {devices/ipin.sym} 100 80 0 0 {name=p4 lab=vbn}
C {devices/ipin.sym} 440 80 0 0 {name=p5 lab=st}
C {devices/ipin.sym} 400 -280 0 0 {name=p6 lab=enb}
C {devices/iopin.sym} 100 -220 0 1 {name=p7 lab=vddr}
C {devices/iopin.sym} 300 -160 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} 100 140 0 1 {name=p9 lab=vss}
C {devices/lab_pin.sym} 660 -160 0 0 {name=p10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 300 -40 2 0 {name=p11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 660 -40 0 0 {name=p12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 300 80 2 0 {name=p13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 560 80 2 0 {name=p14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 660 80 0 0 {name=p15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 80 2 0 {name=p16 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 220 20 0 0 {name=p17 sig_type=std_logic lab=ta}
C {devices/lab_pin.sym} 740 20 2 0 {name=p18 sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} 560 -340 2 0 {name=p19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 560 -280 2 0 {name=p20 sig_type=std_logic lab=vdd}
