v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* ffvco.sym: feedforward four-stage ring VCO block symbol
* ----------------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 80 0 100 0 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=vin dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=en dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=ck dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {vin} -75 -26 0 0 0.2 0.2 {}
T {en} -75 14 0 0 0.2 0.2 {}
T {ck} 75 -6 0 1 0.2 0.2 {}
T {vdd} 0 -75 0 0 0.2 0.2 {hcenter=true}
T {vss} 0 55 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -16 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 -100 0 0 0.2 0.2 {hcenter=true}
