v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -180 -230 180 -230 180 230 -180 230 -180 -230 {}
L 4 0 -250 0 -230 {}
B 5 -2.5 -252.5 2.5 -247.5 {name=vdd dir=inout}
L 4 -200 -210 -180 -210 {}
B 5 -202.5 -212.5 -197.5 -207.5 {name=vbp dir=in}
L 4 200 -210 180 -210 {}
B 5 197.5 -212.5 202.5 -207.5 {name=src_m[14] dir=inout}
L 4 200 -190 180 -190 {}
B 5 197.5 -192.5 202.5 -187.5 {name=src_m[13] dir=inout}
L 4 200 -170 180 -170 {}
B 5 197.5 -172.5 202.5 -167.5 {name=src_m[12] dir=inout}
L 4 200 -150 180 -150 {}
B 5 197.5 -152.5 202.5 -147.5 {name=src_m[11] dir=inout}
L 4 200 -130 180 -130 {}
B 5 197.5 -132.5 202.5 -127.5 {name=src_m[10] dir=inout}
L 4 200 -110 180 -110 {}
B 5 197.5 -112.5 202.5 -107.5 {name=src_m[9] dir=inout}
L 4 200 -90 180 -90 {}
B 5 197.5 -92.5 202.5 -87.5 {name=src_m[8] dir=inout}
L 4 200 -70 180 -70 {}
B 5 197.5 -72.5 202.5 -67.5 {name=src_m[7] dir=inout}
L 4 200 -50 180 -50 {}
B 5 197.5 -52.5 202.5 -47.5 {name=src_m[6] dir=inout}
L 4 200 -30 180 -30 {}
B 5 197.5 -32.5 202.5 -27.5 {name=src_m[5] dir=inout}
L 4 200 -10 180 -10 {}
B 5 197.5 -12.5 202.5 -7.5 {name=src_m[4] dir=inout}
L 4 200 10 180 10 {}
B 5 197.5 7.5 202.5 12.5 {name=src_m[3] dir=inout}
L 4 200 30 180 30 {}
B 5 197.5 27.5 202.5 32.5 {name=src_m[2] dir=inout}
L 4 200 50 180 50 {}
B 5 197.5 47.5 202.5 52.5 {name=src_m[1] dir=inout}
L 4 200 70 180 70 {}
B 5 197.5 67.5 202.5 72.5 {name=src_m[0] dir=inout}
L 4 200 90 180 90 {}
B 5 197.5 87.5 202.5 92.5 {name=src_l[5] dir=inout}
L 4 200 110 180 110 {}
B 5 197.5 107.5 202.5 112.5 {name=src_l[4] dir=inout}
L 4 200 130 180 130 {}
B 5 197.5 127.5 202.5 132.5 {name=src_l[3] dir=inout}
L 4 200 150 180 150 {}
B 5 197.5 147.5 202.5 152.5 {name=src_l[2] dir=inout}
L 4 200 170 180 170 {}
B 5 197.5 167.5 202.5 172.5 {name=src_l[1] dir=inout}
L 4 200 190 180 190 {}
B 5 197.5 187.5 202.5 192.5 {name=src_l[0] dir=inout}
L 4 200 210 180 210 {}
B 5 197.5 207.5 202.5 212.5 {name=src_x dir=inout}
T {vdd} 0 -226 0 0 0.2 0.2 {layer=7 hcenter=true}
T {vbp} -175 -216 0 0 0.2 0.2 {layer=7}
T {src_m[14]} 175 -216 0 1 0.2 0.2 {layer=7}
T {src_m[13]} 175 -196 0 1 0.2 0.2 {layer=7}
T {src_m[12]} 175 -176 0 1 0.2 0.2 {layer=7}
T {src_m[11]} 175 -156 0 1 0.2 0.2 {layer=7}
T {src_m[10]} 175 -136 0 1 0.2 0.2 {layer=7}
T {src_m[9]} 175 -116 0 1 0.2 0.2 {layer=7}
T {src_m[8]} 175 -96 0 1 0.2 0.2 {layer=7}
T {src_m[7]} 175 -76 0 1 0.2 0.2 {layer=7}
T {src_m[6]} 175 -56 0 1 0.2 0.2 {layer=7}
T {src_m[5]} 175 -36 0 1 0.2 0.2 {layer=7}
T {src_m[4]} 175 -16 0 1 0.2 0.2 {layer=7}
T {src_m[3]} 175 4 0 1 0.2 0.2 {layer=7}
T {src_m[2]} 175 24 0 1 0.2 0.2 {layer=7}
T {src_m[1]} 175 44 0 1 0.2 0.2 {layer=7}
T {src_m[0]} 175 64 0 1 0.2 0.2 {layer=7}
T {src_l[5]} 175 84 0 1 0.2 0.2 {layer=7}
T {src_l[4]} 175 104 0 1 0.2 0.2 {layer=7}
T {src_l[3]} 175 124 0 1 0.2 0.2 {layer=7}
T {src_l[2]} 175 144 0 1 0.2 0.2 {layer=7}
T {src_l[1]} 175 164 0 1 0.2 0.2 {layer=7}
T {src_l[0]} 175 184 0 1 0.2 0.2 {layer=7}
T {src_x} 175 204 0 1 0.2 0.2 {layer=7}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true}
T {@name} -180 -275 0 0 0.2 0.2 {}
