v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -130 -60 130 -60 130 60 -130 60 -130 -60 {}
L 4 0 -80 0 -60 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
L 4 0 80 0 60 {}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
L 4 150 -40 130 -40 {}
B 5 147.5 -42.5 152.5 -37.5 {name=iref dir=inout}
L 4 150 -20 130 -20 {}
B 5 147.5 -22.5 152.5 -17.5 {name=vbp dir=out}
L 4 150 0 130 0 {}
B 5 147.5 -2.5 152.5 2.5 {name=vbc dir=out}
L 4 150 20 130 20 {}
B 5 147.5 17.5 152.5 22.5 {name=vbnc dir=out}
L 4 150 40 130 40 {}
B 5 147.5 37.5 152.5 42.5 {name=vcmp dir=out}
T {vdd} 0 -56 0 0 0.2 0.2 {layer=7 hcenter=true}
T {vss} 0 44 0 0 0.2 0.2 {layer=7 hcenter=true}
T {iref} 125 -46 0 1 0.2 0.2 {layer=7}
T {vbp} 125 -26 0 1 0.2 0.2 {layer=7}
T {vbc} 125 -6 0 1 0.2 0.2 {layer=7}
T {vbnc} 125 14 0 1 0.2 0.2 {layer=7}
T {vcmp} 125 34 0 1 0.2 0.2 {layer=7}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true}
T {@name} -130 -105 0 0 0.2 0.2 {}
