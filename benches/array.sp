TIDAL array: trim range to spare, reference and carry step
* ======================================================================
* array.sp  every cell of the array in one operating point
* ======================================================================

* ----------------------------------------------------------------------
* supply, reference and bias
* ----------------------------------------------------------------------
Vdd  vdd  0 {vdd}
Iref 0 iref 1u
Rref iref 0 100Meg
Xbias vdd 0 iref vbp vbc vbnc vcmp tidal_bias

* ----------------------------------------------------------------------
* array and trim DACs on one shared code, dumped to ground
* ----------------------------------------------------------------------
Xarray vdd vbp src_m14 src_m13 src_m12 src_m11 src_m10 src_m9 src_m8 src_m7 src_m6 src_m5 src_m4 src_m3 src_m2 src_m1 src_m0 src_l5 src_l4 src_l3 src_l2 src_l1 src_l0 src_x tidal_array
Xtrim0  vdd vbp src_m0  0 t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 tidal_trim
Xtrim1  vdd vbp src_m1  0 t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 tidal_trim
Xtrim2  vdd vbp src_m2  0 t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 tidal_trim
Xtrim3  vdd vbp src_m3  0 t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 tidal_trim
Xtrim4  vdd vbp src_m4  0 t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 tidal_trim
Xtrim5  vdd vbp src_m5  0 t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 tidal_trim
Xtrim6  vdd vbp src_m6  0 t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 tidal_trim
Xtrim7  vdd vbp src_m7  0 t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 tidal_trim
Xtrim8  vdd vbp src_m8  0 t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 tidal_trim
Xtrim9  vdd vbp src_m9  0 t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 tidal_trim
Xtrim10 vdd vbp src_m10 0 t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 tidal_trim
Xtrim11 vdd vbp src_m11 0 t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 tidal_trim
Xtrim12 vdd vbp src_m12 0 t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 tidal_trim
Xtrim13 vdd vbp src_m13 0 t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 tidal_trim
Xtrim14 vdd vbp src_m14 0 t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 tidal_trim

* ----------------------------------------------------------------------
* steering, each cell to its own source at the compare level
* ----------------------------------------------------------------------
Xsw_m0  vdd 0 vbc src_m0  meas_m0  0 0 hi 0 tidal_switch
Xsw_m1  vdd 0 vbc src_m1  meas_m1  0 0 hi 0 tidal_switch
Xsw_m2  vdd 0 vbc src_m2  meas_m2  0 0 hi 0 tidal_switch
Xsw_m3  vdd 0 vbc src_m3  meas_m3  0 0 hi 0 tidal_switch
Xsw_m4  vdd 0 vbc src_m4  meas_m4  0 0 hi 0 tidal_switch
Xsw_m5  vdd 0 vbc src_m5  meas_m5  0 0 hi 0 tidal_switch
Xsw_m6  vdd 0 vbc src_m6  meas_m6  0 0 hi 0 tidal_switch
Xsw_m7  vdd 0 vbc src_m7  meas_m7  0 0 hi 0 tidal_switch
Xsw_m8  vdd 0 vbc src_m8  meas_m8  0 0 hi 0 tidal_switch
Xsw_m9  vdd 0 vbc src_m9  meas_m9  0 0 hi 0 tidal_switch
Xsw_m10 vdd 0 vbc src_m10 meas_m10 0 0 hi 0 tidal_switch
Xsw_m11 vdd 0 vbc src_m11 meas_m11 0 0 hi 0 tidal_switch
Xsw_m12 vdd 0 vbc src_m12 meas_m12 0 0 hi 0 tidal_switch
Xsw_m13 vdd 0 vbc src_m13 meas_m13 0 0 hi 0 tidal_switch
Xsw_m14 vdd 0 vbc src_m14 meas_m14 0 0 hi 0 tidal_switch
* binary and extra cascodes sized as in the core
Xsw_l0  vdd 0 vbc src_l0  meas_l0  0 0 hi 0 tidal_switch_lsb wc=0.95 lc=7.6
Xsw_l1  vdd 0 vbc src_l1  meas_l1  0 0 hi 0 tidal_switch_lsb wc=1.05 lc=4.2
Xsw_l2  vdd 0 vbc src_l2  meas_l2  0 0 hi 0 tidal_switch_lsb wc=1.05 lc=2.1
Xsw_l3  vdd 0 vbc src_l3  meas_l3  0 0 hi 0 tidal_switch_lsb wc=1.25 lc=1.25
Xsw_l4  vdd 0 vbc src_l4  meas_l4  0 0 hi 0 tidal_switch_lsb wc=1.6 lc=0.8
Xsw_l5  vdd 0 vbc src_l5  meas_l5  0 0 hi 0 tidal_switch_lsb wc=2.4 lc=0.6
Xsw_x   vdd 0 vbc src_x   meas_x   0 0 hi 0 tidal_switch_lsb wc=1 lc=7.1

