v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* mirror.sch: ratioed current mirror with gate clamp
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {ratioed current mirror with gate clamp} 20 -120 0 0 0.4 0.4 {}
N 20 -60 80 -60 {lab=in}
N 80 -60 180 -60 {lab=in}
N 80 -60 80 -30 {lab=in}
N 180 -60 180 0 {lab=in}
N 120 0 180 0 {lab=in}
N 180 0 240 0 {lab=in}
N 280 -60 280 -30 {lab=out}
N 280 -60 340 -60 {lab=out}
N 80 30 80 60 {lab=s}
N 20 60 80 60 {lab=s}
N 80 60 280 60 {lab=s}
N 280 30 280 60 {lab=s}
N 20 0 80 0 {lab=b}
N 280 0 340 0 {lab=b}
N 480 -60 480 -30 {lab=in}
N 400 0 440 0 {lab=clamp}
N 480 30 480 60 {lab=s}
N 480 0 540 0 {lab=b}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 1 {name=MA
L=l
W=w
nf=nf
mult=ma
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 260 0 0 0 {name=MB
L=l
W=w
nf=nf
mult=mb
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 460 0 0 0 {name=MC
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/ipin.sym} 20 -60 0 0 {name=p1 lab=in}
C {devices/opin.sym} 340 -60 0 0 {name=p2 lab=out}
C {devices/ipin.sym} 400 0 0 0 {name=p3 lab=clamp}
C {devices/iopin.sym} 20 60 0 1 {name=p4 lab=s}
C {devices/iopin.sym} 20 0 0 1 {name=p5 lab=b}
C {devices/lab_pin.sym} 340 0 2 0 {name=p6 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 480 -60 2 0 {name=p7 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 480 60 2 0 {name=p8 sig_type=std_logic lab=s}
C {devices/lab_pin.sym} 540 0 2 0 {name=p9 sig_type=std_logic lab=b}
