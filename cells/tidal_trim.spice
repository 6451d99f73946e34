* tidal_trim: 5-bit trim DAC, 2.5 nA steps
.subckt tidal_trim vdd vbp src dump t[4] t[3] t[2] t[1] t[0] tb[4] tb[3] tb[2] tb[1] tb[0]
* bit 0, quarter unit: four units in series
XMS0A d0  vbp n0a vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1 m=1
XMS0B n0a vbp n0b vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1 m=1
XMS0C n0b vbp n0c vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1 m=1
XMS0D n0c vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1 m=1
* bit 1, half unit: two units in series
XMS1A d1  vbp n1a vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1 m=1
XMS1B n1a vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1 m=1
* bits 2 to 4, one, two and four units
XMS2 d2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1 m=1
XMS3 d3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=2 m=2
XMS4 d4 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=4 m=4
* steering, t high to the cell
XMT0 src  tb[0] d0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 mult=1 m=1
XMD0 dump t[0]  d0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 mult=1 m=1
XMT1 src  tb[1] d1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 mult=1 m=1
XMD1 dump t[1]  d1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 mult=1 m=1
XMT2 src  tb[2] d2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 mult=1 m=1
XMD2 dump t[2]  d2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 mult=1 m=1
XMT3 src  tb[3] d3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 mult=1 m=1
XMD3 dump t[3]  d3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 mult=1 m=1
XMT4 src  tb[4] d4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 mult=1 m=1
XMD4 dump t[4]  d4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 mult=1 m=1
.ends
