v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -170 -40 170 -40 170 40 -170 40 -170 -40 {}
L 4 0 -60 0 -40 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
L 4 0 60 0 40 {}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
L 4 190 -20 170 -20 {}
B 5 187.5 -22.5 192.5 -17.5 {name=cal dir=inout}
L 4 190 0 170 0 {}
B 5 187.5 -2.5 192.5 2.5 {name=ref dir=inout}
L 4 -190 -20 -170 -20 {}
B 5 -192.5 -22.5 -187.5 -17.5 {name=vbnc dir=in}
L 4 190 20 170 20 {}
B 5 187.5 17.5 192.5 22.5 {name=vcmp dir=inout}
L 4 -190 0 -170 0 {}
B 5 -192.5 -2.5 -187.5 2.5 {name=sample dir=in}
L 4 -190 20 -170 20 {}
B 5 -192.5 17.5 -187.5 22.5 {name=preset dir=in}
T {vdd} 0 -36 0 0 0.2 0.2 {layer=7 hcenter=true}
T {vss} 0 24 0 0 0.2 0.2 {layer=7 hcenter=true}
T {vbnc} -165 -26 0 0 0.2 0.2 {layer=7}
T {sample} -165 -6 0 0 0.2 0.2 {layer=7}
T {preset} -165 14 0 0 0.2 0.2 {layer=7}
T {cal} 165 -26 0 1 0.2 0.2 {layer=7}
T {ref} 165 -6 0 1 0.2 0.2 {layer=7}
T {vcmp} 165 14 0 1 0.2 0.2 {layer=7}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true}
T {@name} -170 -85 0 0 0.2 0.2 {}
