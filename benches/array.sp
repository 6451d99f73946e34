TIDAL array: trim range to spare, reference and carry step

* ----------------------------------------------------------------------
* supply, reference and bias
* ----------------------------------------------------------------------
Vdd  vdd  0 {vdd}
Iref 0 iref 1u
Rref iref 0 100Meg
Xbias vdd 0 iref vbp vbc vbnc vcmp tidal_bias

* ----------------------------------------------------------------------
* array, trim DACs on one shared code, steering into the compare level
* ----------------------------------------------------------------------
Xarray vdd vbp src_m14 src_m13 src_m12 src_m11 src_m10 src_m9 src_m8 src_m7 src_m6 src_m5 src_m4 src_m3 src_m2 src_m1 src_m0 src_l5 src_l4 src_l3 src_l2 src_l1 src_l0 src_x tidal_array
Xtrim0 vdd vbp src_m0 0 t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 tidal_trim
Xtrim1 vdd vbp src_m1 0 t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 tidal_trim
Xtrim2 vdd vbp src_m2 0 t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 tidal_trim
Xtrim3 vdd vbp src_m3 0 t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 tidal_trim
Xtrim4 vdd vbp src_m4 0 t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 tidal_trim
Xtrim5 vdd vbp src_m5 0 t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 tidal_trim
Xtrim6 vdd vbp src_m6 0 t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 tidal_trim
Xtrim7 vdd vbp src_m7 0 t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 tidal_trim
Xtrim8 vdd vbp src_m8 0 t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 tidal_trim
Xtrim9 vdd vbp src_m9 0 t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 tidal_trim
Xtrim10 vdd vbp src_m10 0 t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 tidal_trim
Xtrim11 vdd vbp src_m11 0 t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 tidal_trim
Xtrim12 vdd vbp src_m12 0 t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 tidal_trim
Xtrim13 vdd vbp src_m13 0 t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 tidal_trim
Xtrim14 vdd vbp src_m14 0 t4 t3 t2 t1 t0 tb4 tb3 tb2 tb1 tb0 tidal_trim
Xsw_m0 vdd 0 vbc src_m0 meas 0 0 on0 0 tidal_switch
Xsw_m1 vdd 0 vbc src_m1 meas 0 0 on1 0 tidal_switch
Xsw_m2 vdd 0 vbc src_m2 meas 0 0 on2 0 tidal_switch
Xsw_m3 vdd 0 vbc src_m3 meas 0 0 on3 0 tidal_switch
Xsw_m4 vdd 0 vbc src_m4 meas 0 0 on4 0 tidal_switch
Xsw_m5 vdd 0 vbc src_m5 meas 0 0 on5 0 tidal_switch
Xsw_m6 vdd 0 vbc src_m6 meas 0 0 on6 0 tidal_switch
Xsw_m7 vdd 0 vbc src_m7 meas 0 0 on7 0 tidal_switch
Xsw_m8 vdd 0 vbc src_m8 meas 0 0 on8 0 tidal_switch
Xsw_m9 vdd 0 vbc src_m9 meas 0 0 on9 0 tidal_switch
Xsw_m10 vdd 0 vbc src_m10 meas 0 0 on10 0 tidal_switch
Xsw_m11 vdd 0 vbc src_m11 meas 0 0 on11 0 tidal_switch
Xsw_m12 vdd 0 vbc src_m12 meas 0 0 on12 0 tidal_switch
Xsw_m13 vdd 0 vbc src_m13 meas 0 0 on13 0 tidal_switch
Xsw_m14 vdd 0 vbc src_m14 meas 0 0 on14 0 tidal_switch
Xsw_l0 vdd 0 vbc src_l0 meas 0 0 on15 0 tidal_switch
Xsw_l1 vdd 0 vbc src_l1 meas 0 0 on16 0 tidal_switch
Xsw_l2 vdd 0 vbc src_l2 meas 0 0 on17 0 tidal_switch
Xsw_l3 vdd 0 vbc src_l3 meas 0 0 on18 0 tidal_switch
Xsw_l4 vdd 0 vbc src_l4 meas 0 0 on19 0 tidal_switch
Xsw_l5 vdd 0 vbc src_l5 meas 0 0 on20 0 tidal_switch
Xsw_x vdd 0 vbc src_x meas 0 0 on21 0 tidal_switch

