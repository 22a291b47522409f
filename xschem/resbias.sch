v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* resbias.sch: res_high_po bias resistor
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {res_high_po bias resistor} 20 -120 0 0 0.4 0.4 {}
N 20 -60 200 -60 {lab=p}
N 200 -60 200 -30 {lab=p}
N 200 30 200 60 {lab=n}
N 20 60 200 60 {lab=n}
N 20 0 180 0 {lab=b}
C {sky130_fd_pr/res_high_po_0p69.sym} 200 0 0 0 {name=R1
L=l
model=res_high_po_0p69
spiceprefix=X
mult=1
}
C {devices/iopin.sym} 20 -60 0 1 {name=p1 lab=p}
C {devices/iopin.sym} 20 60 0 1 {name=p2 lab=n}
C {devices/iopin.sym} 20 0 0 1 {name=p3 lab=b}
