v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* resbias.sym: res_high_po bias resistor with enable switch symbol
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
L 4 -30 -40 30 -40 {}
L 4 30 -40 30 40 {}
L 4 30 40 -30 40 {}
L 4 -30 40 -30 -40 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
L 4 -50 0 -30 0 {}
L 4 -50 20 -30 20 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=p dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=n dir=inout}
B 5 -52.5 17.5 -47.5 22.5 {name=en dir=in}
B 5 -52.5 -2.5 -47.5 2.5 {name=b dir=inout}
T {p} 5 -38 0 0 0.2 0.2 {}
T {n} 5 26 0 0 0.2 0.2 {}
T {b} -26 -6 0 0 0.2 0.2 {}
T {en} -26 14 0 0 0.2 0.2 {}
T {@symname} 35 -6 0 0 0.3 0.3 {}
T {@name} 35 -30 0 0 0.2 0.2 {}
