* tidal_array: PMOS unit current sources
.subckt tidal_array vdd vbp src_m[14] src_m[13] src_m[12] src_m[11] src_m[10] src_m[9] src_m[8] src_m[7] src_m[6] src_m[5] src_m[4] src_m[3] src_m[2] src_m[1] src_m[0] src_l[5] src_l[4] src_l[3] src_l[2] src_l[1] src_l[0] src_x
* unit W=0.5 L=20: 10 nA at |Vgs| near 1.0 V, sigma(I)/I 2.4 %
XMM0  src_m[0]  vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=60 m=60
XMM1  src_m[1]  vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=60 m=60
XMM2  src_m[2]  vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=60 m=60
XMM3  src_m[3]  vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=60 m=60
XMM4  src_m[4]  vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=60 m=60
XMM5  src_m[5]  vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=60 m=60
XMM6  src_m[6]  vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=60 m=60
XMM7  src_m[7]  vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=60 m=60
XMM8  src_m[8]  vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=60 m=60
XMM9  src_m[9]  vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=60 m=60
XMM10 src_m[10] vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=60 m=60
XMM11 src_m[11] vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=60 m=60
XMM12 src_m[12] vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=60 m=60
XMM13 src_m[13] vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=60 m=60
XMM14 src_m[14] vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=60 m=60
* binary LSB bits
XML0  src_l[0]  vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1 m=1
XML1  src_l[1]  vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=2 m=2
XML2  src_l[2]  vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=4 m=4
XML3  src_l[3]  vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=8 m=8
XML4  src_l[4]  vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=16 m=16
XML5  src_l[5]  vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=32 m=32
* extra source, one unit at four times the area
XMX0 src_x vbp xa  vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1 m=1
XMX1 xa    vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1 m=1
XMX2 src_x vbp xb  vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1 m=1
XMX3 xb    vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1 m=1
* half trim step, eight units in series for 1.25 nA
XMH0 src_x vbp h1    vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1 m=1
XMH1 h1    vbp h2    vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1 m=1
XMH2 h2    vbp h3    vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1 m=1
XMH3 h3    vbp h4    vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1 m=1
XMH4 h4    vbp h5    vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1 m=1
XMH5 h5    vbp h6    vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1 m=1
XMH6 h6    vbp h7    vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1 m=1
XMH7 h7    vbp vdd   vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1 m=1
.ends
