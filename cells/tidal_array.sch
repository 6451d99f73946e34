v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tidal_array: PMOS unit current sources} -200 -260 0 0 0.5 0.5 {}
C {devices/iopin.sym} -100 0 0 0 {name=p1 lab=vdd}
C {devices/ipin.sym} -100 40 0 0 {name=p2 lab=vbp}
C {devices/iopin.sym} -100 80 0 0 {name=p3 lab=src_m[14]}
C {devices/iopin.sym} -100 120 0 0 {name=p4 lab=src_m[13]}
C {devices/iopin.sym} -100 160 0 0 {name=p5 lab=src_m[12]}
C {devices/iopin.sym} -100 200 0 0 {name=p6 lab=src_m[11]}
C {devices/iopin.sym} -100 240 0 0 {name=p7 lab=src_m[10]}
C {devices/iopin.sym} -100 280 0 0 {name=p8 lab=src_m[9]}
C {devices/iopin.sym} -100 320 0 0 {name=p9 lab=src_m[8]}
C {devices/iopin.sym} -100 360 0 0 {name=p10 lab=src_m[7]}
C {devices/iopin.sym} -100 400 0 0 {name=p11 lab=src_m[6]}
C {devices/iopin.sym} -100 440 0 0 {name=p12 lab=src_m[5]}
C {devices/iopin.sym} -100 480 0 0 {name=p13 lab=src_m[4]}
C {devices/iopin.sym} -100 520 0 0 {name=p14 lab=src_m[3]}
C {devices/iopin.sym} -100 560 0 0 {name=p15 lab=src_m[2]}
C {devices/iopin.sym} -100 600 0 0 {name=p16 lab=src_m[1]}
C {devices/iopin.sym} -100 640 0 0 {name=p17 lab=src_m[0]}
C {devices/iopin.sym} -100 680 0 0 {name=p18 lab=src_l[5]}
C {devices/iopin.sym} -100 720 0 0 {name=p19 lab=src_l[4]}
C {devices/iopin.sym} -100 760 0 0 {name=p20 lab=src_l[3]}
C {devices/iopin.sym} -100 800 0 0 {name=p21 lab=src_l[2]}
C {devices/iopin.sym} -100 840 0 0 {name=p22 lab=src_l[1]}
C {devices/iopin.sym} -100 880 0 0 {name=p23 lab=src_l[0]}
C {devices/iopin.sym} -100 920 0 0 {name=p24 lab=src_x}
T {unit W=0.5 L=20: 10 nA at |Vgs| near 1.0 V, sigma(I)/I 2.4 %} 160 0 0 0 0.3 0.3 {layer=11}
C {sky130_fd_pr/pfet_01v8.sym} 260 120 0 0 {name=MM0 model=pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=60 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 280 150 380 150 {lab=src_m[0]}
C {devices/lab_pin.sym} 380 150 0 1 {name=l1 sig_type=std_logic lab=src_m[0]}
N 240 120 200 120 {lab=vbp}
C {devices/lab_pin.sym} 200 120 0 0 {name=l2 sig_type=std_logic lab=vbp}
N 280 90 380 90 {lab=vdd}
C {devices/lab_pin.sym} 380 90 0 1 {name=l3 sig_type=std_logic lab=vdd}
N 280 120 380 120 {lab=vdd}
C {devices/lab_pin.sym} 380 120 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 260 230 0 0 {name=MM1 model=pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=60 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 280 260 380 260 {lab=src_m[1]}
C {devices/lab_pin.sym} 380 260 0 1 {name=l5 sig_type=std_logic lab=src_m[1]}
N 240 230 200 230 {lab=vbp}
C {devices/lab_pin.sym} 200 230 0 0 {name=l6 sig_type=std_logic lab=vbp}
N 280 200 380 200 {lab=vdd}
C {devices/lab_pin.sym} 380 200 0 1 {name=l7 sig_type=std_logic lab=vdd}
N 280 230 380 230 {lab=vdd}
C {devices/lab_pin.sym} 380 230 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 260 340 0 0 {name=MM2 model=pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=60 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 280 370 380 370 {lab=src_m[2]}
C {devices/lab_pin.sym} 380 370 0 1 {name=l9 sig_type=std_logic lab=src_m[2]}
N 240 340 200 340 {lab=vbp}
C {devices/lab_pin.sym} 200 340 0 0 {name=l10 sig_type=std_logic lab=vbp}
N 280 310 380 310 {lab=vdd}
C {devices/lab_pin.sym} 380 310 0 1 {name=l11 sig_type=std_logic lab=vdd}
N 280 340 380 340 {lab=vdd}
C {devices/lab_pin.sym} 380 340 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 260 450 0 0 {name=MM3 model=pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=60 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 280 480 380 480 {lab=src_m[3]}
C {devices/lab_pin.sym} 380 480 0 1 {name=l13 sig_type=std_logic lab=src_m[3]}
N 240 450 200 450 {lab=vbp}
C {devices/lab_pin.sym} 200 450 0 0 {name=l14 sig_type=std_logic lab=vbp}
N 280 420 380 420 {lab=vdd}
C {devices/lab_pin.sym} 380 420 0 1 {name=l15 sig_type=std_logic lab=vdd}
N 280 450 380 450 {lab=vdd}
C {devices/lab_pin.sym} 380 450 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 260 560 0 0 {name=MM4 model=pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=60 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 280 590 380 590 {lab=src_m[4]}
C {devices/lab_pin.sym} 380 590 0 1 {name=l17 sig_type=std_logic lab=src_m[4]}
N 240 560 200 560 {lab=vbp}
C {devices/lab_pin.sym} 200 560 0 0 {name=l18 sig_type=std_logic lab=vbp}
N 280 530 380 530 {lab=vdd}
C {devices/lab_pin.sym} 380 530 0 1 {name=l19 sig_type=std_logic lab=vdd}
N 280 560 380 560 {lab=vdd}
C {devices/lab_pin.sym} 380 560 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 260 670 0 0 {name=MM5 model=pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=60 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 280 700 380 700 {lab=src_m[5]}
C {devices/lab_pin.sym} 380 700 0 1 {name=l21 sig_type=std_logic lab=src_m[5]}
N 240 670 200 670 {lab=vbp}
C {devices/lab_pin.sym} 200 670 0 0 {name=l22 sig_type=std_logic lab=vbp}
N 280 640 380 640 {lab=vdd}
C {devices/lab_pin.sym} 380 640 0 1 {name=l23 sig_type=std_logic lab=vdd}
N 280 670 380 670 {lab=vdd}
C {devices/lab_pin.sym} 380 670 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 260 780 0 0 {name=MM6 model=pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=60 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 280 810 380 810 {lab=src_m[6]}
C {devices/lab_pin.sym} 380 810 0 1 {name=l25 sig_type=std_logic lab=src_m[6]}
N 240 780 200 780 {lab=vbp}
C {devices/lab_pin.sym} 200 780 0 0 {name=l26 sig_type=std_logic lab=vbp}
N 280 750 380 750 {lab=vdd}
C {devices/lab_pin.sym} 380 750 0 1 {name=l27 sig_type=std_logic lab=vdd}
N 280 780 380 780 {lab=vdd}
C {devices/lab_pin.sym} 380 780 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 260 890 0 0 {name=MM7 model=pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=60 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 280 920 380 920 {lab=src_m[7]}
C {devices/lab_pin.sym} 380 920 0 1 {name=l29 sig_type=std_logic lab=src_m[7]}
N 240 890 200 890 {lab=vbp}
C {devices/lab_pin.sym} 200 890 0 0 {name=l30 sig_type=std_logic lab=vbp}
N 280 860 380 860 {lab=vdd}
C {devices/lab_pin.sym} 380 860 0 1 {name=l31 sig_type=std_logic lab=vdd}
N 280 890 380 890 {lab=vdd}
C {devices/lab_pin.sym} 380 890 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 740 120 0 0 {name=MM8 model=pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=60 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 760 150 860 150 {lab=src_m[8]}
C {devices/lab_pin.sym} 860 150 0 1 {name=l33 sig_type=std_logic lab=src_m[8]}
N 720 120 680 120 {lab=vbp}
C {devices/lab_pin.sym} 680 120 0 0 {name=l34 sig_type=std_logic lab=vbp}
N 760 90 860 90 {lab=vdd}
C {devices/lab_pin.sym} 860 90 0 1 {name=l35 sig_type=std_logic lab=vdd}
N 760 120 860 120 {lab=vdd}
C {devices/lab_pin.sym} 860 120 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 740 230 0 0 {name=MM9 model=pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=60 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 760 260 860 260 {lab=src_m[9]}
C {devices/lab_pin.sym} 860 260 0 1 {name=l37 sig_type=std_logic lab=src_m[9]}
N 720 230 680 230 {lab=vbp}
C {devices/lab_pin.sym} 680 230 0 0 {name=l38 sig_type=std_logic lab=vbp}
N 760 200 860 200 {lab=vdd}
C {devices/lab_pin.sym} 860 200 0 1 {name=l39 sig_type=std_logic lab=vdd}
N 760 230 860 230 {lab=vdd}
C {devices/lab_pin.sym} 860 230 0 1 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 740 340 0 0 {name=MM10 model=pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=60 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 760 370 860 370 {lab=src_m[10]}
C {devices/lab_pin.sym} 860 370 0 1 {name=l41 sig_type=std_logic lab=src_m[10]}
N 720 340 680 340 {lab=vbp}
C {devices/lab_pin.sym} 680 340 0 0 {name=l42 sig_type=std_logic lab=vbp}
N 760 310 860 310 {lab=vdd}
C {devices/lab_pin.sym} 860 310 0 1 {name=l43 sig_type=std_logic lab=vdd}
N 760 340 860 340 {lab=vdd}
C {devices/lab_pin.sym} 860 340 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 740 450 0 0 {name=MM11 model=pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=60 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 760 480 860 480 {lab=src_m[11]}
C {devices/lab_pin.sym} 860 480 0 1 {name=l45 sig_type=std_logic lab=src_m[11]}
N 720 450 680 450 {lab=vbp}
C {devices/lab_pin.sym} 680 450 0 0 {name=l46 sig_type=std_logic lab=vbp}
N 760 420 860 420 {lab=vdd}
C {devices/lab_pin.sym} 860 420 0 1 {name=l47 sig_type=std_logic lab=vdd}
N 760 450 860 450 {lab=vdd}
C {devices/lab_pin.sym} 860 450 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 740 560 0 0 {name=MM12 model=pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=60 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 760 590 860 590 {lab=src_m[12]}
C {devices/lab_pin.sym} 860 590 0 1 {name=l49 sig_type=std_logic lab=src_m[12]}
N 720 560 680 560 {lab=vbp}
C {devices/lab_pin.sym} 680 560 0 0 {name=l50 sig_type=std_logic lab=vbp}
N 760 530 860 530 {lab=vdd}
C {devices/lab_pin.sym} 860 530 0 1 {name=l51 sig_type=std_logic lab=vdd}
N 760 560 860 560 {lab=vdd}
C {devices/lab_pin.sym} 860 560 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 740 670 0 0 {name=MM13 model=pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=60 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 760 700 860 700 {lab=src_m[13]}
C {devices/lab_pin.sym} 860 700 0 1 {name=l53 sig_type=std_logic lab=src_m[13]}
N 720 670 680 670 {lab=vbp}
C {devices/lab_pin.sym} 680 670 0 0 {name=l54 sig_type=std_logic lab=vbp}
N 760 640 860 640 {lab=vdd}
C {devices/lab_pin.sym} 860 640 0 1 {name=l55 sig_type=std_logic lab=vdd}
N 760 670 860 670 {lab=vdd}
C {devices/lab_pin.sym} 860 670 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 740 780 0 0 {name=MM14 model=pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=60 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 760 810 860 810 {lab=src_m[14]}
C {devices/lab_pin.sym} 860 810 0 1 {name=l57 sig_type=std_logic lab=src_m[14]}
N 720 780 680 780 {lab=vbp}
C {devices/lab_pin.sym} 680 780 0 0 {name=l58 sig_type=std_logic lab=vbp}
N 760 750 860 750 {lab=vdd}
C {devices/lab_pin.sym} 860 750 0 1 {name=l59 sig_type=std_logic lab=vdd}
N 760 780 860 780 {lab=vdd}
C {devices/lab_pin.sym} 860 780 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {binary LSB bits} 1120 0 0 0 0.3 0.3 {layer=11}
C {sky130_fd_pr/pfet_01v8.sym} 1220 120 0 0 {name=ML0 model=pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 1240 150 1340 150 {lab=src_l[0]}
C {devices/lab_pin.sym} 1340 150 0 1 {name=l61 sig_type=std_logic lab=src_l[0]}
N 1200 120 1160 120 {lab=vbp}
C {devices/lab_pin.sym} 1160 120 0 0 {name=l62 sig_type=std_logic lab=vbp}
N 1240 90 1340 90 {lab=vdd}
C {devices/lab_pin.sym} 1340 90 0 1 {name=l63 sig_type=std_logic lab=vdd}
N 1240 120 1340 120 {lab=vdd}
C {devices/lab_pin.sym} 1340 120 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1220 230 0 0 {name=ML1 model=pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=2 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 1240 260 1340 260 {lab=src_l[1]}
C {devices/lab_pin.sym} 1340 260 0 1 {name=l65 sig_type=std_logic lab=src_l[1]}
N 1200 230 1160 230 {lab=vbp}
C {devices/lab_pin.sym} 1160 230 0 0 {name=l66 sig_type=std_logic lab=vbp}
N 1240 200 1340 200 {lab=vdd}
C {devices/lab_pin.sym} 1340 200 0 1 {name=l67 sig_type=std_logic lab=vdd}
N 1240 230 1340 230 {lab=vdd}
C {devices/lab_pin.sym} 1340 230 0 1 {name=l68 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1220 340 0 0 {name=ML2 model=pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=4 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 1240 370 1340 370 {lab=src_l[2]}
C {devices/lab_pin.sym} 1340 370 0 1 {name=l69 sig_type=std_logic lab=src_l[2]}
N 1200 340 1160 340 {lab=vbp}
C {devices/lab_pin.sym} 1160 340 0 0 {name=l70 sig_type=std_logic lab=vbp}
N 1240 310 1340 310 {lab=vdd}
C {devices/lab_pin.sym} 1340 310 0 1 {name=l71 sig_type=std_logic lab=vdd}
N 1240 340 1340 340 {lab=vdd}
C {devices/lab_pin.sym} 1340 340 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1220 450 0 0 {name=ML3 model=pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=8 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 1240 480 1340 480 {lab=src_l[3]}
C {devices/lab_pin.sym} 1340 480 0 1 {name=l73 sig_type=std_logic lab=src_l[3]}
N 1200 450 1160 450 {lab=vbp}
C {devices/lab_pin.sym} 1160 450 0 0 {name=l74 sig_type=std_logic lab=vbp}
N 1240 420 1340 420 {lab=vdd}
C {devices/lab_pin.sym} 1340 420 0 1 {name=l75 sig_type=std_logic lab=vdd}
N 1240 450 1340 450 {lab=vdd}
C {devices/lab_pin.sym} 1340 450 0 1 {name=l76 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1220 560 0 0 {name=ML4 model=pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=16 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 1240 590 1340 590 {lab=src_l[4]}
C {devices/lab_pin.sym} 1340 590 0 1 {name=l77 sig_type=std_logic lab=src_l[4]}
N 1200 560 1160 560 {lab=vbp}
C {devices/lab_pin.sym} 1160 560 0 0 {name=l78 sig_type=std_logic lab=vbp}
N 1240 530 1340 530 {lab=vdd}
C {devices/lab_pin.sym} 1340 530 0 1 {name=l79 sig_type=std_logic lab=vdd}
N 1240 560 1340 560 {lab=vdd}
C {devices/lab_pin.sym} 1340 560 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1220 670 0 0 {name=ML5 model=pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=32 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 1240 700 1340 700 {lab=src_l[5]}
C {devices/lab_pin.sym} 1340 700 0 1 {name=l81 sig_type=std_logic lab=src_l[5]}
N 1200 670 1160 670 {lab=vbp}
C {devices/lab_pin.sym} 1160 670 0 0 {name=l82 sig_type=std_logic lab=vbp}
N 1240 640 1340 640 {lab=vdd}
C {devices/lab_pin.sym} 1340 640 0 1 {name=l83 sig_type=std_logic lab=vdd}
N 1240 670 1340 670 {lab=vdd}
C {devices/lab_pin.sym} 1340 670 0 1 {name=l84 sig_type=std_logic lab=vdd}
T {extra source, one unit at four times the area} 1600 0 0 0 0.3 0.3 {layer=11}
C {sky130_fd_pr/pfet_01v8.sym} 1700 120 0 0 {name=MX0 model=pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 1720 150 1820 150 {lab=src_x}
C {devices/lab_pin.sym} 1820 150 0 1 {name=l85 sig_type=std_logic lab=src_x}
N 1680 120 1640 120 {lab=vbp}
C {devices/lab_pin.sym} 1640 120 0 0 {name=l86 sig_type=std_logic lab=vbp}
N 1720 90 1820 90 {lab=xa}
C {devices/lab_pin.sym} 1820 90 0 1 {name=l87 sig_type=std_logic lab=xa}
N 1720 120 1820 120 {lab=vdd}
C {devices/lab_pin.sym} 1820 120 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1700 230 0 0 {name=MX1 model=pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 1720 260 1820 260 {lab=xa}
C {devices/lab_pin.sym} 1820 260 0 1 {name=l89 sig_type=std_logic lab=xa}
N 1680 230 1640 230 {lab=vbp}
C {devices/lab_pin.sym} 1640 230 0 0 {name=l90 sig_type=std_logic lab=vbp}
N 1720 200 1820 200 {lab=vdd}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l91 sig_type=std_logic lab=vdd}
N 1720 230 1820 230 {lab=vdd}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1700 340 0 0 {name=MX2 model=pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 1720 370 1820 370 {lab=src_x}
C {devices/lab_pin.sym} 1820 370 0 1 {name=l93 sig_type=std_logic lab=src_x}
N 1680 340 1640 340 {lab=vbp}
C {devices/lab_pin.sym} 1640 340 0 0 {name=l94 sig_type=std_logic lab=vbp}
N 1720 310 1820 310 {lab=xb}
C {devices/lab_pin.sym} 1820 310 0 1 {name=l95 sig_type=std_logic lab=xb}
N 1720 340 1820 340 {lab=vdd}
C {devices/lab_pin.sym} 1820 340 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1700 450 0 0 {name=MX3 model=pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 1720 480 1820 480 {lab=xb}
C {devices/lab_pin.sym} 1820 480 0 1 {name=l97 sig_type=std_logic lab=xb}
N 1680 450 1640 450 {lab=vbp}
C {devices/lab_pin.sym} 1640 450 0 0 {name=l98 sig_type=std_logic lab=vbp}
N 1720 420 1820 420 {lab=vdd}
C {devices/lab_pin.sym} 1820 420 0 1 {name=l99 sig_type=std_logic lab=vdd}
N 1720 450 1820 450 {lab=vdd}
C {devices/lab_pin.sym} 1820 450 0 1 {name=l100 sig_type=std_logic lab=vdd}
T {half trim step, eight units in series for 1.25 nA} 2080 0 0 0 0.3 0.3 {layer=11}
C {sky130_fd_pr/pfet_01v8.sym} 2180 120 0 0 {name=MH0 model=pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 2200 150 2300 150 {lab=src_x}
C {devices/lab_pin.sym} 2300 150 0 1 {name=l101 sig_type=std_logic lab=src_x}
N 2160 120 2120 120 {lab=vbp}
C {devices/lab_pin.sym} 2120 120 0 0 {name=l102 sig_type=std_logic lab=vbp}
N 2200 90 2300 90 {lab=h1}
C {devices/lab_pin.sym} 2300 90 0 1 {name=l103 sig_type=std_logic lab=h1}
N 2200 120 2300 120 {lab=vdd}
C {devices/lab_pin.sym} 2300 120 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2180 230 0 0 {name=MH1 model=pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 2200 260 2300 260 {lab=h1}
C {devices/lab_pin.sym} 2300 260 0 1 {name=l105 sig_type=std_logic lab=h1}
N 2160 230 2120 230 {lab=vbp}
C {devices/lab_pin.sym} 2120 230 0 0 {name=l106 sig_type=std_logic lab=vbp}
N 2200 200 2300 200 {lab=h2}
C {devices/lab_pin.sym} 2300 200 0 1 {name=l107 sig_type=std_logic lab=h2}
N 2200 230 2300 230 {lab=vdd}
C {devices/lab_pin.sym} 2300 230 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2180 340 0 0 {name=MH2 model=pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 2200 370 2300 370 {lab=h2}
C {devices/lab_pin.sym} 2300 370 0 1 {name=l109 sig_type=std_logic lab=h2}
N 2160 340 2120 340 {lab=vbp}
C {devices/lab_pin.sym} 2120 340 0 0 {name=l110 sig_type=std_logic lab=vbp}
N 2200 310 2300 310 {lab=h3}
C {devices/lab_pin.sym} 2300 310 0 1 {name=l111 sig_type=std_logic lab=h3}
N 2200 340 2300 340 {lab=vdd}
C {devices/lab_pin.sym} 2300 340 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2180 450 0 0 {name=MH3 model=pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 2200 480 2300 480 {lab=h3}
C {devices/lab_pin.sym} 2300 480 0 1 {name=l113 sig_type=std_logic lab=h3}
N 2160 450 2120 450 {lab=vbp}
C {devices/lab_pin.sym} 2120 450 0 0 {name=l114 sig_type=std_logic lab=vbp}
N 2200 420 2300 420 {lab=h4}
C {devices/lab_pin.sym} 2300 420 0 1 {name=l115 sig_type=std_logic lab=h4}
N 2200 450 2300 450 {lab=vdd}
C {devices/lab_pin.sym} 2300 450 0 1 {name=l116 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2180 560 0 0 {name=MH4 model=pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 2200 590 2300 590 {lab=h4}
C {devices/lab_pin.sym} 2300 590 0 1 {name=l117 sig_type=std_logic lab=h4}
N 2160 560 2120 560 {lab=vbp}
C {devices/lab_pin.sym} 2120 560 0 0 {name=l118 sig_type=std_logic lab=vbp}
N 2200 530 2300 530 {lab=h5}
C {devices/lab_pin.sym} 2300 530 0 1 {name=l119 sig_type=std_logic lab=h5}
N 2200 560 2300 560 {lab=vdd}
C {devices/lab_pin.sym} 2300 560 0 1 {name=l120 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2180 670 0 0 {name=MH5 model=pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 2200 700 2300 700 {lab=h5}
C {devices/lab_pin.sym} 2300 700 0 1 {name=l121 sig_type=std_logic lab=h5}
N 2160 670 2120 670 {lab=vbp}
C {devices/lab_pin.sym} 2120 670 0 0 {name=l122 sig_type=std_logic lab=vbp}
N 2200 640 2300 640 {lab=h6}
C {devices/lab_pin.sym} 2300 640 0 1 {name=l123 sig_type=std_logic lab=h6}
N 2200 670 2300 670 {lab=vdd}
C {devices/lab_pin.sym} 2300 670 0 1 {name=l124 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2180 780 0 0 {name=MH6 model=pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 2200 810 2300 810 {lab=h6}
C {devices/lab_pin.sym} 2300 810 0 1 {name=l125 sig_type=std_logic lab=h6}
N 2160 780 2120 780 {lab=vbp}
C {devices/lab_pin.sym} 2120 780 0 0 {name=l126 sig_type=std_logic lab=vbp}
N 2200 750 2300 750 {lab=h7}
C {devices/lab_pin.sym} 2300 750 0 1 {name=l127 sig_type=std_logic lab=h7}
N 2200 780 2300 780 {lab=vdd}
C {devices/lab_pin.sym} 2300 780 0 1 {name=l128 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2180 890 0 0 {name=MH7 model=pfet_01v8 W=0.5 L=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nf=1 mult=1 format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps mult=@mult m=@mult" spiceprefix=X}
N 2200 920 2300 920 {lab=h7}
C {devices/lab_pin.sym} 2300 920 0 1 {name=l129 sig_type=std_logic lab=h7}
N 2160 890 2120 890 {lab=vbp}
C {devices/lab_pin.sym} 2120 890 0 0 {name=l130 sig_type=std_logic lab=vbp}
N 2200 860 2300 860 {lab=vdd}
C {devices/lab_pin.sym} 2300 860 0 1 {name=l131 sig_type=std_logic lab=vdd}
N 2200 890 2300 890 {lab=vdd}
C {devices/lab_pin.sym} 2300 890 0 1 {name=l132 sig_type=std_logic lab=vdd}
