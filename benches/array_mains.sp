TIDAL array: spread of the main sources at one gate voltage
* ======================================================================
* array_mains.sp  main source spread at fixed vbp and drain voltage
* ======================================================================

* ----------------------------------------------------------------------
* supply and gate bias
* ----------------------------------------------------------------------
* vbp comes from a 60-unit diode outside the array, so every corner runs
* the units near 10 nA. Its own mismatch is common to all 15 mains.
Vdd   vdd 0 {vdd}
Ibias vbp 0 600n
XMdiode vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=20 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=60 m=60

* ----------------------------------------------------------------------
* array, every drain held at the cascode source level
* ----------------------------------------------------------------------
Vdrain drain 0 {vdd - 0.6}
Xarray vdd vbp d_m14 d_m13 d_m12 d_m11 d_m10 d_m9 d_m8 d_m7 d_m6 d_m5 d_m4 d_m3 d_m2 d_m1 d_m0 d_l5 d_l4 d_l3 d_l2 d_l1 d_l0 d_x tidal_array
Vm0  d_m0  drain 0
Vm1  d_m1  drain 0
Vm2  d_m2  drain 0
Vm3  d_m3  drain 0
Vm4  d_m4  drain 0
Vm5  d_m5  drain 0
Vm6  d_m6  drain 0
Vm7  d_m7  drain 0
Vm8  d_m8  drain 0
Vm9  d_m9  drain 0
Vm10 d_m10 drain 0
Vm11 d_m11 drain 0
Vm12 d_m12 drain 0
Vm13 d_m13 drain 0
Vm14 d_m14 drain 0
Vl5  d_l5  drain 0
Vl4  d_l4  drain 0
Vl3  d_l3  drain 0
Vl2  d_l2  drain 0
Vl1  d_l1  drain 0
Vl0  d_l0  drain 0
Vx   d_x   drain 0

.control
set num_threads=1
op

* ----------------------------------------------------------------------
* mains against their mean, in LSB of one sixtieth of a main
* ----------------------------------------------------------------------
let main = vector(15)
let k = 0
while k < 15
  let main[k] = abs(i(Vm$&k))
  let k = k + 1
end
let mean_a = mean(main)
let lsb = mean_a / 60
let high_lsb = (vecmax(main) - mean_a) / lsb
let low_lsb = (mean_a - vecmin(main)) / lsb
let spread_lsb = high_lsb
if low_lsb > spread_lsb
  let spread_lsb = low_lsb
end
let unit_na = lsb * 1e9
let lsb_array = abs(i(Vl0) + i(Vl1) + i(Vl2) + i(Vl3) + i(Vl4) + i(Vl5)) / lsb
let extra_lsb = abs(i(Vx)) / lsb
echo "unit_na = $&unit_na"
echo "high_lsb = $&high_lsb"
echo "low_lsb = $&low_lsb"
echo "spread_lsb = $&spread_lsb"
echo "lsb_array_lsb = $&lsb_array"
echo "extra_lsb = $&extra_lsb"
.endc
.end
