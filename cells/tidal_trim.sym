v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -150 -120 150 -120 150 120 -150 120 -150 -120 {}
L 4 0 -140 0 -120 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
L 4 -170 -100 -150 -100 {}
B 5 -172.5 -102.5 -167.5 -97.5 {name=vbp dir=in}
L 4 170 -100 150 -100 {}
B 5 167.5 -102.5 172.5 -97.5 {name=src dir=inout}
L 4 170 -80 150 -80 {}
B 5 167.5 -82.5 172.5 -77.5 {name=dump dir=inout}
L 4 -170 -80 -150 -80 {}
B 5 -172.5 -82.5 -167.5 -77.5 {name=t[4] dir=in}
L 4 -170 -60 -150 -60 {}
B 5 -172.5 -62.5 -167.5 -57.5 {name=t[3] dir=in}
L 4 -170 -40 -150 -40 {}
B 5 -172.5 -42.5 -167.5 -37.5 {name=t[2] dir=in}
L 4 -170 -20 -150 -20 {}
B 5 -172.5 -22.5 -167.5 -17.5 {name=t[1] dir=in}
L 4 -170 0 -150 0 {}
B 5 -172.5 -2.5 -167.5 2.5 {name=t[0] dir=in}
L 4 -170 20 -150 20 {}
B 5 -172.5 17.5 -167.5 22.5 {name=tb[4] dir=in}
L 4 -170 40 -150 40 {}
B 5 -172.5 37.5 -167.5 42.5 {name=tb[3] dir=in}
L 4 -170 60 -150 60 {}
B 5 -172.5 57.5 -167.5 62.5 {name=tb[2] dir=in}
L 4 -170 80 -150 80 {}
B 5 -172.5 77.5 -167.5 82.5 {name=tb[1] dir=in}
L 4 -170 100 -150 100 {}
B 5 -172.5 97.5 -167.5 102.5 {name=tb[0] dir=in}
T {vdd} 0 -116 0 0 0.2 0.2 {layer=7 hcenter=true}
T {vbp} -145 -106 0 0 0.2 0.2 {layer=7}
T {t[4]} -145 -86 0 0 0.2 0.2 {layer=7}
T {t[3]} -145 -66 0 0 0.2 0.2 {layer=7}
T {t[2]} -145 -46 0 0 0.2 0.2 {layer=7}
T {t[1]} -145 -26 0 0 0.2 0.2 {layer=7}
T {t[0]} -145 -6 0 0 0.2 0.2 {layer=7}
T {tb[4]} -145 14 0 0 0.2 0.2 {layer=7}
T {tb[3]} -145 34 0 0 0.2 0.2 {layer=7}
T {tb[2]} -145 54 0 0 0.2 0.2 {layer=7}
T {tb[1]} -145 74 0 0 0.2 0.2 {layer=7}
T {tb[0]} -145 94 0 0 0.2 0.2 {layer=7}
T {src} 145 -106 0 1 0.2 0.2 {layer=7}
T {dump} 145 -86 0 1 0.2 0.2 {layer=7}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true}
T {@name} -150 -165 0 0 0.2 0.2 {}
