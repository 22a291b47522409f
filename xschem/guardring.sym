v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* guardring.sym: closed tap ring drawn alone symbol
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
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
L 4 -30 -30 30 -30 {}
L 4 30 -30 30 30 {}
L 4 30 30 -30 30 {}
L 4 -30 30 -30 -30 {}
L 4 0 40 0 60 {}
B 5 -2.5 57.5 2.5 62.5 {name=b dir=inout}
T {b} 4 44 0 0 0.2 0.2 {}
T {@symname} 45 -6 0 0 0.3 0.3 {}
T {@name} 45 -30 0 0 0.2 0.2 {}
