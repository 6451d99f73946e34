TIDAL memory: loop gain of the current memory while it samples
* ======================================================================
* memory.sp  phase margin of the memory's sampling loop
* ======================================================================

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
* core sampling the reference: LSB array and extra source to cal
* ----------------------------------------------------------------------
Xcore vdd 0 iref iout
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0
+ hi hi 0 0 q
+ hi 0 0 0 0 hi 0 0 0 0 hi 0 0 0 0 hi 0 0 0 0 hi 0 0 0 0
+ hi 0 0 0 0 hi 0 0 0 0 hi 0 0 0 0 hi 0 0 0 0 hi 0 0 0 0
+ hi 0 0 0 0 hi 0 0 0 0 hi 0 0 0 0 hi 0 0 0 0 hi 0 0 0 0
+ 0 hi hi hi hi 0 hi hi hi hi 0 hi hi hi hi 0 hi hi hi hi 0 hi hi hi hi
+ 0 hi hi hi hi 0 hi hi hi hi 0 hi hi hi hi 0 hi hi hi hi 0 hi hi hi hi
+ 0 hi hi hi hi 0 hi hi hi hi 0 hi hi hi hi 0 hi hi hi hi 0 hi hi hi hi
+ tidal_core

* comparator output into one logic input
Cq q 0 5f

* test current into the compare node, which no port reaches
Itest 0 xcore.cal dc 0 ac 1

.control
set num_threads=1
save v(xcore.xmemory.gate)
ac dec 20 1 1g

* ----------------------------------------------------------------------
* loop gain from the closed-loop response
* ----------------------------------------------------------------------
* The memory's drain current over the test current is T = L/(1+L), and
* T(f) = v(gate, f)/v(gate, 1 Hz), so the loop gain is L = T/(1-T).
let closed = v(xcore.xmemory.gate) / v(xcore.xmemory.gate)[0]
let open = 1 - closed

* The normalising point itself has T = 1 exactly, so its loop gain is
* set from the next point to avoid a division by zero.
let open[0] = open[1]
let loop = closed / open
let loop_mag = abs(loop)
let loop_deg = cph(loop) * 180 / pi
meas ac ugf when loop_mag=1 fall=last
meas ac phase_at_ugf find loop_deg at=ugf
let pm_deg = 180 + phase_at_ugf
let ugf_khz = ugf / 1e3
echo "pm_deg = $&pm_deg"
echo "ugf_khz = $&ugf_khz"
.endc
.end
