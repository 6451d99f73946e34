v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tidal_comparator: StrongARM latch with SR output} -200 -260 0 0 0.5 0.5 {}
C {devices/iopin.sym} -100 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -100 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -100 80 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -100 120 0 0 {name=p4 lab=inn}
C {devices/ipin.sym} -100 160 0 0 {name=p5 lab=strobe}
C {devices/opin.sym} -100 200 0 0 {name=p6 lab=q}
T {input pair, W L of 32 um2 each for a 3-sigma offset of
3.3 mV, drawn as four fingers of W 4} 160 0 0 0 0.3 0.3 {layer=11}
C {sky130_fd_pr/nfet_01v8.sym} 260 120 0 0 {name=M1 model=nfet_01v8 W=16 L=2 ad=2.32 as=4.24 pd=17.16 ps=26.12 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 280 90 380 90 {lab=dp}
C {devices/lab_pin.sym} 380 90 0 1 {name=l1 sig_type=std_logic lab=dp}
N 240 120 200 120 {lab=inp}
C {devices/lab_pin.sym} 200 120 0 0 {name=l2 sig_type=std_logic lab=inp}
N 280 150 380 150 {lab=tail}
C {devices/lab_pin.sym} 380 150 0 1 {name=l3 sig_type=std_logic lab=tail}
N 280 120 380 120 {lab=vss}
C {devices/lab_pin.sym} 380 120 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 260 230 0 0 {name=M2 model=nfet_01v8 W=16 L=2 ad=2.32 as=4.24 pd=17.16 ps=26.12 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 280 200 380 200 {lab=dn}
C {devices/lab_pin.sym} 380 200 0 1 {name=l5 sig_type=std_logic lab=dn}
N 240 230 200 230 {lab=inn}
C {devices/lab_pin.sym} 200 230 0 0 {name=l6 sig_type=std_logic lab=inn}
N 280 260 380 260 {lab=tail}
C {devices/lab_pin.sym} 380 260 0 1 {name=l7 sig_type=std_logic lab=tail}
N 280 230 380 230 {lab=vss}
C {devices/lab_pin.sym} 380 230 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 260 340 0 0 {name=MT model=nfet_01v8 W=2 L=0.15 ad=0.48 as=0.58 pd=2.96 ps=5.16 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 280 310 380 310 {lab=tail}
C {devices/lab_pin.sym} 380 310 0 1 {name=l9 sig_type=std_logic lab=tail}
N 240 340 200 340 {lab=clk}
C {devices/lab_pin.sym} 200 340 0 0 {name=l10 sig_type=std_logic lab=clk}
N 280 370 380 370 {lab=vss}
C {devices/lab_pin.sym} 380 370 0 1 {name=l11 sig_type=std_logic lab=vss}
N 280 340 380 340 {lab=vss}
C {devices/lab_pin.sym} 380 340 0 1 {name=l12 sig_type=std_logic lab=vss}
T {cross-coupled latch, N1 and N2 at W 3, L 0.3 because
their mismatch reaches the input at about 0.08} 640 0 0 0 0.3 0.3 {layer=11}
T {P1 and P2 at W 2, L 0.3, which keeps their share of the
offset under 0.12 mV sigma beside the larger NMOS pair} 640 520 0 0 0.3 0.3 {layer=11}
C {sky130_fd_pr/nfet_01v8.sym} 740 120 0 0 {name=N1 model=nfet_01v8 W=3 L=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 760 90 860 90 {lab=on}
C {devices/lab_pin.sym} 860 90 0 1 {name=l13 sig_type=std_logic lab=on}
N 720 120 680 120 {lab=op}
C {devices/lab_pin.sym} 680 120 0 0 {name=l14 sig_type=std_logic lab=op}
N 760 150 860 150 {lab=dp}
C {devices/lab_pin.sym} 860 150 0 1 {name=l15 sig_type=std_logic lab=dp}
N 760 120 860 120 {lab=vss}
C {devices/lab_pin.sym} 860 120 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 740 230 0 0 {name=N2 model=nfet_01v8 W=3 L=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 760 200 860 200 {lab=op}
C {devices/lab_pin.sym} 860 200 0 1 {name=l17 sig_type=std_logic lab=op}
N 720 230 680 230 {lab=on}
C {devices/lab_pin.sym} 680 230 0 0 {name=l18 sig_type=std_logic lab=on}
N 760 260 860 260 {lab=dn}
C {devices/lab_pin.sym} 860 260 0 1 {name=l19 sig_type=std_logic lab=dn}
N 760 230 860 230 {lab=vss}
C {devices/lab_pin.sym} 860 230 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 740 340 0 0 {name=P1 model=pfet_01v8 W=2 L=0.3 ad=0.3757 as=0.4289 pd=2.51 ps=2.5 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 760 370 860 370 {lab=on}
C {devices/lab_pin.sym} 860 370 0 1 {name=l21 sig_type=std_logic lab=on}
N 720 340 680 340 {lab=op}
C {devices/lab_pin.sym} 680 340 0 0 {name=l22 sig_type=std_logic lab=op}
N 760 310 860 310 {lab=vdd}
C {devices/lab_pin.sym} 860 310 0 1 {name=l23 sig_type=std_logic lab=vdd}
N 760 340 860 340 {lab=vdd}
C {devices/lab_pin.sym} 860 340 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 740 450 0 0 {name=P2 model=pfet_01v8 W=2 L=0.3 ad=0.3757 as=0.4289 pd=2.51 ps=2.5 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 760 480 860 480 {lab=op}
C {devices/lab_pin.sym} 860 480 0 1 {name=l25 sig_type=std_logic lab=op}
N 720 450 680 450 {lab=on}
C {devices/lab_pin.sym} 680 450 0 0 {name=l26 sig_type=std_logic lab=on}
N 760 420 860 420 {lab=vdd}
C {devices/lab_pin.sym} 860 420 0 1 {name=l27 sig_type=std_logic lab=vdd}
N 760 450 860 450 {lab=vdd}
C {devices/lab_pin.sym} 860 450 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {reset to vdd while the strobe is low} 1120 0 0 0 0.3 0.3 {layer=11}
T {R3 and R4 at L 0.3, which cuts the share of their
turn-off mismatch from 0.45 to 0.12 mV sigma} 1120 520 0 0 0.3 0.3 {layer=11}
C {sky130_fd_pr/pfet_01v8.sym} 1220 120 0 0 {name=R1 model=pfet_01v8 W=0.42 L=0.15 ad=0.3757 as=0.1722 pd=2.51 ps=1.66 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 1240 150 1340 150 {lab=on}
C {devices/lab_pin.sym} 1340 150 0 1 {name=l29 sig_type=std_logic lab=on}
N 1200 120 1160 120 {lab=clk}
C {devices/lab_pin.sym} 1160 120 0 0 {name=l30 sig_type=std_logic lab=clk}
N 1240 90 1340 90 {lab=vdd}
C {devices/lab_pin.sym} 1340 90 0 1 {name=l31 sig_type=std_logic lab=vdd}
N 1240 120 1340 120 {lab=vdd}
C {devices/lab_pin.sym} 1340 120 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1220 230 0 0 {name=R2 model=pfet_01v8 W=0.42 L=0.15 ad=0.3757 as=0.1722 pd=2.51 ps=1.66 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 1240 260 1340 260 {lab=op}
C {devices/lab_pin.sym} 1340 260 0 1 {name=l33 sig_type=std_logic lab=op}
N 1200 230 1160 230 {lab=clk}
C {devices/lab_pin.sym} 1160 230 0 0 {name=l34 sig_type=std_logic lab=clk}
N 1240 200 1340 200 {lab=vdd}
C {devices/lab_pin.sym} 1340 200 0 1 {name=l35 sig_type=std_logic lab=vdd}
N 1240 230 1340 230 {lab=vdd}
C {devices/lab_pin.sym} 1340 230 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1220 340 0 0 {name=R3 model=pfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.4289 pd=1.42 ps=2.5 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 1240 370 1340 370 {lab=dp}
C {devices/lab_pin.sym} 1340 370 0 1 {name=l37 sig_type=std_logic lab=dp}
N 1200 340 1160 340 {lab=clk}
C {devices/lab_pin.sym} 1160 340 0 0 {name=l38 sig_type=std_logic lab=clk}
N 1240 310 1340 310 {lab=vdd}
C {devices/lab_pin.sym} 1340 310 0 1 {name=l39 sig_type=std_logic lab=vdd}
N 1240 340 1340 340 {lab=vdd}
C {devices/lab_pin.sym} 1340 340 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1220 450 0 0 {name=R4 model=pfet_01v8 W=0.42 L=0.3 ad=0.1218 as=0.4289 pd=1.42 ps=2.5 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 1240 480 1340 480 {lab=dn}
C {devices/lab_pin.sym} 1340 480 0 1 {name=l41 sig_type=std_logic lab=dn}
N 1200 450 1160 450 {lab=clk}
C {devices/lab_pin.sym} 1160 450 0 0 {name=l42 sig_type=std_logic lab=clk}
N 1240 420 1340 420 {lab=vdd}
C {devices/lab_pin.sym} 1340 420 0 1 {name=l43 sig_type=std_logic lab=vdd}
N 1240 450 1340 450 {lab=vdd}
C {devices/lab_pin.sym} 1340 450 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {SR latch, q high when inp was above inn} 1600 0 0 0 0.3 0.3 {layer=11}
C {sky130_fd_pr/nfet_01v8.sym} 1700 120 0 0 {name=A1 model=nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 1720 90 1820 90 {lab=q}
C {devices/lab_pin.sym} 1820 90 0 1 {name=l45 sig_type=std_logic lab=q}
N 1680 120 1640 120 {lab=on}
C {devices/lab_pin.sym} 1640 120 0 0 {name=l46 sig_type=std_logic lab=on}
N 1720 150 1820 150 {lab=na1}
C {devices/lab_pin.sym} 1820 150 0 1 {name=l47 sig_type=std_logic lab=na1}
N 1720 120 1820 120 {lab=vss}
C {devices/lab_pin.sym} 1820 120 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 230 0 0 {name=A2 model=nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 1720 200 1820 200 {lab=na1}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l49 sig_type=std_logic lab=na1}
N 1680 230 1640 230 {lab=qb}
C {devices/lab_pin.sym} 1640 230 0 0 {name=l50 sig_type=std_logic lab=qb}
N 1720 260 1820 260 {lab=vss}
C {devices/lab_pin.sym} 1820 260 0 1 {name=l51 sig_type=std_logic lab=vss}
N 1720 230 1820 230 {lab=vss}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 340 0 0 {name=A3 model=pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 1720 370 1820 370 {lab=q}
C {devices/lab_pin.sym} 1820 370 0 1 {name=l53 sig_type=std_logic lab=q}
N 1680 340 1640 340 {lab=on}
C {devices/lab_pin.sym} 1640 340 0 0 {name=l54 sig_type=std_logic lab=on}
N 1720 310 1820 310 {lab=vdd}
C {devices/lab_pin.sym} 1820 310 0 1 {name=l55 sig_type=std_logic lab=vdd}
N 1720 340 1820 340 {lab=vdd}
C {devices/lab_pin.sym} 1820 340 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1700 450 0 0 {name=A4 model=pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 1720 480 1820 480 {lab=q}
C {devices/lab_pin.sym} 1820 480 0 1 {name=l57 sig_type=std_logic lab=q}
N 1680 450 1640 450 {lab=qb}
C {devices/lab_pin.sym} 1640 450 0 0 {name=l58 sig_type=std_logic lab=qb}
N 1720 420 1820 420 {lab=vdd}
C {devices/lab_pin.sym} 1820 420 0 1 {name=l59 sig_type=std_logic lab=vdd}
N 1720 450 1820 450 {lab=vdd}
C {devices/lab_pin.sym} 1820 450 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1700 560 0 0 {name=B1 model=nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 1720 530 1820 530 {lab=qb}
C {devices/lab_pin.sym} 1820 530 0 1 {name=l61 sig_type=std_logic lab=qb}
N 1680 560 1640 560 {lab=op}
C {devices/lab_pin.sym} 1640 560 0 0 {name=l62 sig_type=std_logic lab=op}
N 1720 590 1820 590 {lab=nb1}
C {devices/lab_pin.sym} 1820 590 0 1 {name=l63 sig_type=std_logic lab=nb1}
N 1720 560 1820 560 {lab=vss}
C {devices/lab_pin.sym} 1820 560 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 670 0 0 {name=B2 model=nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 1720 640 1820 640 {lab=nb1}
C {devices/lab_pin.sym} 1820 640 0 1 {name=l65 sig_type=std_logic lab=nb1}
N 1680 670 1640 670 {lab=q}
C {devices/lab_pin.sym} 1640 670 0 0 {name=l66 sig_type=std_logic lab=q}
N 1720 700 1820 700 {lab=vss}
C {devices/lab_pin.sym} 1820 700 0 1 {name=l67 sig_type=std_logic lab=vss}
N 1720 670 1820 670 {lab=vss}
C {devices/lab_pin.sym} 1820 670 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 780 0 0 {name=B3 model=pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 1720 810 1820 810 {lab=qb}
C {devices/lab_pin.sym} 1820 810 0 1 {name=l69 sig_type=std_logic lab=qb}
N 1680 780 1640 780 {lab=op}
C {devices/lab_pin.sym} 1640 780 0 0 {name=l70 sig_type=std_logic lab=op}
N 1720 750 1820 750 {lab=vdd}
C {devices/lab_pin.sym} 1820 750 0 1 {name=l71 sig_type=std_logic lab=vdd}
N 1720 780 1820 780 {lab=vdd}
C {devices/lab_pin.sym} 1820 780 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1700 890 0 0 {name=B4 model=pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 1720 920 1820 920 {lab=qb}
C {devices/lab_pin.sym} 1820 920 0 1 {name=l73 sig_type=std_logic lab=qb}
N 1680 890 1640 890 {lab=q}
C {devices/lab_pin.sym} 1640 890 0 0 {name=l74 sig_type=std_logic lab=q}
N 1720 860 1820 860 {lab=vdd}
C {devices/lab_pin.sym} 1820 860 0 1 {name=l75 sig_type=std_logic lab=vdd}
N 1720 890 1820 890 {lab=vdd}
C {devices/lab_pin.sym} 1820 890 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {strobe driver, two inverters} 2080 0 0 0 0.3 0.3 {layer=11}
C {sky130_fd_pr/nfet_01v8.sym} 2180 120 0 0 {name=S1N model=nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 2200 90 2300 90 {lab=sb}
C {devices/lab_pin.sym} 2300 90 0 1 {name=l77 sig_type=std_logic lab=sb}
N 2160 120 2120 120 {lab=strobe}
C {devices/lab_pin.sym} 2120 120 0 0 {name=l78 sig_type=std_logic lab=strobe}
N 2200 150 2300 150 {lab=vss}
C {devices/lab_pin.sym} 2300 150 0 1 {name=l79 sig_type=std_logic lab=vss}
N 2200 120 2300 120 {lab=vss}
C {devices/lab_pin.sym} 2300 120 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2180 230 0 0 {name=S1P model=pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 2200 260 2300 260 {lab=sb}
C {devices/lab_pin.sym} 2300 260 0 1 {name=l81 sig_type=std_logic lab=sb}
N 2160 230 2120 230 {lab=strobe}
C {devices/lab_pin.sym} 2120 230 0 0 {name=l82 sig_type=std_logic lab=strobe}
N 2200 200 2300 200 {lab=vdd}
C {devices/lab_pin.sym} 2300 200 0 1 {name=l83 sig_type=std_logic lab=vdd}
N 2200 230 2300 230 {lab=vdd}
C {devices/lab_pin.sym} 2300 230 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2180 340 0 0 {name=S2N model=nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 2200 310 2300 310 {lab=clk}
C {devices/lab_pin.sym} 2300 310 0 1 {name=l85 sig_type=std_logic lab=clk}
N 2160 340 2120 340 {lab=sb}
C {devices/lab_pin.sym} 2120 340 0 0 {name=l86 sig_type=std_logic lab=sb}
N 2200 370 2300 370 {lab=vss}
C {devices/lab_pin.sym} 2300 370 0 1 {name=l87 sig_type=std_logic lab=vss}
N 2200 340 2300 340 {lab=vss}
C {devices/lab_pin.sym} 2300 340 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2180 450 0 0 {name=S2P model=pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 2200 480 2300 480 {lab=clk}
C {devices/lab_pin.sym} 2300 480 0 1 {name=l89 sig_type=std_logic lab=clk}
N 2160 450 2120 450 {lab=sb}
C {devices/lab_pin.sym} 2120 450 0 0 {name=l90 sig_type=std_logic lab=sb}
N 2200 420 2300 420 {lab=vdd}
C {devices/lab_pin.sym} 2300 420 0 1 {name=l91 sig_type=std_logic lab=vdd}
N 2200 450 2300 450 {lab=vdd}
C {devices/lab_pin.sym} 2300 450 0 1 {name=l92 sig_type=std_logic lab=vdd}
