* tidal_memory: cascoded NMOS current memory and presets
.subckt tidal_memory vdd vss cal ref vbnc vcmp sample preset
* memory device, gm/I near 5.5 /V at 640 nA
XMM x    gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 mult=1 m=1
XMC cal  vbnc x   vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 mult=1 m=1
* hold capacitor, about 2 pF
XCH gate vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31 mf=1 m=1
* sample switch with half-size dummies on the gate side
XSN cal  sd  gate vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 mult=1 m=1
XSP cal  sb  gate vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 mult=1 m=1
XDN gate sb  gate vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 mult=1 m=1
XDP gate sd  gate vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 mult=1 m=1
* presets, matched for the compare node and its replica
XPCN cal vpd vcmp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 mult=1 m=1
XPCP cal vpb vcmp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 mult=1 m=1
XPRN ref vpd vcmp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 mult=1 m=1
XPRP ref vpb vcmp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 mult=1 m=1
* replica load for the compare node's own diffusion
XRC ref vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 mf=1 m=1
* control drivers, two inverters each
XI1N sb  sample vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 mult=1 m=1
XI1P sb  sample vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 mult=1 m=1
XI2N sd  sb     vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 mult=1 m=1
XI2P sd  sb     vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 mult=1 m=1
XI3N vpb preset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 mult=1 m=1
XI3P vpb preset vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 mult=1 m=1
XI4N vpd vpb    vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 mult=1 m=1
XI4P vpd vpb    vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 nf=1 mult=1 m=1
.ends
