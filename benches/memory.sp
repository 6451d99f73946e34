TIDAL memory: sampling loop, switch resistance and compare node capacitance
* ======================================================================
* memory.sp  memory loop, switches and compare node loads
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
* core controls, switched by alter between the two states
* ----------------------------------------------------------------------
* Sampling: LSB array and extra source to cal, memory diode-connected,
* presets open. Hold: cell 0 to cal, reference dumped, sample switch open.
Vsel_m0 sel_m0       0 0
Vsel_r  sel_r        0 {vdd}
Vsample sample       0 {vdd}
Vpreset preset_drive 0 0
Rpreset preset_drive preset 1k

* One core serves both states in turn: with a second core in the deck every
* analysis solved both (6 runs at tt took 7.4 CPU min, against 1.8 now).
* Both states therefore see the same mismatch draws.
Xcore vdd 0 iref iout
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sel_m0
+ 0 0 0 0 0 0
+ sel_r sample preset 0 q
+ hi 0 0 0 0 hi 0 0 0 0 hi 0 0 0 0 hi 0 0 0 0 hi 0 0 0 0
+ hi 0 0 0 0 hi 0 0 0 0 hi 0 0 0 0 hi 0 0 0 0 hi 0 0 0 0
+ hi 0 0 0 0 hi 0 0 0 0 hi 0 0 0 0 hi 0 0 0 0 hi 0 0 0 0
+ 0 hi hi hi hi 0 hi hi hi hi 0 hi hi hi hi 0 hi hi hi hi 0 hi hi hi hi
+ 0 hi hi hi hi 0 hi hi hi hi 0 hi hi hi hi 0 hi hi hi hi 0 hi hi hi hi
+ 0 hi hi hi hi 0 hi hi hi hi 0 hi hi hi hi 0 hi hi hi hi 0 hi hi hi hi
+ tidal_core

* comparator output into one logic input
Cq q 0 5f

* ----------------------------------------------------------------------
* test sources on inner nodes, which no port reaches
* ----------------------------------------------------------------------
Itest      0 xcore.cal          dc 0 ac 1
Itest_gate 0 xcore.xmemory.gate dc 0 ac 0

* In hold, the held gate and both compare nodes are forced, because their
* DC level is then set only by leakage. The gate gets its sampled level,
* and the compare nodes get the vcmp found by a first hold operating point
* with them at 0.9 V. A source on a node grounds it for AC, so each
* capacitance is the node's own with the other node held.
Vhold_gate hold_gate 0 dc 0
Vhold_cal  hold_cal  0 dc 0.9 ac 0
Vhold_ref  hold_ref  0 dc 0.9 ac 0

* A source can't be removed between analyses, so each one reaches its node
* through a resistor of 1e15 Ohm (open) while sampling and 1 mOhm in hold.
Rhold_gate xcore.xmemory.gate hold_gate 1e15
Rhold_cal  xcore.cal          hold_cal  1e15
Rhold_ref  xcore.ref          hold_ref  1e15

.control
set num_threads=1
save v(vdd) v(xcore.xmemory.gate) v(xcore.cal) v(xcore.ref) v(xcore.vcmp) i(Vhold_cal) i(Vhold_ref)

let supply = 0
let level_gate = 0
let level_cmp = 0
let c_cal_f = 0

* ----------------------------------------------------------------------
* sampling: held levels, sample switch and loop gain
* ----------------------------------------------------------------------
op
let supply = v(vdd)
let level_gate = v(xcore.xmemory.gate)

* Each switch's resistance is the AC drop across it over the current that
* only it carries at 1 Hz, so it holds on an extracted memory whose devices
* are renumbered. The sample switch is the gate's only DC path, and in hold
* the presets carry all that the held compare nodes deliver to vcmp.
alter @Itest[acmag] = 0
alter @Itest_gate[acmag] = 1
ac lin 1 1 1
let ron_sample_kohm = real(v(xcore.xmemory.gate) - v(xcore.cal)) * 1e-3
echo "ron_sample_kohm = $&ron_sample_kohm"
alter @Itest_gate[acmag] = 0
alter @Itest[acmag] = 1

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
alter @Itest[acmag] = 0

* ----------------------------------------------------------------------
* hold: compare level and preset switches
* ----------------------------------------------------------------------
alter Vsample dc = 0
alter Vsel_r dc = 0
alter Vsel_m0 dc = $&supply
alter Vpreset dc = $&supply
alter Vhold_gate dc = $&level_gate
alter Rhold_gate resistance = 1e-3
alter Rhold_cal resistance = 1e-3
alter Rhold_ref resistance = 1e-3

op
let level_cmp = v(xcore.vcmp)
alter Vhold_cal dc = $&level_cmp
alter Vhold_ref dc = $&level_cmp
op
let vcmp_v = v(xcore.vcmp)
echo "vcmp_v = $&vcmp_v"

alter @Vhold_cal[acmag] = 1
ac lin 1 1 1
let ron_preset_cal_kohm = real((v(xcore.cal) - v(xcore.vcmp)) / (0 - i(Vhold_cal))) * 1e-3
echo "ron_preset_cal_kohm = $&ron_preset_cal_kohm"
alter @Vhold_cal[acmag] = 0
alter @Vhold_ref[acmag] = 1
ac lin 1 1 1
let ron_preset_ref_kohm = real((v(xcore.ref) - v(xcore.vcmp)) / (0 - i(Vhold_ref))) * 1e-3
echo "ron_preset_ref_kohm = $&ron_preset_ref_kohm"
alter @Vhold_ref[acmag] = 0

* ----------------------------------------------------------------------
* hold: compare and replica node capacitance, presets open
* ----------------------------------------------------------------------
* C = Im(Y)/w at 100 kHz, from the forcing source's current
alter Vpreset dc = 0
alter @Vhold_cal[acmag] = 1
ac lin 1 100k 100k
let c_cal_f = real(-imag(i(Vhold_cal)) / (2 * pi * frequency))
alter @Vhold_cal[acmag] = 0
alter @Vhold_ref[acmag] = 1
ac lin 1 100k 100k
let c_ref_f = real(-imag(i(Vhold_ref)) / (2 * pi * frequency))

let c_cal_ff = c_cal_f * 1e15
let c_ref_ff = c_ref_f * 1e15
let c_ratio = c_ref_f / c_cal_f
echo "c_cal_ff = $&c_cal_ff"
echo "c_ref_ff = $&c_ref_ff"
echo "c_ratio = $&c_ratio"
.endc
.end
