v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* ccpair.sym: common-centroid matched pair symbol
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
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -40 -80 -40 -60 {}
L 4 -80 0 -60 0 {}
L 4 -40 60 -40 80 {}
L 4 40 -80 40 -60 {}
L 4 60 0 80 0 {}
L 4 40 60 40 80 {}
L 4 0 60 0 80 {}
B 5 -42.5 -82.5 -37.5 -77.5 {name=da dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=ga dir=in}
B 5 -42.5 77.5 -37.5 82.5 {name=sa dir=inout}
B 5 37.5 -82.5 42.5 -77.5 {name=db dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=gb dir=in}
B 5 37.5 77.5 42.5 82.5 {name=sb dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=b dir=inout}
T {da} -40 -55 0 0 0.2 0.2 {hcenter=true}
T {ga} -55 -6 0 0 0.2 0.2 {}
T {sa} -40 42 0 0 0.2 0.2 {hcenter=true}
T {db} 40 -55 0 0 0.2 0.2 {hcenter=true}
T {gb} 55 -6 0 1 0.2 0.2 {}
T {sb} 40 42 0 0 0.2 0.2 {hcenter=true}
T {b} 0 42 0 0 0.2 0.2 {hcenter=true}
T {@symname} 0 -16 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 -80 0 0 0.2 0.2 {hcenter=true}
