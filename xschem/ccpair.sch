v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* ccpair.sch: matched pair in a common-centroid pattern
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {common-centroid matched pair} 40 -120 0 0 0.4 0.4 {}
N 120 -60 120 -30 {lab=da}
N 40 0 80 0 {lab=ga}
N 120 30 120 60 {lab=sa}
N 280 -60 280 -30 {lab=db}
N 320 0 360 0 {lab=gb}
N 280 30 280 60 {lab=sb}
N 120 0 200 0 {lab=b}
N 200 0 280 0 {lab=b}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=MA
L=l
W=w
nf=nf
mult=ma
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 1 {name=MB
L=l
W=w
nf=nf
mult=mb
model=nfet_01v8
spiceprefix=X
}
C {devices/iopin.sym} 120 -60 3 0 {name=p1 lab=da}
C {devices/ipin.sym} 40 0 0 0 {name=p2 lab=ga}
C {devices/iopin.sym} 120 60 1 0 {name=p3 lab=sa}
C {devices/iopin.sym} 280 -60 3 0 {name=p4 lab=db}
C {devices/ipin.sym} 360 0 2 0 {name=p5 lab=gb}
C {devices/iopin.sym} 280 60 1 0 {name=p6 lab=sb}
C {devices/iopin.sym} 200 0 1 0 {name=p7 lab=b}
