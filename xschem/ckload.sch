v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* ckload.sch: clock gate input as the VCO's load
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {clock input load of the count gate} 0 -200 0 0 0.4 0.4 {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=clk}
C {devices/iopin.sym} -300 40 0 0 {name=p2 lab=vdd}
C {devices/iopin.sym} -300 80 0 0 {name=p3 lab=vss}
C {sky130_stdcells/dlclkp_1.sym} 0 0 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} -90 -10 2 0 {name=p4 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} -90 10 2 0 {name=p5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 90 -10 0 0 {name=p6 sig_type=std_logic lab=gclk}
