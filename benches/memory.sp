TIDAL memory: sampling loop, switch resistance and compare node capacitance
* ======================================================================
* memory.sp  memory loop, switches and compare node loads
* ======================================================================

.include $ROOT/spice/tidal_core.spice

* ----------------------------------------------------------------------
* supply, reference and bridge arms
* ----------------------------------------------------------------------
Vdd       vdd       0 {vdd}
Vhi       hi        0 {vdd}
Iref      0 iref    1u
Rref      iref 0    100Meg
Iref_h    0 iref_h  1u
Rref_h    iref_h 0  100Meg
Rbridge   iout 0    50k
Cbridge   iout 0    5p
Rbridge_h iout_h 0  50k
Cbridge_h iout_h 0  5p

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
Itest_gate 0 xcore.xmemory.gate dc 0 ac 0

* ----------------------------------------------------------------------
* second core in the hold state: cell 0 on cal, reference dumped
* ----------------------------------------------------------------------
Xhold vdd 0 iref_h iout_h
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 hi
+ 0 0 0 0 0 0
+ 0 0 preset_h 0 q_h
+ hi 0 0 0 0 hi 0 0 0 0 hi 0 0 0 0 hi 0 0 0 0 hi 0 0 0 0
+ hi 0 0 0 0 hi 0 0 0 0 hi 0 0 0 0 hi 0 0 0 0 hi 0 0 0 0
+ hi 0 0 0 0 hi 0 0 0 0 hi 0 0 0 0 hi 0 0 0 0 hi 0 0 0 0
+ 0 hi hi hi hi 0 hi hi hi hi 0 hi hi hi hi 0 hi hi hi hi 0 hi hi hi hi
+ 0 hi hi hi hi 0 hi hi hi hi 0 hi hi hi hi 0 hi hi hi hi 0 hi hi hi hi
+ 0 hi hi hi hi 0 hi hi hi hi 0 hi hi hi hi 0 hi hi hi hi 0 hi hi hi hi
+ tidal_core
Cq_h q_h 0 5f

* Presets start closed for the switch resistance and open before the AC
* runs. The held gate and both compare nodes get voltage sources at the
* levels that the first operating point finds, because in the hold state
* their DC level is set only by leakage. A source on a node grounds it for
* AC, so each capacitance is the node's own with the other node held.
Vpreset_h preset_drive 0 {vdd}
Rpreset_h preset_drive preset_h 1k
Vgate_h   xhold.xmemory.gate 0 dc 0.7
Vcal_h    xhold.cal 0 dc 0.9 ac 0
Vref_h    xhold.ref 0 dc 0.9 ac 0

.control
set num_threads=1
save v(xcore.xmemory.gate) v(xcore.cal) v(xhold.vcmp) v(xhold.cal) v(xhold.ref) i(Vcal_h) i(Vref_h)

* ----------------------------------------------------------------------
* operating points: gate and vcmp, then the switches at zero drain bias
* ----------------------------------------------------------------------
op
let level_gate = v(xcore.xmemory.gate)
let level_cmp = v(xhold.vcmp)
set level_gate = "$&level_gate"
set level_cmp = "$&level_cmp"
alter Vgate_h dc = $level_gate
alter Vcal_h dc = $level_cmp
alter Vref_h dc = $level_cmp
op
let vcmp_v = v(xhold.vcmp)
echo "vcmp_v = $&vcmp_v"

* Each switch's resistance is the AC drop across it over the current that
* only it carries at 1 Hz, so it holds on an extracted memory whose devices
* are renumbered. The sample switch is the gate's only DC path, and the
* presets carry all that the held compare nodes deliver to vcmp.
alter @Itest[acmag] = 0
alter @Itest_gate[acmag] = 1
ac lin 1 1 1
let ron_sample_kohm = real(v(xcore.xmemory.gate) - v(xcore.cal)) * 1e-3
echo "ron_sample_kohm = $&ron_sample_kohm"
alter @Itest_gate[acmag] = 0
alter @Vcal_h[acmag] = 1
ac lin 1 1 1
let ron_preset_cal_kohm = real((v(xhold.cal) - v(xhold.vcmp)) / (0 - i(Vcal_h))) * 1e-3
echo "ron_preset_cal_kohm = $&ron_preset_cal_kohm"
alter @Vcal_h[acmag] = 0
alter @Vref_h[acmag] = 1
ac lin 1 1 1
let ron_preset_ref_kohm = real((v(xhold.ref) - v(xhold.vcmp)) / (0 - i(Vref_h))) * 1e-3
echo "ron_preset_ref_kohm = $&ron_preset_ref_kohm"
alter @Vref_h[acmag] = 0
alter @Itest[acmag] = 1

* ----------------------------------------------------------------------
* loop gain from the closed-loop response, and the compare node
* ----------------------------------------------------------------------
alter Vpreset_h dc = 0
alter @Vcal_h[acmag] = 1
ac dec 20 1 1g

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

* capacitance at 100 kHz from the source current, C = Im(Y)/w
let c_cal = -imag(i(Vcal_h)) / (2 * pi * frequency)
meas ac c_cal_f find c_cal at=100k
set c_cal_f = "$&c_cal_f"

alter @Vcal_h[acmag] = 0
alter @Vref_h[acmag] = 1
ac lin 1 100k 100k
let c_ref = -imag(i(Vref_h)) / (2 * pi * frequency)
let c_ref_f = c_ref

let c_cal_f = $c_cal_f
let c_cal_ff = c_cal_f * 1e15
let c_ref_ff = c_ref_f * 1e15
let c_ratio = c_ref_f / c_cal_f
echo "c_cal_ff = $&c_cal_ff"
echo "c_ref_ff = $&c_ref_ff"
echo "c_ratio = $&c_ratio"
.endc
.end
