v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* resbias.sch: res_high_po bias resistor with enable switch
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {res_high_po bias resistor with enable switch} 20 -120 0 0 0.4 0.4 {}
N 20 -60 200 -60 {lab=p}
N 200 -60 200 -30 {lab=p}
N 200 30 200 45 {lab=switch}
N 200 45 200 60 {lab=switch}
N 20 0 180 0 {lab=b}
N 20 90 160 90 {lab=en}
N 200 90 260 90 {lab=b}
N 200 120 200 150 {lab=n}
N 20 150 200 150 {lab=n}
C {sky130_fd_pr/res_high_po_0p69.sym} 200 0 0 0 {name=R1
L=l
model=res_high_po_0p69
spiceprefix=X
mult=1
}
C {sky130_fd_pr/nfet_01v8.sym} 180 90 0 0 {name=MS
L=0.15
W=ws
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/iopin.sym} 20 -60 0 1 {name=p1 lab=p}
C {devices/iopin.sym} 20 150 0 1 {name=p2 lab=n}
C {devices/ipin.sym} 20 90 0 0 {name=p3 lab=en}
C {devices/iopin.sym} 20 0 0 1 {name=p4 lab=b}
C {devices/lab_pin.sym} 260 90 2 0 {name=p5 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 200 45 2 0 {name=p6 sig_type=std_logic lab=switch}
