TIDAL settle: full-scale steps into the bridge arm
* ======================================================================
* settle.sp  full-scale step settling into 50 kOhm and 5 pF
* ======================================================================

.include $ROOT/spice/tidal_core.spice
.options reltol=1e-4

* ----------------------------------------------------------------------
* supply, reference and bridge arm
* ----------------------------------------------------------------------
Vdd     vdd    0 {vdd}
Vhi     hi     0 {vdd}
Iref    0 iref 1u
Rref    iref 0 100Meg
Rbridge iout 0 50k
Cbridge iout 0 5p

* ----------------------------------------------------------------------
* code 0 to 1023 at 1 us and back at 11 us, 5 ns edges through 1 kOhm
* ----------------------------------------------------------------------
Vcode code 0 PWL(0 0 1u 0 1.005u {vdd} 11u {vdd} 11.005u 0)
Ron_m0  code on_m0  1k
Ron_m1  code on_m1  1k
Ron_m2  code on_m2  1k
Ron_m3  code on_m3  1k
Ron_m4  code on_m4  1k
Ron_m5  code on_m5  1k
Ron_m6  code on_m6  1k
Ron_m7  code on_m7  1k
Ron_m8  code on_m8  1k
Ron_m9  code on_m9  1k
Ron_m10 code on_m10 1k
Ron_m11 code on_m11 1k
Ron_m12 code on_m12 1k
Ron_m13 code on_m13 1k
Ron_m14 code on_m14 1k
Ron_l0  code on_l0  1k
Ron_l1  code on_l1  1k
Ron_l2  code on_l2  1k
Ron_l3  code on_l3  1k
Ron_l4  code on_l4  1k
Ron_l5  code on_l5  1k

* ----------------------------------------------------------------------
* core at trim code 16, calibration idle
* ----------------------------------------------------------------------
Xcore vdd 0 iref iout
+ on_m14 on_m13 on_m12 on_m11 on_m10 on_m9 on_m8 on_m7 on_m6 on_m5 on_m4 on_m3 on_m2 on_m1 on_m0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ on_l5 on_l4 on_l3 on_l2 on_l1 on_l0
+ 0 hi 0 0 q
+ hi 0 0 0 0 hi 0 0 0 0 hi 0 0 0 0 hi 0 0 0 0 hi 0 0 0 0
+ hi 0 0 0 0 hi 0 0 0 0 hi 0 0 0 0 hi 0 0 0 0 hi 0 0 0 0
+ hi 0 0 0 0 hi 0 0 0 0 hi 0 0 0 0 hi 0 0 0 0 hi 0 0 0 0
+ 0 hi hi hi hi 0 hi hi hi hi 0 hi hi hi hi 0 hi hi hi hi 0 hi hi hi hi
+ 0 hi hi hi hi 0 hi hi hi hi 0 hi hi hi hi 0 hi hi hi hi 0 hi hi hi hi
+ 0 hi hi hi hi 0 hi hi hi hi 0 hi hi hi hi 0 hi hi hi hi 0 hi hi hi hi
+ tidal_core

* comparator output into one logic input
Cq q 0 5f

.control
set num_threads=1
save v(iout)
tran 5n 21u 0 100n

* ----------------------------------------------------------------------
* final values and the half-LSB band
* ----------------------------------------------------------------------
meas tran high find v(iout) at=11u
meas tran low find v(iout) at=21u
let band = 0.5 * (high - low) / 1023
let error_up = abs(v(iout) - high)
let error_down = abs(v(iout) - low)

* ----------------------------------------------------------------------
* last exit from the band after each edge
* ----------------------------------------------------------------------
meas tran leave_up when error_up=band cross=last from=1u to=11u
meas tran leave_down when error_down=band cross=last from=11u to=21u
let rise_us = (leave_up - 1u) * 1e6
let fall_us = (leave_down - 11u) * 1e6
let settle_us = max(rise_us, fall_us)
let high_ua = high / 50k * 1e6
echo "rise_us = $&rise_us"
echo "fall_us = $&fall_us"
echo "settle_us = $&settle_us"
echo "fullscale_ua = $&high_ua"
.endc
.end
