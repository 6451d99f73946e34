* tidal_bias: wide-swing cascode bias from iref
.subckt tidal_bias vdd vss iref vbp vbc vbnc vcmp
* reference diode and NMOS mirror, 1 uA a branch
XN0 iref iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 mult=2 m=2
XN1 vbp  iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 mult=2 m=2
XN2 vbc  iref vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 mult=2 m=2
* vbp, 100 array units behind a cascode at the cell's density
XPD y   vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=100 m=100
XPC vbp vbc y   vdd sky130_fd_pr__pfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 mult=1 m=1
* vbc, one Vdsat below the unit's gate drive
XPB vbc vbc vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58 nf=1 mult=1 m=1
* vbnc, memory cascode gate
XPN vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=50 m=50
XNN vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1 m=1
* vcmp, replica of the memory while it samples 64 units
XPR  yr   vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=64 m=64
XPRC vcmp vbc yr  vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 mult=1 m=1
XNRC vcmp vbnc xr vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 mult=1 m=1
XNR  xr   vcmp vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 mult=1 m=1
* decoupling
XC1 vbp  vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20 mf=1 m=1
XC2 vbc  vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20 mf=1 m=1
XC3 vbnc vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 mf=1 m=1
XC4 vcmp vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 mf=1 m=1
.ends
