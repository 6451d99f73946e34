TIDAL start-up: bias lines settling after a supply ramp from 0 V
* ======================================================================
* startup.sp  vbp and vbc settling from a 0 V supply
* ======================================================================

.include $ROOT/spice/tidal_core.spice

* ----------------------------------------------------------------------
* supply and reference ramped from zero, bridge arm
* ----------------------------------------------------------------------
Vdd     vdd    0 PWL(0 0 10u {vdd})
Iref    0 iref PWL(0 0 10u 1u)
Rref    iref 0 100Meg
Rbridge iout 0 50k
Cbridge iout 0 5p

* ----------------------------------------------------------------------
* core in its settle step: LSB array and extra source into the
* diode-connected memory, MSB cells to the dump, trim code 16
* ----------------------------------------------------------------------
* Static controls follow the supply ramp, as the logic's outputs do
* while rst_n is low.
Xcore vdd 0 iref iout
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0
+ vdd vdd 0 0 q
+ vdd 0 0 0 0 vdd 0 0 0 0 vdd 0 0 0 0 vdd 0 0 0 0 vdd 0 0 0 0
+ vdd 0 0 0 0 vdd 0 0 0 0 vdd 0 0 0 0 vdd 0 0 0 0 vdd 0 0 0 0
+ vdd 0 0 0 0 vdd 0 0 0 0 vdd 0 0 0 0 vdd 0 0 0 0 vdd 0 0 0 0
+ 0 vdd vdd vdd vdd 0 vdd vdd vdd vdd 0 vdd vdd vdd vdd 0 vdd vdd vdd vdd 0 vdd vdd vdd vdd
+ 0 vdd vdd vdd vdd 0 vdd vdd vdd vdd 0 vdd vdd vdd vdd 0 vdd vdd vdd vdd 0 vdd vdd vdd vdd
+ 0 vdd vdd vdd vdd 0 vdd vdd vdd vdd 0 vdd vdd vdd vdd 0 vdd vdd vdd vdd 0 vdd vdd vdd vdd
+ tidal_core

* comparator output into one logic input
Cq q 0 5f

.control
set num_threads=1
save v(vdd) v(xcore.vbp) v(xcore.vbc) v(xcore.vbnc) v(xcore.vcmp)
* Every node starts at 0 V with the supply, so the run skips the operating
* point, which is singular with the supply and reference at zero.
tran 50n 300u 0 1u uic

* ----------------------------------------------------------------------
* last time each line sits 0.1 mV or more from its final value
* ----------------------------------------------------------------------
* The final value is the mean of the last 20 us; the drift between the
* last two 20 us windows shows whether the run was long enough.
meas tran vbp_late avg v(xcore.vbp) from=280u to=300u
meas tran vbp_before avg v(xcore.vbp) from=260u to=280u
meas tran vbc_late avg v(xcore.vbc) from=280u to=300u
meas tran vbc_before avg v(xcore.vbc) from=260u to=280u
let vbp_error = abs(v(xcore.vbp) - vbp_late)
let vbc_error = abs(v(xcore.vbc) - vbc_late)
meas tran vbp_settled when vbp_error=1e-4 cross=last
meas tran vbc_settled when vbc_error=1e-4 cross=last

* Times are counted from the end of the 10 us supply ramp.
let vbp_settle_us = (vbp_settled - 10e-6) * 1e6
let vbc_settle_us = (vbc_settled - 10e-6) * 1e6
let settle_us = max(vbp_settle_us, vbc_settle_us)
let vbp_drift_uv = abs(vbp_late - vbp_before) * 1e6
let vbc_drift_uv = abs(vbc_late - vbc_before) * 1e6
let vbp_v = vbp_late
let vbc_v = vbc_late
echo "settle_us = $&settle_us"
echo "vbp_settle_us = $&vbp_settle_us"
echo "vbc_settle_us = $&vbc_settle_us"
echo "vbp_drift_uv = $&vbp_drift_uv"
echo "vbc_drift_uv = $&vbc_drift_uv"
echo "vbp_v = $&vbp_v"
echo "vbc_v = $&vbc_v"
.endc
.end
