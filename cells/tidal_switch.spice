* tidal_switch: cascode and three-way current steering
.subckt tidal_switch vdd vss vbc src out dump cal on sel
* cascode, sized for the 640 nA MSB cell
XMC nd vbc src vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 mult=1 m=1
* steering switches, L=0.3 for low leakage into out and cal
XMO out  gout  nd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 mult=1 m=1
XMK cal  gcal  nd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 mult=1 m=1
XMD dump gdump nd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 mult=1 m=1
* gate drivers: weak pull-up, so every switch makes before it breaks
XNO gout on  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 mult=1 m=1
XPO gout on  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 mult=1 m=1
XNK gcal sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 mult=1 m=1
XPK gcal sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 mult=1 m=1
* dump gate, high when on or sel
XNA nor on  vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 mult=1 m=1
XNB nor sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 mult=1 m=1
XPA np  on  vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 mult=1 m=1
XPB nor sel np  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 mult=1 m=1
XND gdump nor vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 mult=1 m=1
XPD gdump nor vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 mult=1 m=1
.ends
