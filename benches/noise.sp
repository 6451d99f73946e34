TIDAL noise: estimate of the noise frozen at sampling and integration
* ======================================================================
* noise.sp  sampled and integrated noise of the compare path
* ======================================================================

* ngspice has no periodic noise analysis, so both figures are estimates
* from .noise at fixed operating points. The sampled part is the memory
* gate noise of the diode-connected sampling loop, which the opening
* switch freezes on the hold capacitor. The integrated part is the noise
* current into the compare node during hold, seen through the equivalent
* noise bandwidth of a 2 us integration, 1/(2T) = 250 kHz. Both bands start
* at 1 Hz, because a trim is held for hours and keeps the slow noise of the
* cell and of the LSB array that it was decided on.
*
* Only the memory transistor's own noise below 1 kHz is left out. It enters
* the sampled gate and the held current at most 16 us apart, where it is the
* same to within 1 % in power, so it cancels. benches/noise.py names that
* device for an extracted memory, whose devices are renumbered.

.include $ROOT/spice/tidal_core.spice

* ----------------------------------------------------------------------
* supply, reference and bridge arm
* ----------------------------------------------------------------------
Vdd     vdd    0 {vdd}
Iref    0 iref 1u
Rref    iref 0 100Meg
Rbridge iout 0 50k
Cbridge iout 0 5p

* ----------------------------------------------------------------------
* core controls, switched by alter between the two states
* ----------------------------------------------------------------------
* Sampling: LSB array and extra source to cal, memory diode-connected.
* Hold: cell 0 to cal, sample switch open.
Vsel_m0  sel_m0  0 0
Vsel_r   sel_r   0 {vdd}
Vsample  sample  0 {vdd}
Vhi      hi      0 {vdd}

Xcore vdd 0 iref iout
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 sel_m0
+ 0 0 0 0 0 0
+ sel_r sample 0 0 q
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
* test elements, outside the IP
* ----------------------------------------------------------------------
* A DC test current into cal gives the memory's transconductance.
Itest 0 xcore.cal dc 0 ac 1

* In hold, the gate is held at its sampled level and cal at the sampled
* compare level, each through a noiseless resistor that is 1e15 Ohm
* (open) while sampling and 1 Ohm in hold. The held gate carries no new
* noise, because its noise up to the switch opening is the sampled part.
* The sense source carries the noise current of every device on cal, and
* a noiseless transresistance of 1e9 V/A turns it into volts, so that
* 1 V/sqrt(Hz) reads as 1 nA/sqrt(Hz).
Vhold   hold_level 0 0
Rhold   xcore.xmemory.gate hold_level 1e15 noisy=0
Vlevel  cmp_level 0 0
Vsense  sense_in cmp_level 0
Rsense  xcore.cal sense_in 1e15 noisy=0
Hsense  sense 0 Vsense 1e9

* one pole at fc = 1/(pi T) = 159 kHz, whose noise bandwidth (pi/2) fc
* equals the 1/(2T) of a 2 us integration
Gfilter 0 filtered sense 0 1m
Rfilter filtered 0 1k noisy=0
Cfilter filtered 0 1n

.control
set num_threads=1

let lsb = 10n
let supply = 0
let gate_sampled = 0
let cal_sampled = 0
let gm = 0
let gm_us = 0
let sampled_lsb = 0
let integrated_lsb = 0
let low_part = 0
let own_part = 0

* ----------------------------------------------------------------------
* sampling: memory transconductance and frozen gate noise
* ----------------------------------------------------------------------
op
let supply = v(vdd)
let gate_sampled = v(xcore.xmemory.gate)
let cal_sampled = v(xcore.cal)
alter Itest dc = 1n
op
let gm = 1n / (v(xcore.xmemory.gate) - gate_sampled)
alter Itest dc = 0
let gm_us = gm * 1e6
echo "memory_gm_us = $&gm_us"

noise v(xcore.xmemory.gate) Itest dec 20 1 1k 1
let low_part = (gm * onoise_total)^2
let own_part = (gm * onoise_total.m.xcore.xmemory.xmm.msky130_fd_pr__nfet_01v8)^2
setplot const
noise v(xcore.xmemory.gate) Itest dec 20 1k 1g
let sampled_lsb = 3 * sqrt(low_part - own_part + (gm * onoise_total)^2) / lsb
setplot const

* ----------------------------------------------------------------------
* hold: cell 0 integrating on cal against the stored current
* ----------------------------------------------------------------------
alter Vhold dc = $&gate_sampled
alter Rhold 1
alter Vlevel dc = $&cal_sampled
alter Rsense 1
alter Vsample dc = 0
alter Vsel_r dc = 0
alter Vsel_m0 dc = $&supply
op
noise v(filtered) Itest dec 20 1 1k 1
let low_part = (onoise_total * 1e-9)^2
let own_part = (onoise_total.m.xcore.xmemory.xmm.msky130_fd_pr__nfet_01v8 * 1e-9)^2
setplot const
noise v(filtered) Itest dec 20 1k 1g
let integrated_lsb = 3 * sqrt(low_part - own_part + (onoise_total * 1e-9)^2) / lsb
setplot const

let total_lsb = sqrt(sampled_lsb^2 + integrated_lsb^2)
echo "sampled_3sigma_lsb = $&sampled_lsb"
echo "integrated_3sigma_lsb = $&integrated_lsb"
echo "noise_3sigma_lsb = $&total_lsb"
.endc
.end
