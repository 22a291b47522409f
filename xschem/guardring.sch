v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* guardring.sch: closed tap ring drawn alone
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {closed tap ring drawn alone, no device} 20 -120 0 0 0.4 0.4 {}
N 20 0 160 0 {lab=b}
C {devices/iopin.sym} 20 0 0 1 {name=p1 lab=b}
C {devices/lab_pin.sym} 160 0 2 0 {name=p2 sig_type=std_logic lab=b}
