v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tidal_trim: 5-bit trim DAC, 2.5 nA steps} -200 -260 0 0 0.5 0.5 {}
C {devices/iopin.sym} -100 0 0 0 {name=p1 lab=vdd}
C {devices/ipin.sym} -100 40 0 0 {name=p2 lab=vbp}
C {devices/iopin.sym} -100 80 0 0 {name=p3 lab=src}
C {devices/iopin.sym} -100 120 0 0 {name=p4 lab=dump}
C {devices/ipin.sym} -100 160 0 0 {name=p5 lab=t[4]}
C {devices/ipin.sym} -100 200 0 0 {name=p6 lab=t[3]}
C {devices/ipin.sym} -100 240 0 0 {name=p7 lab=t[2]}
C {devices/ipin.sym} -100 280 0 0 {name=p8 lab=t[1]}
C {devices/ipin.sym} -100 320 0 0 {name=p9 lab=t[0]}
C {devices/ipin.sym} -100 360 0 0 {name=p10 lab=tb[4]}
C {devices/ipin.sym} -100 400 0 0 {name=p11 lab=tb[3]}
C {devices/ipin.sym} -100 440 0 0 {name=p12 lab=tb[2]}
C {devices/ipin.sym} -100 480 0 0 {name=p13 lab=tb[1]}
C {devices/ipin.sym} -100 520 0 0 {name=p14 lab=tb[0]}
T {Every bit is the same stack of four array units (W 0.5, L 20) in series,
a quarter unit each, weighted by mult alone. Sixteen unit areas per unit of
current put the unit sigma near 0.6 %, so the carry from code 15 to 16 stays
near 0.05 LSB at 3 sigma. L stays at 20 um because the kit's models end at
L = 20.2 um, and W/L stays at the array unit's so the trim tracks the mains.
In the kit's models a stack of four carries 1 to 6 % more than a quarter of
one unit, so the step is 0.253 to 0.265 LSB over the corners.} 160 560 0 0 0.3 0.3 {layer=11}
T {bit 0, a quarter unit: mult 1} 160 0 0 0 0.3 0.3 {layer=11}
C {sky130_fd_pr/pfet_01v8.sym} 260 450 0 0 {name=MS0A model=pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 280 480 380 480 {lab=n0a}
C {devices/lab_pin.sym} 380 480 0 1 {name=l1 sig_type=std_logic lab=n0a}
N 240 450 200 450 {lab=vbp}
C {devices/lab_pin.sym} 200 450 0 0 {name=l2 sig_type=std_logic lab=vbp}
N 280 420 380 420 {lab=vdd}
C {devices/lab_pin.sym} 380 420 0 1 {name=l3 sig_type=std_logic lab=vdd}
N 280 450 380 450 {lab=vdd}
C {devices/lab_pin.sym} 380 450 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 260 340 0 0 {name=MS0B model=pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 280 370 380 370 {lab=n0b}
C {devices/lab_pin.sym} 380 370 0 1 {name=l5 sig_type=std_logic lab=n0b}
N 240 340 200 340 {lab=vbp}
C {devices/lab_pin.sym} 200 340 0 0 {name=l6 sig_type=std_logic lab=vbp}
N 280 310 380 310 {lab=n0a}
C {devices/lab_pin.sym} 380 310 0 1 {name=l7 sig_type=std_logic lab=n0a}
N 280 340 380 340 {lab=vdd}
C {devices/lab_pin.sym} 380 340 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 260 230 0 0 {name=MS0C model=pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 280 260 380 260 {lab=n0c}
C {devices/lab_pin.sym} 380 260 0 1 {name=l9 sig_type=std_logic lab=n0c}
N 240 230 200 230 {lab=vbp}
C {devices/lab_pin.sym} 200 230 0 0 {name=l10 sig_type=std_logic lab=vbp}
N 280 200 380 200 {lab=n0b}
C {devices/lab_pin.sym} 380 200 0 1 {name=l11 sig_type=std_logic lab=n0b}
N 280 230 380 230 {lab=vdd}
C {devices/lab_pin.sym} 380 230 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 260 120 0 0 {name=MS0D model=pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 280 150 380 150 {lab=d0}
C {devices/lab_pin.sym} 380 150 0 1 {name=l13 sig_type=std_logic lab=d0}
N 240 120 200 120 {lab=vbp}
C {devices/lab_pin.sym} 200 120 0 0 {name=l14 sig_type=std_logic lab=vbp}
N 280 90 380 90 {lab=n0c}
C {devices/lab_pin.sym} 380 90 0 1 {name=l15 sig_type=std_logic lab=n0c}
N 280 120 380 120 {lab=vdd}
C {devices/lab_pin.sym} 380 120 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {bit 1, half a unit: mult 2} 640 0 0 0 0.3 0.3 {layer=11}
C {sky130_fd_pr/pfet_01v8.sym} 740 450 0 0 {name=MS1A model=pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=2 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 760 480 860 480 {lab=n1a}
C {devices/lab_pin.sym} 860 480 0 1 {name=l17 sig_type=std_logic lab=n1a}
N 720 450 680 450 {lab=vbp}
C {devices/lab_pin.sym} 680 450 0 0 {name=l18 sig_type=std_logic lab=vbp}
N 760 420 860 420 {lab=vdd}
C {devices/lab_pin.sym} 860 420 0 1 {name=l19 sig_type=std_logic lab=vdd}
N 760 450 860 450 {lab=vdd}
C {devices/lab_pin.sym} 860 450 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 740 340 0 0 {name=MS1B model=pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=2 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 760 370 860 370 {lab=n1b}
C {devices/lab_pin.sym} 860 370 0 1 {name=l21 sig_type=std_logic lab=n1b}
N 720 340 680 340 {lab=vbp}
C {devices/lab_pin.sym} 680 340 0 0 {name=l22 sig_type=std_logic lab=vbp}
N 760 310 860 310 {lab=n1a}
C {devices/lab_pin.sym} 860 310 0 1 {name=l23 sig_type=std_logic lab=n1a}
N 760 340 860 340 {lab=vdd}
C {devices/lab_pin.sym} 860 340 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 740 230 0 0 {name=MS1C model=pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=2 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 760 260 860 260 {lab=n1c}
C {devices/lab_pin.sym} 860 260 0 1 {name=l25 sig_type=std_logic lab=n1c}
N 720 230 680 230 {lab=vbp}
C {devices/lab_pin.sym} 680 230 0 0 {name=l26 sig_type=std_logic lab=vbp}
N 760 200 860 200 {lab=n1b}
C {devices/lab_pin.sym} 860 200 0 1 {name=l27 sig_type=std_logic lab=n1b}
N 760 230 860 230 {lab=vdd}
C {devices/lab_pin.sym} 860 230 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 740 120 0 0 {name=MS1D model=pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=2 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 760 150 860 150 {lab=d1}
C {devices/lab_pin.sym} 860 150 0 1 {name=l29 sig_type=std_logic lab=d1}
N 720 120 680 120 {lab=vbp}
C {devices/lab_pin.sym} 680 120 0 0 {name=l30 sig_type=std_logic lab=vbp}
N 760 90 860 90 {lab=n1c}
C {devices/lab_pin.sym} 860 90 0 1 {name=l31 sig_type=std_logic lab=n1c}
N 760 120 860 120 {lab=vdd}
C {devices/lab_pin.sym} 860 120 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {bit 2, one unit: mult 4} 1120 0 0 0 0.3 0.3 {layer=11}
C {sky130_fd_pr/pfet_01v8.sym} 1220 450 0 0 {name=MS2A model=pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=4 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 1240 480 1340 480 {lab=n2a}
C {devices/lab_pin.sym} 1340 480 0 1 {name=l33 sig_type=std_logic lab=n2a}
N 1200 450 1160 450 {lab=vbp}
C {devices/lab_pin.sym} 1160 450 0 0 {name=l34 sig_type=std_logic lab=vbp}
N 1240 420 1340 420 {lab=vdd}
C {devices/lab_pin.sym} 1340 420 0 1 {name=l35 sig_type=std_logic lab=vdd}
N 1240 450 1340 450 {lab=vdd}
C {devices/lab_pin.sym} 1340 450 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1220 340 0 0 {name=MS2B model=pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=4 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 1240 370 1340 370 {lab=n2b}
C {devices/lab_pin.sym} 1340 370 0 1 {name=l37 sig_type=std_logic lab=n2b}
N 1200 340 1160 340 {lab=vbp}
C {devices/lab_pin.sym} 1160 340 0 0 {name=l38 sig_type=std_logic lab=vbp}
N 1240 310 1340 310 {lab=n2a}
C {devices/lab_pin.sym} 1340 310 0 1 {name=l39 sig_type=std_logic lab=n2a}
N 1240 340 1340 340 {lab=vdd}
C {devices/lab_pin.sym} 1340 340 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1220 230 0 0 {name=MS2C model=pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=4 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 1240 260 1340 260 {lab=n2c}
C {devices/lab_pin.sym} 1340 260 0 1 {name=l41 sig_type=std_logic lab=n2c}
N 1200 230 1160 230 {lab=vbp}
C {devices/lab_pin.sym} 1160 230 0 0 {name=l42 sig_type=std_logic lab=vbp}
N 1240 200 1340 200 {lab=n2b}
C {devices/lab_pin.sym} 1340 200 0 1 {name=l43 sig_type=std_logic lab=n2b}
N 1240 230 1340 230 {lab=vdd}
C {devices/lab_pin.sym} 1340 230 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1220 120 0 0 {name=MS2D model=pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=4 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 1240 150 1340 150 {lab=d2}
C {devices/lab_pin.sym} 1340 150 0 1 {name=l45 sig_type=std_logic lab=d2}
N 1200 120 1160 120 {lab=vbp}
C {devices/lab_pin.sym} 1160 120 0 0 {name=l46 sig_type=std_logic lab=vbp}
N 1240 90 1340 90 {lab=n2c}
C {devices/lab_pin.sym} 1340 90 0 1 {name=l47 sig_type=std_logic lab=n2c}
N 1240 120 1340 120 {lab=vdd}
C {devices/lab_pin.sym} 1340 120 0 1 {name=l48 sig_type=std_logic lab=vdd}
T {bit 3, two units: mult 8} 1600 0 0 0 0.3 0.3 {layer=11}
C {sky130_fd_pr/pfet_01v8.sym} 1700 450 0 0 {name=MS3A model=pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=8 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 1720 480 1820 480 {lab=n3a}
C {devices/lab_pin.sym} 1820 480 0 1 {name=l49 sig_type=std_logic lab=n3a}
N 1680 450 1640 450 {lab=vbp}
C {devices/lab_pin.sym} 1640 450 0 0 {name=l50 sig_type=std_logic lab=vbp}
N 1720 420 1820 420 {lab=vdd}
C {devices/lab_pin.sym} 1820 420 0 1 {name=l51 sig_type=std_logic lab=vdd}
N 1720 450 1820 450 {lab=vdd}
C {devices/lab_pin.sym} 1820 450 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1700 340 0 0 {name=MS3B model=pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=8 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 1720 370 1820 370 {lab=n3b}
C {devices/lab_pin.sym} 1820 370 0 1 {name=l53 sig_type=std_logic lab=n3b}
N 1680 340 1640 340 {lab=vbp}
C {devices/lab_pin.sym} 1640 340 0 0 {name=l54 sig_type=std_logic lab=vbp}
N 1720 310 1820 310 {lab=n3a}
C {devices/lab_pin.sym} 1820 310 0 1 {name=l55 sig_type=std_logic lab=n3a}
N 1720 340 1820 340 {lab=vdd}
C {devices/lab_pin.sym} 1820 340 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1700 230 0 0 {name=MS3C model=pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=8 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 1720 260 1820 260 {lab=n3c}
C {devices/lab_pin.sym} 1820 260 0 1 {name=l57 sig_type=std_logic lab=n3c}
N 1680 230 1640 230 {lab=vbp}
C {devices/lab_pin.sym} 1640 230 0 0 {name=l58 sig_type=std_logic lab=vbp}
N 1720 200 1820 200 {lab=n3b}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l59 sig_type=std_logic lab=n3b}
N 1720 230 1820 230 {lab=vdd}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1700 120 0 0 {name=MS3D model=pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=8 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 1720 150 1820 150 {lab=d3}
C {devices/lab_pin.sym} 1820 150 0 1 {name=l61 sig_type=std_logic lab=d3}
N 1680 120 1640 120 {lab=vbp}
C {devices/lab_pin.sym} 1640 120 0 0 {name=l62 sig_type=std_logic lab=vbp}
N 1720 90 1820 90 {lab=n3c}
C {devices/lab_pin.sym} 1820 90 0 1 {name=l63 sig_type=std_logic lab=n3c}
N 1720 120 1820 120 {lab=vdd}
C {devices/lab_pin.sym} 1820 120 0 1 {name=l64 sig_type=std_logic lab=vdd}
T {bit 4, four units: mult 16} 2080 0 0 0 0.3 0.3 {layer=11}
C {sky130_fd_pr/pfet_01v8.sym} 2180 450 0 0 {name=MS4A model=pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=16 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 2200 480 2300 480 {lab=n4a}
C {devices/lab_pin.sym} 2300 480 0 1 {name=l65 sig_type=std_logic lab=n4a}
N 2160 450 2120 450 {lab=vbp}
C {devices/lab_pin.sym} 2120 450 0 0 {name=l66 sig_type=std_logic lab=vbp}
N 2200 420 2300 420 {lab=vdd}
C {devices/lab_pin.sym} 2300 420 0 1 {name=l67 sig_type=std_logic lab=vdd}
N 2200 450 2300 450 {lab=vdd}
C {devices/lab_pin.sym} 2300 450 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2180 340 0 0 {name=MS4B model=pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=16 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 2200 370 2300 370 {lab=n4b}
C {devices/lab_pin.sym} 2300 370 0 1 {name=l69 sig_type=std_logic lab=n4b}
N 2160 340 2120 340 {lab=vbp}
C {devices/lab_pin.sym} 2120 340 0 0 {name=l70 sig_type=std_logic lab=vbp}
N 2200 310 2300 310 {lab=n4a}
C {devices/lab_pin.sym} 2300 310 0 1 {name=l71 sig_type=std_logic lab=n4a}
N 2200 340 2300 340 {lab=vdd}
C {devices/lab_pin.sym} 2300 340 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2180 230 0 0 {name=MS4C model=pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=16 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 2200 260 2300 260 {lab=n4c}
C {devices/lab_pin.sym} 2300 260 0 1 {name=l73 sig_type=std_logic lab=n4c}
N 2160 230 2120 230 {lab=vbp}
C {devices/lab_pin.sym} 2120 230 0 0 {name=l74 sig_type=std_logic lab=vbp}
N 2200 200 2300 200 {lab=n4b}
C {devices/lab_pin.sym} 2300 200 0 1 {name=l75 sig_type=std_logic lab=n4b}
N 2200 230 2300 230 {lab=vdd}
C {devices/lab_pin.sym} 2300 230 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2180 120 0 0 {name=MS4D model=pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=16 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 2200 150 2300 150 {lab=d4}
C {devices/lab_pin.sym} 2300 150 0 1 {name=l77 sig_type=std_logic lab=d4}
N 2160 120 2120 120 {lab=vbp}
C {devices/lab_pin.sym} 2120 120 0 0 {name=l78 sig_type=std_logic lab=vbp}
N 2200 90 2300 90 {lab=n4c}
C {devices/lab_pin.sym} 2300 90 0 1 {name=l79 sig_type=std_logic lab=n4c}
N 2200 120 2300 120 {lab=vdd}
C {devices/lab_pin.sym} 2300 120 0 1 {name=l80 sig_type=std_logic lab=vdd}
T {steering, t high to the cell} 2560 0 0 0 0.3 0.3 {layer=11}
C {sky130_fd_pr/pfet_01v8.sym} 2660 120 0 0 {name=MT0 model=pfet_01v8 W=0.42 L=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 2680 150 2780 150 {lab=src}
C {devices/lab_pin.sym} 2780 150 0 1 {name=l81 sig_type=std_logic lab=src}
N 2640 120 2600 120 {lab=tb[0]}
C {devices/lab_pin.sym} 2600 120 0 0 {name=l82 sig_type=std_logic lab=tb[0]}
N 2680 90 2780 90 {lab=d0}
C {devices/lab_pin.sym} 2780 90 0 1 {name=l83 sig_type=std_logic lab=d0}
N 2680 120 2780 120 {lab=vdd}
C {devices/lab_pin.sym} 2780 120 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2660 230 0 0 {name=MD0 model=pfet_01v8 W=0.42 L=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 2680 260 2780 260 {lab=dump}
C {devices/lab_pin.sym} 2780 260 0 1 {name=l85 sig_type=std_logic lab=dump}
N 2640 230 2600 230 {lab=t[0]}
C {devices/lab_pin.sym} 2600 230 0 0 {name=l86 sig_type=std_logic lab=t[0]}
N 2680 200 2780 200 {lab=d0}
C {devices/lab_pin.sym} 2780 200 0 1 {name=l87 sig_type=std_logic lab=d0}
N 2680 230 2780 230 {lab=vdd}
C {devices/lab_pin.sym} 2780 230 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2660 340 0 0 {name=MT1 model=pfet_01v8 W=0.42 L=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 2680 370 2780 370 {lab=src}
C {devices/lab_pin.sym} 2780 370 0 1 {name=l89 sig_type=std_logic lab=src}
N 2640 340 2600 340 {lab=tb[1]}
C {devices/lab_pin.sym} 2600 340 0 0 {name=l90 sig_type=std_logic lab=tb[1]}
N 2680 310 2780 310 {lab=d1}
C {devices/lab_pin.sym} 2780 310 0 1 {name=l91 sig_type=std_logic lab=d1}
N 2680 340 2780 340 {lab=vdd}
C {devices/lab_pin.sym} 2780 340 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2660 450 0 0 {name=MD1 model=pfet_01v8 W=0.42 L=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 2680 480 2780 480 {lab=dump}
C {devices/lab_pin.sym} 2780 480 0 1 {name=l93 sig_type=std_logic lab=dump}
N 2640 450 2600 450 {lab=t[1]}
C {devices/lab_pin.sym} 2600 450 0 0 {name=l94 sig_type=std_logic lab=t[1]}
N 2680 420 2780 420 {lab=d1}
C {devices/lab_pin.sym} 2780 420 0 1 {name=l95 sig_type=std_logic lab=d1}
N 2680 450 2780 450 {lab=vdd}
C {devices/lab_pin.sym} 2780 450 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2660 560 0 0 {name=MT2 model=pfet_01v8 W=0.42 L=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 2680 590 2780 590 {lab=src}
C {devices/lab_pin.sym} 2780 590 0 1 {name=l97 sig_type=std_logic lab=src}
N 2640 560 2600 560 {lab=tb[2]}
C {devices/lab_pin.sym} 2600 560 0 0 {name=l98 sig_type=std_logic lab=tb[2]}
N 2680 530 2780 530 {lab=d2}
C {devices/lab_pin.sym} 2780 530 0 1 {name=l99 sig_type=std_logic lab=d2}
N 2680 560 2780 560 {lab=vdd}
C {devices/lab_pin.sym} 2780 560 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2660 670 0 0 {name=MD2 model=pfet_01v8 W=0.42 L=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 2680 700 2780 700 {lab=dump}
C {devices/lab_pin.sym} 2780 700 0 1 {name=l101 sig_type=std_logic lab=dump}
N 2640 670 2600 670 {lab=t[2]}
C {devices/lab_pin.sym} 2600 670 0 0 {name=l102 sig_type=std_logic lab=t[2]}
N 2680 640 2780 640 {lab=d2}
C {devices/lab_pin.sym} 2780 640 0 1 {name=l103 sig_type=std_logic lab=d2}
N 2680 670 2780 670 {lab=vdd}
C {devices/lab_pin.sym} 2780 670 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3140 120 0 0 {name=MT3 model=pfet_01v8 W=0.42 L=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 3160 150 3260 150 {lab=src}
C {devices/lab_pin.sym} 3260 150 0 1 {name=l105 sig_type=std_logic lab=src}
N 3120 120 3080 120 {lab=tb[3]}
C {devices/lab_pin.sym} 3080 120 0 0 {name=l106 sig_type=std_logic lab=tb[3]}
N 3160 90 3260 90 {lab=d3}
C {devices/lab_pin.sym} 3260 90 0 1 {name=l107 sig_type=std_logic lab=d3}
N 3160 120 3260 120 {lab=vdd}
C {devices/lab_pin.sym} 3260 120 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3140 230 0 0 {name=MD3 model=pfet_01v8 W=0.42 L=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 3160 260 3260 260 {lab=dump}
C {devices/lab_pin.sym} 3260 260 0 1 {name=l109 sig_type=std_logic lab=dump}
N 3120 230 3080 230 {lab=t[3]}
C {devices/lab_pin.sym} 3080 230 0 0 {name=l110 sig_type=std_logic lab=t[3]}
N 3160 200 3260 200 {lab=d3}
C {devices/lab_pin.sym} 3260 200 0 1 {name=l111 sig_type=std_logic lab=d3}
N 3160 230 3260 230 {lab=vdd}
C {devices/lab_pin.sym} 3260 230 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3140 340 0 0 {name=MT4 model=pfet_01v8 W=0.42 L=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 3160 370 3260 370 {lab=src}
C {devices/lab_pin.sym} 3260 370 0 1 {name=l113 sig_type=std_logic lab=src}
N 3120 340 3080 340 {lab=tb[4]}
C {devices/lab_pin.sym} 3080 340 0 0 {name=l114 sig_type=std_logic lab=tb[4]}
N 3160 310 3260 310 {lab=d4}
C {devices/lab_pin.sym} 3260 310 0 1 {name=l115 sig_type=std_logic lab=d4}
N 3160 340 3260 340 {lab=vdd}
C {devices/lab_pin.sym} 3260 340 0 1 {name=l116 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3140 450 0 0 {name=MD4 model=pfet_01v8 W=0.42 L=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 3160 480 3260 480 {lab=dump}
C {devices/lab_pin.sym} 3260 480 0 1 {name=l117 sig_type=std_logic lab=dump}
N 3120 450 3080 450 {lab=t[4]}
C {devices/lab_pin.sym} 3080 450 0 0 {name=l118 sig_type=std_logic lab=t[4]}
N 3160 420 3260 420 {lab=d4}
C {devices/lab_pin.sym} 3260 420 0 1 {name=l119 sig_type=std_logic lab=d4}
N 3160 450 3260 450 {lab=vdd}
C {devices/lab_pin.sym} 3260 450 0 1 {name=l120 sig_type=std_logic lab=vdd}
T {offset, three units in series for about 3.4 nA (0.34 LSB),
always on. It moves the needed trim of a typical cell
off a code boundary, to 0.18 and 0.08 LSB from codes 14
and 15 (without it the needed trim at typical sat within
0.005 LSB of code 16, so every cell's first decision was
a tie). A longer stack for half a step doubled the CPU
time of a whole-circuit run.} 3460 -200 0 0 0.3 0.3 {layer=11}
C {sky130_fd_pr/pfet_01v8.sym} 3600 120 0 0 {name=MO0 model=pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
C {devices/lab_pin.sym} 3620 90 0 1 {name=l125 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3580 120 0 0 {name=l126 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 3620 150 0 1 {name=l127 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 3620 120 0 1 {name=l128 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3600 230 0 0 {name=MO1 model=pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
C {devices/lab_pin.sym} 3620 200 0 1 {name=l129 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 3580 230 0 0 {name=l130 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 3620 260 0 1 {name=l131 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 3620 230 0 1 {name=l132 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3600 340 0 0 {name=MO2 model=pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
C {devices/lab_pin.sym} 3620 310 0 1 {name=l133 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 3580 340 0 0 {name=l134 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 3620 370 0 1 {name=l135 sig_type=std_logic lab=src}
C {devices/lab_pin.sym} 3620 340 0 1 {name=l136 sig_type=std_logic lab=vdd}