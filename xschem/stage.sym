v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* stage.sym: feedforward ring VCO stage symbol
* ----------------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @cell"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 80 0 100 0 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 -20 -100 -20 -80 {}
L 4 20 -100 20 -80 {}
L 4 0 80 0 100 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=ina dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=inb dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=out}
B 5 -102.5 17.5 -97.5 22.5 {name=vbn dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=st dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=enb dir=in}
B 5 -22.5 -102.5 -17.5 -97.5 {name=vddr dir=inout}
B 5 17.5 -102.5 22.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {ina} -75 -46 0 0 0.2 0.2 {}
T {inb} -75 -26 0 0 0.2 0.2 {}
T {out} 75 -6 0 1 0.2 0.2 {}
T {vbn} -75 14 0 0 0.2 0.2 {}
T {st} -75 34 0 0 0.2 0.2 {}
T {enb} -75 54 0 0 0.2 0.2 {}
T {vddr} -20 -75 1 0 0.2 0.2 {}
T {vdd} 20 -75 1 0 0.2 0.2 {}
T {vss} 0 35 1 0 0.2 0.2 {}
T {@symname} 0 -6 0 0 0.3 0.3 {hcenter=true}
T {@name} 85 -95 0 0 0.2 0.2 {}
