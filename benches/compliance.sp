TIDAL compliance: full-scale current over the output range
* ======================================================================
* compliance.sp  full-scale shift from 0 to 0.7 V at the output
* ======================================================================

.include $ROOT/spice/tidal_core.spice

* ----------------------------------------------------------------------
* supply, reference and output
* ----------------------------------------------------------------------
Vdd  vdd  0 {vdd}
Vhi  hi   0 {vdd}
Iref 0 iref 1u
Rref iref 0 100Meg
Vout iout 0 0

* ----------------------------------------------------------------------
* core at code 1023, trim code 16, calibration idle
* ----------------------------------------------------------------------
Xcore vdd 0 iref iout
+ hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ hi hi hi hi hi hi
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
save i(Vout)

* ----------------------------------------------------------------------
* output sweep
* ----------------------------------------------------------------------
* Every point of this core takes a few hundred Newton iterations and most
* need gmin stepping, so the sweep has five points and uses KLU.
option klu
dc Vout 0 0.7 0.175
let current = i(Vout)
let points = length(current)
let fullscale = current[0]
let lsb = fullscale / 1023
let fullscale_ua = fullscale * 1e6
let fs_shift_lsb = (vecmax(current) - vecmin(current)) / lsb

* ----------------------------------------------------------------------
* output resistance, whole range and worst step
* ----------------------------------------------------------------------
let rout_mean_mohm = 0.7 / abs(current[0] - current[points - 1]) / 1e6
let rout_worst_mohm = rout_mean_mohm
let k = 1
while k < points
  let step = 0.175 / abs(current[k - 1] - current[k]) / 1e6
  if step < rout_worst_mohm
    let rout_worst_mohm = step
  end
  let k = k + 1
end

echo "fullscale_ua = $&fullscale_ua"
echo "fs_shift_lsb = $&fs_shift_lsb"
echo "rout_mean_mohm = $&rout_mean_mohm"
echo "rout_worst_mohm = $&rout_worst_mohm"
.endc
.end
