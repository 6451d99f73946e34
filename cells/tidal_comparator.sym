v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -190 -40 190 -40 190 40 -190 40 -190 -40 {}
L 4 0 -60 0 -40 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
L 4 0 60 0 40 {}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
L 4 -210 -20 -190 -20 {}
B 5 -212.5 -22.5 -207.5 -17.5 {name=inp dir=in}
L 4 -210 0 -190 0 {}
B 5 -212.5 -2.5 -207.5 2.5 {name=inn dir=in}
L 4 -210 20 -190 20 {}
B 5 -212.5 17.5 -207.5 22.5 {name=strobe dir=in}
L 4 210 -20 190 -20 {}
B 5 207.5 -22.5 212.5 -17.5 {name=q dir=out}
T {vdd} 0 -36 0 0 0.2 0.2 {layer=7 hcenter=true}
T {vss} 0 24 0 0 0.2 0.2 {layer=7 hcenter=true}
T {inp} -185 -26 0 0 0.2 0.2 {layer=7}
T {inn} -185 -6 0 0 0.2 0.2 {layer=7}
T {strobe} -185 14 0 0 0.2 0.2 {layer=7}
T {q} 185 -26 0 1 0.2 0.2 {layer=7}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true}
T {@name} -190 -85 0 0 0.2 0.2 {}