* compare node level, as the memory holds it while sampling
Vmeas_m0  meas_m0  0 {0.53*vdd}
Vmeas_m1  meas_m1  0 {0.53*vdd}
Vmeas_m2  meas_m2  0 {0.53*vdd}
Vmeas_m3  meas_m3  0 {0.53*vdd}
Vmeas_m4  meas_m4  0 {0.53*vdd}
Vmeas_m5  meas_m5  0 {0.53*vdd}
Vmeas_m6  meas_m6  0 {0.53*vdd}
Vmeas_m7  meas_m7  0 {0.53*vdd}
Vmeas_m8  meas_m8  0 {0.53*vdd}
Vmeas_m9  meas_m9  0 {0.53*vdd}
Vmeas_m10 meas_m10 0 {0.53*vdd}
Vmeas_m11 meas_m11 0 {0.53*vdd}
Vmeas_m12 meas_m12 0 {0.53*vdd}
Vmeas_m13 meas_m13 0 {0.53*vdd}
Vmeas_m14 meas_m14 0 {0.53*vdd}
Vmeas_l0  meas_l0  0 {0.53*vdd}
Vmeas_l1  meas_l1  0 {0.53*vdd}
Vmeas_l2  meas_l2  0 {0.53*vdd}
Vmeas_l3  meas_l3  0 {0.53*vdd}
Vmeas_l4  meas_l4  0 {0.53*vdd}
Vmeas_l5  meas_l5  0 {0.53*vdd}
Vmeas_x   meas_x   0 {0.53*vdd}

* gate load probe, idle in the operating points
Iprobe 0 vbp dc 0 ac 1

* ----------------------------------------------------------------------
* controls, trim code 0
* ----------------------------------------------------------------------
Vhi  hi  0 {vdd}
Vt0  t0  0 0
Vtb0 tb0 0 {vdd}
Vt1  t1  0 0
Vtb1 tb1 0 {vdd}
Vt2  t2  0 0
Vtb2 tb2 0 {vdd}
Vt3  t3  0 0
Vtb3 tb3 0 {vdd}
Vt4  t4  0 0
Vtb4 tb4 0 {vdd}

.control
set num_threads=1

* Results live in the const plot, so they outlast each op.
let high = 0
let main = vector(15)
let code15 = vector(15)
let bit = vector(6)
let lsb_array = 0
let reference = 0
let lsb = 0
let unit_main = 0
let drain_main = 0
let drain_offset = 0
let extra_lsb = 0
let reference_lsb = 0
let weight_main_pct = 0
let cell_main = 0
let cell_range = 0
let range_sum = 0
let trim_step_lsb = 0
let need = 0
let spare = 100
let trim_spare_lsb = 0
let carry = 0
let carry_error_lsb = 0
let carry_worst_lsb = 0
let vbp_cap_pf = 0
let k = 0
let b = 0

* ----------------------------------------------------------------------
* trim code 0: mains, binary bits and reference
* ----------------------------------------------------------------------
op
let high = v(vdd)
let k = 0
while k < 15
  let main[k] = i(Vmeas_m$&k)
  let unit_main = unit_main + main[k] / 900
  let drain_main = drain_main + v(src_m$&k) / 15
  let k = k + 1
end
let b = 0
while b < 6
  let bit[b] = i(Vmeas_l$&b)
  let lsb_array = lsb_array + bit[b]
  let b = b + 1
