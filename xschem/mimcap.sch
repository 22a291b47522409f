v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* mimcap.sch: sample-and-hold capacitor with its sampling switch
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {sample-and-hold capacitor with its sampling switch} 20 -220 0 0 0.4 0.4 {}
C {devices/ipin.sym} 20 -140 0 0 {name=p1 lab=vin}
C {devices/iopin.sym} 20 -100 0 1 {name=p2 lab=hold}
C {devices/ipin.sym} 20 -60 0 0 {name=p3 lab=sample}
C {devices/ipin.sym} 20 -20 0 0 {name=p4 lab=sampleb}
C {devices/iopin.sym} 20 20 0 1 {name=p5 lab=vdd}
C {devices/iopin.sym} 20 60 0 1 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -100 0 0 {name=MP
L=lp
W=wp
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 100 0 0 {name=MN
L=ln
W=wn
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 0 0 0 {name=C1
model=cap_mim_m3_1
W=w
L=l
MF=units
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l1 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l2 sig_type=std_logic lab=sampleb}
C {devices/lab_pin.sym} 320 -70 0 1 {name=l3 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 70 0 1 {name=l5 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 280 100 0 0 {name=l6 sig_type=std_logic lab=sample}
C {devices/lab_pin.sym} 320 130 0 1 {name=l7 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 320 100 0 1 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 500 -30 0 1 {name=l9 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 500 30 0 1 {name=l10 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -260 0 0 {name=MPD
L=lp
W=wpd
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 260 0 0 {name=MND
L=ln
W=wnd
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 320 -290 0 1 {name=l11 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 280 -260 0 0 {name=l12 sig_type=std_logic lab=sample}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l13 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 320 -260 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 230 0 1 {name=l15 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 280 260 0 0 {name=l16 sig_type=std_logic lab=sampleb}
C {devices/lab_pin.sym} 320 290 0 1 {name=l17 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 320 260 0 1 {name=l18 sig_type=std_logic lab=vss}
