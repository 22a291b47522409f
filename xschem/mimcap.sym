v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* mimcap.sym: sample-and-hold capacitor symbol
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
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 60 -40 80 -40 {}
L 4 -80 0 -60 0 {}
L 4 -80 20 -60 20 {}
L 4 -20 -80 -20 -60 {}
L 4 -20 60 -20 80 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=vin dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=hold dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=sample dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=sampleb dir=in}
B 5 -22.5 -82.5 -17.5 -77.5 {name=vdd dir=inout}
B 5 -22.5 77.5 -17.5 82.5 {name=vss dir=inout}
T {vin} -55 -46 0 0 0.2 0.2 {}
T {hold} 55 -46 0 1 0.2 0.2 {}
T {sample} -55 -6 0 0 0.2 0.2 {}
T {sampleb} -55 14 0 0 0.2 0.2 {}
T {vdd} -20 -55 0 0 0.2 0.2 {hcenter=true}
T {vss} -20 45 0 0 0.2 0.2 {hcenter=true}
T {@symname} 20 10 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 -80 0 0 0.2 0.2 {hcenter=true}