end
let reference = lsb_array + i(Vmeas_x)
let lsb = lsb_array / 63
let extra_lsb = i(Vmeas_x) / lsb
let reference_lsb = reference / lsb
echo "reference_lsb = $&reference_lsb"
echo "extra_lsb = $&extra_lsb"

* Each binary bit against its ideal weight in units of the mains' mean
* unit, and the mains' mean unit against the binary array's mean unit.
let b = 0
while b < 6
  let drain_offset = 1000 * (v(src_l$&b) - drain_main)
  echo "bit $&b drain_offset_mv $&drain_offset"
  let b = b + 1
end
let weight_b0_pct = 100 * (bit[0] / unit_main - 1)
let weight_b1_pct = 100 * (bit[1] / (2 * unit_main) - 1)
let weight_b2_pct = 100 * (bit[2] / (4 * unit_main) - 1)
let weight_b3_pct = 100 * (bit[3] / (8 * unit_main) - 1)
let weight_b4_pct = 100 * (bit[4] / (16 * unit_main) - 1)
let weight_b5_pct = 100 * (bit[5] / (32 * unit_main) - 1)
echo "weight_b0_pct = $&weight_b0_pct"
echo "weight_b1_pct = $&weight_b1_pct"
echo "weight_b2_pct = $&weight_b2_pct"
echo "weight_b3_pct = $&weight_b3_pct"
echo "weight_b4_pct = $&weight_b4_pct"
echo "weight_b5_pct = $&weight_b5_pct"
let weight_main_pct = 100 * (unit_main / lsb - 1)
let drain_offset = 1000 * (v(src_x) - drain_main)
echo "weight_main_pct = $&weight_main_pct"
echo "main drain_v $&drain_main"
echo "extra drain_offset_mv $&drain_offset"

* ----------------------------------------------------------------------
* trim code 31: range of every cell
* ----------------------------------------------------------------------
let b = 0
while b < 5
  alter Vt$&b dc = $&high
  alter Vtb$&b dc = 0
  let b = b + 1
end
op
let k = 0
while k < 15
  let cell_main = main[k]
  let cell_range = (i(Vmeas_m$&k) - cell_main) / lsb
  let range_sum = range_sum + cell_range
  let need = reference_lsb - cell_main / lsb
  echo "cell $&k main_a $&cell_main need_lsb $&need range_lsb $&cell_range"
  if need < spare
    let spare = need
  end
  if cell_range - need < spare
    let spare = cell_range - need
  end
  let k = k + 1
end
let trim_spare_lsb = spare
let trim_step_lsb = range_sum / (15 * 31)
echo "trim_spare_lsb = $&trim_spare_lsb"
echo "trim_step_lsb = $&trim_step_lsb"

* ----------------------------------------------------------------------
* trim codes 15 and 16: carry step of every cell
* ----------------------------------------------------------------------
alter Vt4 dc = 0
alter Vtb4 dc = $&high
op
let k = 0
while k < 15
  let code15[k] = i(Vmeas_m$&k)
  let k = k + 1
end

let b = 0
while b < 4
  alter Vt$&b dc = 0
  alter Vtb$&b dc = $&high
  let b = b + 1
end
alter Vt4 dc = $&high
alter Vtb4 dc = 0
op
let k = 0
while k < 15
  let carry = (i(Vmeas_m$&k) - code15[k]) / lsb - 0.25
  if k = 0
    let carry_error_lsb = carry
  end
  if abs(carry) > abs(carry_worst_lsb)
    let carry_worst_lsb = carry
  end
  let k = k + 1
end
echo "carry_error_lsb = $&carry_error_lsb"
echo "carry_worst_lsb = $&carry_worst_lsb"

* ----------------------------------------------------------------------
* capacitance on vbp, from its admittance at 1 MHz
* ----------------------------------------------------------------------
ac lin 1 1Meg 1Meg
let vbp_cap_pf = 1e12 * imag(1 / v(vbp)) / (2 * pi * 1e6)
echo "vbp_cap_pf = $&vbp_cap_pf"
.endc
.end
