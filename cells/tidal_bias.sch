v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tidal_bias: wide-swing cascode bias from iref} -200 -260 0 0 0.5 0.5 {}
C {devices/iopin.sym} -100 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -100 40 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -100 80 0 0 {name=p3 lab=iref}
C {devices/opin.sym} -100 120 0 0 {name=p4 lab=vbp}
C {devices/opin.sym} -100 160 0 0 {name=p5 lab=vbc}
C {devices/opin.sym} -100 200 0 0 {name=p6 lab=vbnc}
C {devices/opin.sym} -100 240 0 0 {name=p7 lab=vcmp}
T {reference diode and NMOS mirror, 1 uA a branch,
L=20 for a ratio sigma near 0.7 %} 160 0 0 0 0.3 0.3 {layer=11}
C {sky130_fd_pr/nfet_01v8.sym} 260 120 0 0 {name=N0 model=nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 mult=2 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 280 90 380 90 {lab=iref}
C {devices/lab_pin.sym} 380 90 0 1 {name=l1 sig_type=std_logic lab=iref}
N 240 120 200 120 {lab=iref}
C {devices/lab_pin.sym} 200 120 0 0 {name=l2 sig_type=std_logic lab=iref}
N 280 150 380 150 {lab=vss}
C {devices/lab_pin.sym} 380 150 0 1 {name=l3 sig_type=std_logic lab=vss}
N 280 120 380 120 {lab=vss}
C {devices/lab_pin.sym} 380 120 0 1 {name=l4 sig_type=std_logic lab=vss}
T {vbp branch at 4 uA, so the 80 pF of unit gates
settles within about 20 us of power-up} 640 0 0 0 0.3 0.3 {layer=11}
C {sky130_fd_pr/nfet_01v8.sym} 740 120 0 0 {name=N1 model=nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 mult=8 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 760 90 860 90 {lab=vbp}
C {devices/lab_pin.sym} 860 90 0 1 {name=l5 sig_type=std_logic lab=vbp}
N 720 120 680 120 {lab=iref}
C {devices/lab_pin.sym} 680 120 0 0 {name=l6 sig_type=std_logic lab=iref}
N 760 150 860 150 {lab=vss}
C {devices/lab_pin.sym} 860 150 0 1 {name=l7 sig_type=std_logic lab=vss}
N 760 120 860 120 {lab=vss}
C {devices/lab_pin.sym} 860 120 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 740 230 0 0 {name=N2 model=nfet_01v8 W=2 L=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 mult=2 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 760 200 860 200 {lab=vbc}
C {devices/lab_pin.sym} 860 200 0 1 {name=l9 sig_type=std_logic lab=vbc}
N 720 230 680 230 {lab=iref}
C {devices/lab_pin.sym} 680 230 0 0 {name=l10 sig_type=std_logic lab=iref}
N 760 260 860 260 {lab=vss}
C {devices/lab_pin.sym} 860 260 0 1 {name=l11 sig_type=std_logic lab=vss}
N 760 230 860 230 {lab=vss}
C {devices/lab_pin.sym} 860 230 0 1 {name=l12 sig_type=std_logic lab=vss}
T {vbp diode, 400 array units behind a cascode at the
MSB cell's density} 1120 0 0 0 0.3 0.3 {layer=11}
C {sky130_fd_pr/pfet_01v8.sym} 1220 120 0 0 {name=PD model=pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=400 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 1240 150 1340 150 {lab=y}
C {devices/lab_pin.sym} 1340 150 0 1 {name=l13 sig_type=std_logic lab=y}
N 1200 120 1160 120 {lab=vbp}
C {devices/lab_pin.sym} 1160 120 0 0 {name=l14 sig_type=std_logic lab=vbp}
N 1240 90 1340 90 {lab=vdd}
C {devices/lab_pin.sym} 1340 90 0 1 {name=l15 sig_type=std_logic lab=vdd}
N 1240 120 1340 120 {lab=vdd}
C {devices/lab_pin.sym} 1340 120 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1220 230 0 0 {name=PC model=pfet_01v8 W=6.25 L=0.5 ad=1.81 as=1.81 pd=13.08 ps=13.08 nf=1 mult=4 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 1240 260 1340 260 {lab=vbp}
C {devices/lab_pin.sym} 1340 260 0 1 {name=l17 sig_type=std_logic lab=vbp}
N 1200 230 1160 230 {lab=vbc}
C {devices/lab_pin.sym} 1160 230 0 0 {name=l18 sig_type=std_logic lab=vbc}
N 1240 200 1340 200 {lab=y}
C {devices/lab_pin.sym} 1340 200 0 1 {name=l19 sig_type=std_logic lab=y}
N 1240 230 1340 230 {lab=vdd}
C {devices/lab_pin.sym} 1340 230 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {vbc, about 0.3 V of unit Vsd under a W=4 L=0.5
cascode at 640 nA} 1600 0 0 0 0.3 0.3 {layer=11}
C {sky130_fd_pr/pfet_01v8.sym} 1700 120 0 0 {name=PB model=pfet_01v8 W=0.5 L=2 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 1720 150 1820 150 {lab=vbc}
C {devices/lab_pin.sym} 1820 150 0 1 {name=l21 sig_type=std_logic lab=vbc}
N 1680 120 1640 120 {lab=vbc}
C {devices/lab_pin.sym} 1640 120 0 0 {name=l22 sig_type=std_logic lab=vbc}
N 1720 90 1820 90 {lab=vdd}
C {devices/lab_pin.sym} 1820 90 0 1 {name=l23 sig_type=std_logic lab=vdd}
N 1720 120 1820 120 {lab=vdd}
C {devices/lab_pin.sym} 1820 120 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {vbnc, stacked L=40 diode puts the memory drain 0.1 V
above its Vdsat} 2080 0 0 0 0.3 0.3 {layer=11}
C {sky130_fd_pr/pfet_01v8.sym} 2180 120 0 0 {name=PN model=pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=50 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 2200 150 2300 150 {lab=vbnc}
C {devices/lab_pin.sym} 2300 150 0 1 {name=l25 sig_type=std_logic lab=vbnc}
N 2160 120 2120 120 {lab=vbp}
C {devices/lab_pin.sym} 2120 120 0 0 {name=l26 sig_type=std_logic lab=vbp}
N 2200 90 2300 90 {lab=vdd}
C {devices/lab_pin.sym} 2300 90 0 1 {name=l27 sig_type=std_logic lab=vdd}
N 2200 120 2300 120 {lab=vdd}
C {devices/lab_pin.sym} 2300 120 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2180 230 0 0 {name=NN1 model=nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 2200 200 2300 200 {lab=vbnc}
C {devices/lab_pin.sym} 2300 200 0 1 {name=l29 sig_type=std_logic lab=vbnc}
N 2160 230 2120 230 {lab=vbnc}
C {devices/lab_pin.sym} 2120 230 0 0 {name=l30 sig_type=std_logic lab=vbnc}
N 2200 260 2300 260 {lab=nn}
C {devices/lab_pin.sym} 2300 260 0 1 {name=l31 sig_type=std_logic lab=nn}
N 2200 230 2300 230 {lab=vss}
C {devices/lab_pin.sym} 2300 230 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2180 340 0 0 {name=NN2 model=nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 2200 310 2300 310 {lab=nn}
C {devices/lab_pin.sym} 2300 310 0 1 {name=l33 sig_type=std_logic lab=nn}
N 2160 340 2120 340 {lab=vbnc}
C {devices/lab_pin.sym} 2120 340 0 0 {name=l34 sig_type=std_logic lab=vbnc}
N 2200 370 2300 370 {lab=vss}
C {devices/lab_pin.sym} 2300 370 0 1 {name=l35 sig_type=std_logic lab=vss}
N 2200 340 2300 340 {lab=vss}
C {devices/lab_pin.sym} 2300 340 0 1 {name=l36 sig_type=std_logic lab=vss}
T {vcmp, replica of the memory while it samples 64 units} 160 610 0 0 0.3 0.3 {layer=11}
C {sky130_fd_pr/pfet_01v8.sym} 260 730 0 0 {name=PR model=pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=64 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 280 760 380 760 {lab=yr}
C {devices/lab_pin.sym} 380 760 0 1 {name=l37 sig_type=std_logic lab=yr}
N 240 730 200 730 {lab=vbp}
C {devices/lab_pin.sym} 200 730 0 0 {name=l38 sig_type=std_logic lab=vbp}
N 280 700 380 700 {lab=vdd}
C {devices/lab_pin.sym} 380 700 0 1 {name=l39 sig_type=std_logic lab=vdd}
N 280 730 380 730 {lab=vdd}
C {devices/lab_pin.sym} 380 730 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 260 840 0 0 {name=PRC model=pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 280 870 380 870 {lab=vcmp}
C {devices/lab_pin.sym} 380 870 0 1 {name=l41 sig_type=std_logic lab=vcmp}
N 240 840 200 840 {lab=vbc}
C {devices/lab_pin.sym} 200 840 0 0 {name=l42 sig_type=std_logic lab=vbc}
N 280 810 380 810 {lab=yr}
C {devices/lab_pin.sym} 380 810 0 1 {name=l43 sig_type=std_logic lab=yr}
N 280 840 380 840 {lab=vdd}
C {devices/lab_pin.sym} 380 840 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 260 950 0 0 {name=NRC model=nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 280 920 380 920 {lab=vcmp}
C {devices/lab_pin.sym} 380 920 0 1 {name=l45 sig_type=std_logic lab=vcmp}
N 240 950 200 950 {lab=vbnc}
C {devices/lab_pin.sym} 200 950 0 0 {name=l46 sig_type=std_logic lab=vbnc}
N 280 980 380 980 {lab=xr}
C {devices/lab_pin.sym} 380 980 0 1 {name=l47 sig_type=std_logic lab=xr}
N 280 950 380 950 {lab=vss}
C {devices/lab_pin.sym} 380 950 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 260 1060 0 0 {name=NR model=nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 280 1030 380 1030 {lab=xr}
C {devices/lab_pin.sym} 380 1030 0 1 {name=l49 sig_type=std_logic lab=xr}
N 240 1060 200 1060 {lab=vcmp}
C {devices/lab_pin.sym} 200 1060 0 0 {name=l50 sig_type=std_logic lab=vcmp}
N 280 1090 380 1090 {lab=vss}
C {devices/lab_pin.sym} 380 1090 0 1 {name=l51 sig_type=std_logic lab=vss}
N 280 1060 380 1060 {lab=vss}
C {devices/lab_pin.sym} 380 1060 0 1 {name=l52 sig_type=std_logic lab=vss}
T {start-up boost, pulls vbp down until twelve units carry
twice the 62 nA sink} 640 610 0 0 0.3 0.3 {layer=11}
C {sky130_fd_pr/pfet_01v8.sym} 740 730 0 0 {name=SD model=pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=12 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 760 760 860 760 {lab=k}
C {devices/lab_pin.sym} 860 760 0 1 {name=l53 sig_type=std_logic lab=k}
N 720 730 680 730 {lab=vbp}
C {devices/lab_pin.sym} 680 730 0 0 {name=l54 sig_type=std_logic lab=vbp}
N 760 700 860 700 {lab=vdd}
C {devices/lab_pin.sym} 860 700 0 1 {name=l55 sig_type=std_logic lab=vdd}
N 760 730 860 730 {lab=vdd}
C {devices/lab_pin.sym} 860 730 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 740 840 0 0 {name=SS1 model=nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 760 810 860 810 {lab=k}
C {devices/lab_pin.sym} 860 810 0 1 {name=l57 sig_type=std_logic lab=k}
N 720 840 680 840 {lab=iref}
C {devices/lab_pin.sym} 680 840 0 0 {name=l58 sig_type=std_logic lab=iref}
N 760 870 860 870 {lab=ks}
C {devices/lab_pin.sym} 860 870 0 1 {name=l59 sig_type=std_logic lab=ks}
N 760 840 860 840 {lab=vss}
C {devices/lab_pin.sym} 860 840 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 740 950 0 0 {name=SS2 model=nfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 760 920 860 920 {lab=ks}
C {devices/lab_pin.sym} 860 920 0 1 {name=l61 sig_type=std_logic lab=ks}
N 720 950 680 950 {lab=iref}
C {devices/lab_pin.sym} 680 950 0 0 {name=l62 sig_type=std_logic lab=iref}
N 760 980 860 980 {lab=vss}
C {devices/lab_pin.sym} 860 980 0 1 {name=l63 sig_type=std_logic lab=vss}
N 760 950 860 950 {lab=vss}
C {devices/lab_pin.sym} 860 950 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 740 1060 0 0 {name=SIP model=pfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 760 1090 860 1090 {lab=kb}
C {devices/lab_pin.sym} 860 1090 0 1 {name=l65 sig_type=std_logic lab=kb}
N 720 1060 680 1060 {lab=k}
C {devices/lab_pin.sym} 680 1060 0 0 {name=l66 sig_type=std_logic lab=k}
N 760 1030 860 1030 {lab=vdd}
C {devices/lab_pin.sym} 860 1030 0 1 {name=l67 sig_type=std_logic lab=vdd}
N 760 1060 860 1060 {lab=vdd}
C {devices/lab_pin.sym} 860 1060 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 740 1170 0 0 {name=SIN model=nfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 760 1140 860 1140 {lab=kb}
C {devices/lab_pin.sym} 860 1140 0 1 {name=l69 sig_type=std_logic lab=kb}
N 720 1170 680 1170 {lab=k}
C {devices/lab_pin.sym} 680 1170 0 0 {name=l70 sig_type=std_logic lab=k}
N 760 1200 860 1200 {lab=vss}
C {devices/lab_pin.sym} 860 1200 0 1 {name=l71 sig_type=std_logic lab=vss}
N 760 1170 860 1170 {lab=vss}
C {devices/lab_pin.sym} 860 1170 0 1 {name=l72 sig_type=std_logic lab=vss}
T {boost kept weak, so vbp undershoots little in the
detector's delay} 1120 610 0 0 0.3 0.3 {layer=11}
C {sky130_fd_pr/nfet_01v8.sym} 1220 730 0 0 {name=SB model=nfet_01v8 W=0.42 L=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 1240 700 1340 700 {lab=vbp}
C {devices/lab_pin.sym} 1340 700 0 1 {name=l73 sig_type=std_logic lab=vbp}
N 1200 730 1160 730 {lab=kb}
C {devices/lab_pin.sym} 1160 730 0 0 {name=l74 sig_type=std_logic lab=kb}
N 1240 760 1340 760 {lab=vss}
C {devices/lab_pin.sym} 1340 760 0 1 {name=l75 sig_type=std_logic lab=vss}
N 1240 730 1340 730 {lab=vss}
C {devices/lab_pin.sym} 1340 730 0 1 {name=l76 sig_type=std_logic lab=vss}
T {decoupling} 1600 610 0 0 0.3 0.3 {layer=11}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 730 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
N 1700 700 1820 700 {lab=vbp}
C {devices/lab_pin.sym} 1820 700 0 1 {name=l77 sig_type=std_logic lab=vbp}
N 1700 760 1820 760 {lab=vdd}
C {devices/lab_pin.sym} 1820 760 0 1 {name=l78 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 840 0 0 {name=C2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
N 1700 810 1820 810 {lab=vbc}
C {devices/lab_pin.sym} 1820 810 0 1 {name=l79 sig_type=std_logic lab=vbc}
N 1700 870 1820 870 {lab=vdd}
C {devices/lab_pin.sym} 1820 870 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 950 0 0 {name=C3 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
N 1700 920 1820 920 {lab=vbnc}
C {devices/lab_pin.sym} 1820 920 0 1 {name=l81 sig_type=std_logic lab=vbnc}
N 1700 980 1820 980 {lab=vss}
C {devices/lab_pin.sym} 1820 980 0 1 {name=l82 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 1060 0 0 {name=C4 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
N 1700 1030 1820 1030 {lab=vcmp}
C {devices/lab_pin.sym} 1820 1030 0 1 {name=l83 sig_type=std_logic lab=vcmp}
N 1700 1090 1820 1090 {lab=vss}
C {devices/lab_pin.sym} 1820 1090 0 1 {name=l84 sig_type=std_logic lab=vss}
