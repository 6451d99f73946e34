v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @wc=4 @lc=0.5 @symname wc=@wc lc=@lc"
template="name=x1 wc=4 lc=0.5"
}
V {}
S {}
E {}
P 4 5 -160 -50 160 -50 160 50 -160 50 -160 -50 {}
L 4 0 -70 0 -50 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=vdd dir=inout}
L 4 0 70 0 50 {}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
L 4 -180 -30 -160 -30 {}
B 5 -182.5 -32.5 -177.5 -27.5 {name=vbc dir=in}
L 4 180 -30 160 -30 {}
B 5 177.5 -32.5 182.5 -27.5 {name=src dir=inout}
L 4 180 -10 160 -10 {}
B 5 177.5 -12.5 182.5 -7.5 {name=out dir=inout}
L 4 180 10 160 10 {}
B 5 177.5 7.5 182.5 12.5 {name=dump dir=inout}
L 4 180 30 160 30 {}
B 5 177.5 27.5 182.5 32.5 {name=cal dir=inout}
L 4 -180 -10 -160 -10 {}
B 5 -182.5 -12.5 -177.5 -7.5 {name=on dir=in}
L 4 -180 10 -160 10 {}
B 5 -182.5 7.5 -177.5 12.5 {name=sel dir=in}
T {vdd} 0 -46 0 0 0.2 0.2 {layer=7 hcenter=true}
T {vss} 0 34 0 0 0.2 0.2 {layer=7 hcenter=true}
T {vbc} -155 -36 0 0 0.2 0.2 {layer=7}
T {on} -155 -16 0 0 0.2 0.2 {layer=7}
T {sel} -155 4 0 0 0.2 0.2 {layer=7}
T {src} 155 -36 0 1 0.2 0.2 {layer=7}
T {out} 155 -16 0 1 0.2 0.2 {layer=7}
T {dump} 155 4 0 1 0.2 0.2 {layer=7}
T {cal} 155 24 0 1 0.2 0.2 {layer=7}
T {@symname} 0 -10 0 0 0.3 0.3 {hcenter=true}
T {@name} -160 -95 0 0 0.2 0.2 {}
T {The @wc=4 and @lc=0.5 tokens print nothing on an instance line. They
put the defaults on the .subckt line, where a cell netlisted on its own
(top_is_subckt) would otherwise carry no parameters.} -160 80 0 0 0.15 0.15 {layer=8}