* compare node level, as the memory holds it while sampling
Vmeas meas 0 {0.53*vdd}

* ----------------------------------------------------------------------
* controls
* ----------------------------------------------------------------------
Von0 on0 0 0
Von1 on1 0 0
Von2 on2 0 0
Von3 on3 0 0
Von4 on4 0 0
Von5 on5 0 0
Von6 on6 0 0
Von7 on7 0 0
Von8 on8 0 0
Von9 on9 0 0
Von10 on10 0 0
Von11 on11 0 0
Von12 on12 0 0
Von13 on13 0 0
Von14 on14 0 0
Von15 on15 0 0
Von16 on16 0 0
Von17 on17 0 0
Von18 on18 0 0
Von19 on19 0 0
Von20 on20 0 0
Von21 on21 0 0
Vt0 t0 0 0
Vtb0 tb0 0 {vdd}
Vt1 t1 0 0
Vtb1 tb1 0 {vdd}
Vt2 t2 0 0
Vtb2 tb2 0 {vdd}
Vt3 t3 0 0
Vtb3 tb3 0 {vdd}
Vt4 t4 0 0
Vtb4 tb4 0 {vdd}

.control
set num_threads=1

* results live in the const plot, so they outlast each op
let high = 0
let lsb_array = 0
let reference = 0
let lsb = 0
let extra_lsb = 0
let reference_lsb = 0
let spare = 100
let main = 0
let full = 0
let need = 0
let range = 0
let low_spare = 0
let high_spare = 0
let code15 = 0
let code16 = 0
let carry_error_lsb = 0
let k = 0
let b = 0
op
let high = v(vdd)

* reference: LSB array and extra source
let k = 15
while k < 21
  alter Von$&k dc = $&high
  let k = k + 1
end
op
let lsb_array = i(Vmeas)
alter Von21 dc = $&high
op
let reference = i(Vmeas)
let k = 15
while k < 22
  alter Von$&k dc = 0
  let k = k + 1
end
let lsb = lsb_array / 63
let extra_lsb = (reference - lsb_array) / lsb
let reference_lsb = reference / lsb
echo "reference_lsb = $&reference_lsb"
echo "extra_lsb = $&extra_lsb"

* each MSB cell at trim codes 0 and 31
let k = 0
while k < 15
  alter Von$&k dc = $&high
  op
  let main = i(Vmeas)
  let b = 0
  while b < 5
    alter Vt$&b dc = $&high
    alter Vtb$&b dc = 0
    let b = b + 1
  end
  op
  let full = i(Vmeas)
  let b = 0
  while b < 5
    alter Vt$&b dc = 0
    alter Vtb$&b dc = $&high
    let b = b + 1
  end
  alter Von$&k dc = 0
  let need = reference_lsb - main / lsb
  let range = (full - main) / lsb
  let low_spare = need
  let high_spare = range - need
  echo "cell $&k main_a $&main need_lsb $&need range_lsb $&range"
  if low_spare < spare
    let spare = low_spare
  end
  if high_spare < spare
    let spare = high_spare
  end
  let k = k + 1
end
echo "trim_spare_lsb = $&spare"

* carry step of cell 0, codes 15 and 16
alter Von0 dc = $&high
let b = 0
while b < 4
  alter Vt$&b dc = $&high
  alter Vtb$&b dc = 0
  let b = b + 1
end
op
let code15 = i(Vmeas)
let b = 0
while b < 4
  alter Vt$&b dc = 0
  alter Vtb$&b dc = $&high
  let b = b + 1
end
alter Vt4 dc = $&high
alter Vtb4 dc = 0
op
let code16 = i(Vmeas)
let carry_error_lsb = (code16 - code15) / lsb - 0.25
echo "carry_error_lsb = $&carry_error_lsb"
.endc
.end
