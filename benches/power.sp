TIDAL power: supply power at full scale, calibration idle
* ======================================================================
* power.sp  supply power at code 1023 with calibration idle
* ======================================================================

* The calibration logic is co-simulated in the whole circuit and is not
* in this deck, so its leakage is not part of the figure.

.include $ROOT/spice/tidal_core.spice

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
* one strobe at 1 us, which sets the comparator's output latch
* ----------------------------------------------------------------------
Vstrobe strobe_in 0 PWL(0 0 1u 0 1.005u {vdd} 1.5u {vdd} 1.505u 0)
Rstrobe strobe_in strobe 1k

* ----------------------------------------------------------------------
* core at code 1023, trim code 16, calibration idle
* ----------------------------------------------------------------------
Xcore vdd 0 iref iout
+ hi hi hi hi hi hi hi hi hi hi hi hi hi hi hi
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ hi hi hi hi hi hi
+ 0 hi 0 strobe q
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
save i(Vdd) v(vdd) v(iref) v(iout)

* The run starts from the operating point, where the bias is settled. That
* operating point leaves the comparator's output latch metastable, drawing
* about 12 uA, and a noiseless transient never resolves it, so one strobe
* sets the latch as the last decision of a calibration would.
tran 10n 60u 0 1u

* ----------------------------------------------------------------------
* supply power over two windows
* ----------------------------------------------------------------------
meas tran supply_early avg i(Vdd) from=20u to=40u
meas tran supply_late avg i(Vdd) from=40u to=60u
meas tran supply_volts avg v(vdd) from=40u to=60u
meas tran reference_volts avg v(iref) from=40u to=60u
meas tran output_volts avg v(iout) from=40u to=60u
let power_uw = -supply_late * supply_volts * 1e6
let power_drift_uw = (supply_early - supply_late) * supply_volts * 1e6
let reference_uw = reference_volts * 1
let fullscale_ua = output_volts / 50k * 1e6
echo "power_uw = $&power_uw"
echo "power_drift_uw = $&power_drift_uw"
echo "reference_uw = $&reference_uw"
echo "fullscale_ua = $&fullscale_ua"
.endc
.end
