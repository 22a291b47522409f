v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* mirror.sym: ratioed current mirror with gate clamp symbol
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
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 60 -20 80 -20 {}
L 4 -80 20 -60 20 {}
L 4 -20 40 -20 60 {}
L 4 20 40 20 60 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=in dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=out dir=out}
B 5 -82.5 17.5 -77.5 22.5 {name=clamp dir=in}
B 5 -22.5 57.5 -17.5 62.5 {name=s dir=inout}
B 5 17.5 57.5 22.5 62.5 {name=b dir=inout}
T {in} -55 -26 0 0 0.2 0.2 {}
T {out} 55 -26 0 1 0.2 0.2 {}
T {clamp} -55 14 0 0 0.2 0.2 {}
T {s} -20 35 2 1 0.2 0.2 {}
T {b} 20 35 2 1 0.2 0.2 {}
T {@symname} 0 -6 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 -60 0 0 0.2 0.2 {hcenter=true}
