v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tidal_switch: cascode and three-way current steering} -200 -260 0 0 0.5 0.5 {}
C {devices/iopin.sym} -100 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -100 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -100 80 0 0 {name=p3 lab=vbc}
C {devices/iopin.sym} -100 120 0 0 {name=p4 lab=src}
C {devices/iopin.sym} -100 160 0 0 {name=p5 lab=out}
C {devices/iopin.sym} -100 200 0 0 {name=p6 lab=dump}
C {devices/iopin.sym} -100 240 0 0 {name=p7 lab=cal}
C {devices/ipin.sym} -100 280 0 0 {name=p8 lab=on}
C {devices/ipin.sym} -100 320 0 0 {name=p9 lab=sel}
T {cascode W 4, L 0.5: a low Vsg at the 640 nA
MSB cell. The binary bits and the extra source use
tidal_switch_lsb, whose cascode scales with the bit.} 160 -200 0 0 0.3 0.3 {layer=11}
C {sky130_fd_pr/pfet_01v8.sym} 260 120 0 0 {name=MC model=pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 280 150 380 150 {lab=nd}
C {devices/lab_pin.sym} 380 150 0 1 {name=l1 sig_type=std_logic lab=nd}
N 240 120 200 120 {lab=vbc}
C {devices/lab_pin.sym} 200 120 0 0 {name=l2 sig_type=std_logic lab=vbc}
N 280 90 380 90 {lab=src}
C {devices/lab_pin.sym} 380 90 0 1 {name=l3 sig_type=std_logic lab=src}
N 280 120 380 120 {lab=vdd}
C {devices/lab_pin.sym} 380 120 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {steering switches, L=0.3 for low leakage into out and
cal} 640 0 0 0 0.3 0.3 {layer=11}
C {sky130_fd_pr/pfet_01v8.sym} 740 120 0 0 {name=MO model=pfet_01v8 W=0.42 L=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 760 150 860 150 {lab=out}
C {devices/lab_pin.sym} 860 150 0 1 {name=l5 sig_type=std_logic lab=out}
N 720 120 680 120 {lab=gout}
C {devices/lab_pin.sym} 680 120 0 0 {name=l6 sig_type=std_logic lab=gout}
N 760 90 860 90 {lab=nd}
C {devices/lab_pin.sym} 860 90 0 1 {name=l7 sig_type=std_logic lab=nd}
N 760 120 860 120 {lab=vdd}
C {devices/lab_pin.sym} 860 120 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 740 230 0 0 {name=MK model=pfet_01v8 W=0.42 L=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 760 260 860 260 {lab=cal}
C {devices/lab_pin.sym} 860 260 0 1 {name=l9 sig_type=std_logic lab=cal}
N 720 230 680 230 {lab=gcal}
C {devices/lab_pin.sym} 680 230 0 0 {name=l10 sig_type=std_logic lab=gcal}
N 760 200 860 200 {lab=nd}
C {devices/lab_pin.sym} 860 200 0 1 {name=l11 sig_type=std_logic lab=nd}
N 760 230 860 230 {lab=vdd}
C {devices/lab_pin.sym} 860 230 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 740 340 0 0 {name=MD model=pfet_01v8 W=0.42 L=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 760 370 860 370 {lab=dump}
C {devices/lab_pin.sym} 860 370 0 1 {name=l13 sig_type=std_logic lab=dump}
N 720 340 680 340 {lab=gdump}
C {devices/lab_pin.sym} 680 340 0 0 {name=l14 sig_type=std_logic lab=gdump}
N 760 310 860 310 {lab=nd}
C {devices/lab_pin.sym} 860 310 0 1 {name=l15 sig_type=std_logic lab=nd}
N 760 340 860 340 {lab=vdd}
C {devices/lab_pin.sym} 860 340 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {gate drivers: weak pull-up, so every switch makes
before it breaks} 1120 0 0 0 0.3 0.3 {layer=11}
C {sky130_fd_pr/nfet_01v8.sym} 1220 120 0 0 {name=NO model=nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 1240 90 1340 90 {lab=gout}
C {devices/lab_pin.sym} 1340 90 0 1 {name=l17 sig_type=std_logic lab=gout}
N 1200 120 1160 120 {lab=on}
C {devices/lab_pin.sym} 1160 120 0 0 {name=l18 sig_type=std_logic lab=on}
N 1240 150 1340 150 {lab=vss}
C {devices/lab_pin.sym} 1340 150 0 1 {name=l19 sig_type=std_logic lab=vss}
N 1240 120 1340 120 {lab=vss}
C {devices/lab_pin.sym} 1340 120 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1220 230 0 0 {name=PO model=pfet_01v8 W=0.42 L=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 1240 260 1340 260 {lab=gout}
C {devices/lab_pin.sym} 1340 260 0 1 {name=l21 sig_type=std_logic lab=gout}
N 1200 230 1160 230 {lab=on}
C {devices/lab_pin.sym} 1160 230 0 0 {name=l22 sig_type=std_logic lab=on}
N 1240 200 1340 200 {lab=vdd}
C {devices/lab_pin.sym} 1340 200 0 1 {name=l23 sig_type=std_logic lab=vdd}
N 1240 230 1340 230 {lab=vdd}
C {devices/lab_pin.sym} 1340 230 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1220 340 0 0 {name=NK model=nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 1240 310 1340 310 {lab=gcal}
C {devices/lab_pin.sym} 1340 310 0 1 {name=l25 sig_type=std_logic lab=gcal}
N 1200 340 1160 340 {lab=sel}
C {devices/lab_pin.sym} 1160 340 0 0 {name=l26 sig_type=std_logic lab=sel}
N 1240 370 1340 370 {lab=vss}
C {devices/lab_pin.sym} 1340 370 0 1 {name=l27 sig_type=std_logic lab=vss}
N 1240 340 1340 340 {lab=vss}
C {devices/lab_pin.sym} 1340 340 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1220 450 0 0 {name=PK model=pfet_01v8 W=0.42 L=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 1240 480 1340 480 {lab=gcal}
C {devices/lab_pin.sym} 1340 480 0 1 {name=l29 sig_type=std_logic lab=gcal}
N 1200 450 1160 450 {lab=sel}
C {devices/lab_pin.sym} 1160 450 0 0 {name=l30 sig_type=std_logic lab=sel}
N 1240 420 1340 420 {lab=vdd}
C {devices/lab_pin.sym} 1340 420 0 1 {name=l31 sig_type=std_logic lab=vdd}
N 1240 450 1340 450 {lab=vdd}
C {devices/lab_pin.sym} 1340 450 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {dump gate, high when on or sel} 1600 0 0 0 0.3 0.3 {layer=11}
C {sky130_fd_pr/nfet_01v8.sym} 1700 120 0 0 {name=NA model=nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 1720 90 1820 90 {lab=nor}
C {devices/lab_pin.sym} 1820 90 0 1 {name=l33 sig_type=std_logic lab=nor}
N 1680 120 1640 120 {lab=on}
C {devices/lab_pin.sym} 1640 120 0 0 {name=l34 sig_type=std_logic lab=on}
N 1720 150 1820 150 {lab=vss}
C {devices/lab_pin.sym} 1820 150 0 1 {name=l35 sig_type=std_logic lab=vss}
N 1720 120 1820 120 {lab=vss}
C {devices/lab_pin.sym} 1820 120 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 230 0 0 {name=NB model=nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 1720 200 1820 200 {lab=nor}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l37 sig_type=std_logic lab=nor}
N 1680 230 1640 230 {lab=sel}
C {devices/lab_pin.sym} 1640 230 0 0 {name=l38 sig_type=std_logic lab=sel}
N 1720 260 1820 260 {lab=vss}
C {devices/lab_pin.sym} 1820 260 0 1 {name=l39 sig_type=std_logic lab=vss}
N 1720 230 1820 230 {lab=vss}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 340 0 0 {name=PA model=pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 1720 370 1820 370 {lab=np}
C {devices/lab_pin.sym} 1820 370 0 1 {name=l41 sig_type=std_logic lab=np}
N 1680 340 1640 340 {lab=on}
C {devices/lab_pin.sym} 1640 340 0 0 {name=l42 sig_type=std_logic lab=on}
N 1720 310 1820 310 {lab=vdd}
C {devices/lab_pin.sym} 1820 310 0 1 {name=l43 sig_type=std_logic lab=vdd}
N 1720 340 1820 340 {lab=vdd}
C {devices/lab_pin.sym} 1820 340 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1700 450 0 0 {name=PB model=pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 1720 480 1820 480 {lab=nor}
C {devices/lab_pin.sym} 1820 480 0 1 {name=l45 sig_type=std_logic lab=nor}
N 1680 450 1640 450 {lab=sel}
C {devices/lab_pin.sym} 1640 450 0 0 {name=l46 sig_type=std_logic lab=sel}
N 1720 420 1820 420 {lab=np}
C {devices/lab_pin.sym} 1820 420 0 1 {name=l47 sig_type=std_logic lab=np}
N 1720 450 1820 450 {lab=vdd}
C {devices/lab_pin.sym} 1820 450 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 560 0 0 {name=ND model=nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 1720 530 1820 530 {lab=gdump}
C {devices/lab_pin.sym} 1820 530 0 1 {name=l49 sig_type=std_logic lab=gdump}
N 1680 560 1640 560 {lab=nor}
C {devices/lab_pin.sym} 1640 560 0 0 {name=l50 sig_type=std_logic lab=nor}
N 1720 590 1820 590 {lab=vss}
C {devices/lab_pin.sym} 1820 590 0 1 {name=l51 sig_type=std_logic lab=vss}
N 1720 560 1820 560 {lab=vss}
C {devices/lab_pin.sym} 1820 560 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 670 0 0 {name=PD model=pfet_01v8 W=0.42 L=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 1720 700 1820 700 {lab=gdump}
C {devices/lab_pin.sym} 1820 700 0 1 {name=l53 sig_type=std_logic lab=gdump}
N 1680 670 1640 670 {lab=nor}
C {devices/lab_pin.sym} 1640 670 0 0 {name=l54 sig_type=std_logic lab=nor}
N 1720 640 1820 640 {lab=vdd}
C {devices/lab_pin.sym} 1820 640 0 1 {name=l55 sig_type=std_logic lab=vdd}
N 1720 670 1820 670 {lab=vdd}
C {devices/lab_pin.sym} 1820 670 0 1 {name=l56 sig_type=std_logic lab=vdd}
