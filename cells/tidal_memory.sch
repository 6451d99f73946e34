v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tidal_memory: cascoded NMOS current memory and presets} -200 -260 0 0 0.5 0.5 {}
C {devices/iopin.sym} -100 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -100 40 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -100 80 0 0 {name=p3 lab=cal}
C {devices/iopin.sym} -100 120 0 0 {name=p4 lab=ref}
C {devices/ipin.sym} -100 160 0 0 {name=p5 lab=vbnc}
C {devices/iopin.sym} -100 200 0 0 {name=p6 lab=vcmp}
C {devices/ipin.sym} -100 240 0 0 {name=p7 lab=sample}
C {devices/ipin.sym} -100 280 0 0 {name=p8 lab=preset}
T {memory device, gm/I near 5.5 /V at 640 nA} 160 0 0 0 0.3 0.3 {layer=11}
C {sky130_fd_pr/nfet_01v8.sym} 260 120 0 0 {name=MM model=nfet_01v8 W=1 L=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 280 90 380 90 {lab=x}
C {devices/lab_pin.sym} 380 90 0 1 {name=l1 sig_type=std_logic lab=x}
N 280 150 380 150 {lab=vss}
C {devices/lab_pin.sym} 380 150 0 1 {name=l2 sig_type=std_logic lab=vss}
N 280 120 380 120 {lab=vss}
C {devices/lab_pin.sym} 380 120 0 1 {name=l3 sig_type=std_logic lab=vss}
N 240 120 200 120 {lab=gate}
C {devices/lab_pin.sym} 200 120 0 0 {name=l4 sig_type=std_logic lab=gate}
C {sky130_fd_pr/nfet_01v8.sym} 260 230 0 0 {name=MC model=nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 280 200 380 200 {lab=cal}
C {devices/lab_pin.sym} 380 200 0 1 {name=l5 sig_type=std_logic lab=cal}
N 280 260 380 260 {lab=x}
C {devices/lab_pin.sym} 380 260 0 1 {name=l6 sig_type=std_logic lab=x}
N 280 230 380 230 {lab=vss}
C {devices/lab_pin.sym} 380 230 0 1 {name=l7 sig_type=std_logic lab=vss}
N 240 230 200 230 {lab=vbnc}
C {devices/lab_pin.sym} 200 230 0 0 {name=l8 sig_type=std_logic lab=vbnc}
T {hold capacitor, about 4 pF, sized for
the sampled noise} 640 0 0 0 0.3 0.3 {layer=11}
C {sky130_fd_pr/cap_mim_m3_1.sym} 740 120 0 0 {name=CH model=cap_mim_m3_1 W=44 L=44 MF=1 spiceprefix=X}
N 740 90 860 90 {lab=gate}
C {devices/lab_pin.sym} 860 90 0 1 {name=l9 sig_type=std_logic lab=gate}
N 740 150 860 150 {lab=vss}
C {devices/lab_pin.sym} 860 150 0 1 {name=l10 sig_type=std_logic lab=vss}
T {sample switch, one low-threshold PMOS. The node sits near 0.9 V,
where a 1.8 V NMOS never turns on at ss_cold. W 2 um keeps it
at 7 to 10 kOhm over corners. The dummy is half its size,
shorted, on the hold side} 1120 -40 0 0 0.3 0.3 {layer=11}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1220 120 0 0 {name=SP model=pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 1240 90 1340 90 {lab=gate}
C {devices/lab_pin.sym} 1340 90 0 1 {name=l11 sig_type=std_logic lab=gate}
N 1240 150 1340 150 {lab=cal}
C {devices/lab_pin.sym} 1340 150 0 1 {name=l12 sig_type=std_logic lab=cal}
N 1240 120 1340 120 {lab=vdd}
C {devices/lab_pin.sym} 1340 120 0 1 {name=l13 sig_type=std_logic lab=vdd}
N 1200 120 1160 120 {lab=sb}
C {devices/lab_pin.sym} 1160 120 0 0 {name=l14 sig_type=std_logic lab=sb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1220 230 0 0 {name=DP model=pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 1240 200 1340 200 {lab=gate}
C {devices/lab_pin.sym} 1340 200 0 1 {name=l15 sig_type=std_logic lab=gate}
N 1240 260 1340 260 {lab=gate}
C {devices/lab_pin.sym} 1340 260 0 1 {name=l16 sig_type=std_logic lab=gate}
N 1240 230 1340 230 {lab=vdd}
C {devices/lab_pin.sym} 1340 230 0 1 {name=l17 sig_type=std_logic lab=vdd}
N 1200 230 1160 230 {lab=sd}
C {devices/lab_pin.sym} 1160 230 0 0 {name=l18 sig_type=std_logic lab=sd}
T {presets, matched on the compare node and its replica.
Low-threshold PMOS for the same reason as the sample switch,
12 to 22 kOhm over corners. Shorted dummies of half the switch
charge} 1600 -40 0 0 0.3 0.3 {layer=11}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 120 0 0 {name=PC model=pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 1720 90 1820 90 {lab=vcmp}
C {devices/lab_pin.sym} 1820 90 0 1 {name=l19 sig_type=std_logic lab=vcmp}
N 1720 150 1820 150 {lab=cal}
C {devices/lab_pin.sym} 1820 150 0 1 {name=l20 sig_type=std_logic lab=cal}
N 1720 120 1820 120 {lab=vdd}
C {devices/lab_pin.sym} 1820 120 0 1 {name=l21 sig_type=std_logic lab=vdd}
N 1680 120 1640 120 {lab=pb}
C {devices/lab_pin.sym} 1640 120 0 0 {name=l22 sig_type=std_logic lab=pb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 230 0 0 {name=PR model=pfet_01v8_lvt W=1 L=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 1720 200 1820 200 {lab=vcmp}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l23 sig_type=std_logic lab=vcmp}
N 1720 260 1820 260 {lab=ref}
C {devices/lab_pin.sym} 1820 260 0 1 {name=l24 sig_type=std_logic lab=ref}
N 1720 230 1820 230 {lab=vdd}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l25 sig_type=std_logic lab=vdd}
N 1680 230 1640 230 {lab=pb}
C {devices/lab_pin.sym} 1640 230 0 0 {name=l26 sig_type=std_logic lab=pb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 340 0 0 {name=DC model=pfet_01v8_lvt W=0.5 L=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 1720 310 1820 310 {lab=cal}
C {devices/lab_pin.sym} 1820 310 0 1 {name=l27 sig_type=std_logic lab=cal}
N 1720 370 1820 370 {lab=cal}
C {devices/lab_pin.sym} 1820 370 0 1 {name=l28 sig_type=std_logic lab=cal}
N 1720 340 1820 340 {lab=vdd}
C {devices/lab_pin.sym} 1820 340 0 1 {name=l29 sig_type=std_logic lab=vdd}
N 1680 340 1640 340 {lab=pd}
C {devices/lab_pin.sym} 1640 340 0 0 {name=l30 sig_type=std_logic lab=pd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 450 0 0 {name=DR model=pfet_01v8_lvt W=0.5 L=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 1720 420 1820 420 {lab=ref}
C {devices/lab_pin.sym} 1820 420 0 1 {name=l31 sig_type=std_logic lab=ref}
N 1720 480 1820 480 {lab=ref}
C {devices/lab_pin.sym} 1820 480 0 1 {name=l32 sig_type=std_logic lab=ref}
N 1720 450 1820 450 {lab=vdd}
C {devices/lab_pin.sym} 1820 450 0 1 {name=l33 sig_type=std_logic lab=vdd}
N 1680 450 1640 450 {lab=pd}
C {devices/lab_pin.sym} 1640 450 0 0 {name=l34 sig_type=std_logic lab=pd}
T {replica of the compare node's own loads, as off devices
whose far side sits at vcmp so that they draw no current} 2080 -20 0 0 0.3 0.3 {layer=11}
T {cal switch drains of the 21 idle switch cells} 2080 60 0 0 0.3 0.3 {layer=11}
C {sky130_fd_pr/pfet_01v8.sym} 2180 120 0 0 {name=RK model=pfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 mult=21 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 2200 90 2300 90 {lab=vcmp}
C {devices/lab_pin.sym} 2300 90 0 1 {name=l35 sig_type=std_logic lab=vcmp}
N 2200 150 2300 150 {lab=ref}
C {devices/lab_pin.sym} 2300 150 0 1 {name=l36 sig_type=std_logic lab=ref}
N 2200 120 2300 120 {lab=vdd}
C {devices/lab_pin.sym} 2300 120 0 1 {name=l37 sig_type=std_logic lab=vdd}
N 2160 120 2120 120 {lab=vdd}
C {devices/lab_pin.sym} 2120 120 0 0 {name=l38 sig_type=std_logic lab=vdd}
T {cal switch of the selected cell, on. Its far side is left
open because the real switch, carrying the cell current,
shields the cascode drain behind it} 2080 180 0 0 0.3 0.3 {layer=11}
C {sky130_fd_pr/pfet_01v8.sym} 2180 300 0 0 {name=RON model=pfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 2200 270 2300 270 {lab=rn}
C {devices/lab_pin.sym} 2300 270 0 1 {name=l39 sig_type=std_logic lab=rn}
N 2200 330 2300 330 {lab=ref}
C {devices/lab_pin.sym} 2300 330 0 1 {name=l40 sig_type=std_logic lab=ref}
N 2200 300 2300 300 {lab=vdd}
C {devices/lab_pin.sym} 2300 300 0 1 {name=l41 sig_type=std_logic lab=vdd}
N 2160 300 2120 300 {lab=vss}
C {devices/lab_pin.sym} 2120 300 0 0 {name=l42 sig_type=std_logic lab=vss}
T {memory cascode drain and sample switch drain} 2080 580 0 0 0.3 0.3 {layer=11}
C {sky130_fd_pr/nfet_01v8.sym} 2180 660 0 0 {name=RMC model=nfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 2200 630 2300 630 {lab=ref}
C {devices/lab_pin.sym} 2300 630 0 1 {name=l43 sig_type=std_logic lab=ref}
N 2200 690 2300 690 {lab=vcmp}
C {devices/lab_pin.sym} 2300 690 0 1 {name=l44 sig_type=std_logic lab=vcmp}
N 2200 660 2300 660 {lab=vss}
C {devices/lab_pin.sym} 2300 660 0 1 {name=l45 sig_type=std_logic lab=vss}
N 2160 660 2120 660 {lab=vss}
C {devices/lab_pin.sym} 2120 660 0 0 {name=l46 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2180 770 0 0 {name=RSP model=pfet_01v8_lvt W=2 L=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 2200 740 2300 740 {lab=vcmp}
C {devices/lab_pin.sym} 2300 740 0 1 {name=l47 sig_type=std_logic lab=vcmp}
N 2200 800 2300 800 {lab=ref}
C {devices/lab_pin.sym} 2300 800 0 1 {name=l48 sig_type=std_logic lab=ref}
N 2200 770 2300 770 {lab=vdd}
C {devices/lab_pin.sym} 2300 770 0 1 {name=l49 sig_type=std_logic lab=vdd}
N 2160 770 2120 770 {lab=vdd}
C {devices/lab_pin.sym} 2120 770 0 0 {name=l50 sig_type=std_logic lab=vdd}
T {control drivers, two inverters each} 160 720 0 0 0.3 0.3 {layer=11}
C {sky130_fd_pr/nfet_01v8.sym} 260 840 0 0 {name=I1N model=nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 280 810 380 810 {lab=sb}
C {devices/lab_pin.sym} 380 810 0 1 {name=l51 sig_type=std_logic lab=sb}
N 280 870 380 870 {lab=vss}
C {devices/lab_pin.sym} 380 870 0 1 {name=l52 sig_type=std_logic lab=vss}
N 280 840 380 840 {lab=vss}
C {devices/lab_pin.sym} 380 840 0 1 {name=l53 sig_type=std_logic lab=vss}
N 240 840 200 840 {lab=sample}
C {devices/lab_pin.sym} 200 840 0 0 {name=l54 sig_type=std_logic lab=sample}
C {sky130_fd_pr/pfet_01v8.sym} 260 950 0 0 {name=I1P model=pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 280 920 380 920 {lab=vdd}
C {devices/lab_pin.sym} 380 920 0 1 {name=l55 sig_type=std_logic lab=vdd}
N 280 980 380 980 {lab=sb}
C {devices/lab_pin.sym} 380 980 0 1 {name=l56 sig_type=std_logic lab=sb}
N 280 950 380 950 {lab=vdd}
C {devices/lab_pin.sym} 380 950 0 1 {name=l57 sig_type=std_logic lab=vdd}
N 240 950 200 950 {lab=sample}
C {devices/lab_pin.sym} 200 950 0 0 {name=l58 sig_type=std_logic lab=sample}
C {sky130_fd_pr/nfet_01v8.sym} 260 1060 0 0 {name=I2N model=nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 280 1030 380 1030 {lab=sd}
C {devices/lab_pin.sym} 380 1030 0 1 {name=l59 sig_type=std_logic lab=sd}
N 280 1090 380 1090 {lab=vss}
C {devices/lab_pin.sym} 380 1090 0 1 {name=l60 sig_type=std_logic lab=vss}
N 280 1060 380 1060 {lab=vss}
C {devices/lab_pin.sym} 380 1060 0 1 {name=l61 sig_type=std_logic lab=vss}
N 240 1060 200 1060 {lab=sb}
C {devices/lab_pin.sym} 200 1060 0 0 {name=l62 sig_type=std_logic lab=sb}
C {sky130_fd_pr/pfet_01v8.sym} 260 1170 0 0 {name=I2P model=pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 280 1140 380 1140 {lab=vdd}
C {devices/lab_pin.sym} 380 1140 0 1 {name=l63 sig_type=std_logic lab=vdd}
N 280 1200 380 1200 {lab=sd}
C {devices/lab_pin.sym} 380 1200 0 1 {name=l64 sig_type=std_logic lab=sd}
N 280 1170 380 1170 {lab=vdd}
C {devices/lab_pin.sym} 380 1170 0 1 {name=l65 sig_type=std_logic lab=vdd}
N 240 1170 200 1170 {lab=sb}
C {devices/lab_pin.sym} 200 1170 0 0 {name=l66 sig_type=std_logic lab=sb}
C {sky130_fd_pr/nfet_01v8.sym} 260 1280 0 0 {name=I3N model=nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 280 1250 380 1250 {lab=pb}
C {devices/lab_pin.sym} 380 1250 0 1 {name=l67 sig_type=std_logic lab=pb}
N 280 1310 380 1310 {lab=vss}
C {devices/lab_pin.sym} 380 1310 0 1 {name=l68 sig_type=std_logic lab=vss}
N 280 1280 380 1280 {lab=vss}
C {devices/lab_pin.sym} 380 1280 0 1 {name=l69 sig_type=std_logic lab=vss}
N 240 1280 200 1280 {lab=preset}
C {devices/lab_pin.sym} 200 1280 0 0 {name=l70 sig_type=std_logic lab=preset}
C {sky130_fd_pr/pfet_01v8.sym} 260 1390 0 0 {name=I3P model=pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 280 1360 380 1360 {lab=vdd}
C {devices/lab_pin.sym} 380 1360 0 1 {name=l71 sig_type=std_logic lab=vdd}
N 280 1420 380 1420 {lab=pb}
C {devices/lab_pin.sym} 380 1420 0 1 {name=l72 sig_type=std_logic lab=pb}
N 280 1390 380 1390 {lab=vdd}
C {devices/lab_pin.sym} 380 1390 0 1 {name=l73 sig_type=std_logic lab=vdd}
N 240 1390 200 1390 {lab=preset}
C {devices/lab_pin.sym} 200 1390 0 0 {name=l74 sig_type=std_logic lab=preset}
C {sky130_fd_pr/nfet_01v8.sym} 260 1500 0 0 {name=I4N model=nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 280 1470 380 1470 {lab=pd}
C {devices/lab_pin.sym} 380 1470 0 1 {name=l75 sig_type=std_logic lab=pd}
N 280 1530 380 1530 {lab=vss}
C {devices/lab_pin.sym} 380 1530 0 1 {name=l76 sig_type=std_logic lab=vss}
N 280 1500 380 1500 {lab=vss}
C {devices/lab_pin.sym} 380 1500 0 1 {name=l77 sig_type=std_logic lab=vss}
N 240 1500 200 1500 {lab=pb}
C {devices/lab_pin.sym} 200 1500 0 0 {name=l78 sig_type=std_logic lab=pb}
C {sky130_fd_pr/pfet_01v8.sym} 260 1610 0 0 {name=I4P model=pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 280 1580 380 1580 {lab=vdd}
C {devices/lab_pin.sym} 380 1580 0 1 {name=l79 sig_type=std_logic lab=vdd}
N 280 1640 380 1640 {lab=pd}
C {devices/lab_pin.sym} 380 1640 0 1 {name=l80 sig_type=std_logic lab=pd}
N 280 1610 380 1610 {lab=vdd}
C {devices/lab_pin.sym} 380 1610 0 1 {name=l81 sig_type=std_logic lab=vdd}
N 240 1610 200 1610 {lab=pb}
C {devices/lab_pin.sym} 200 1610 0 0 {name=l82 sig_type=std_logic lab=pb}
