TIDAL memory: sample switch on-resistance at the sampled gate level
* ======================================================================
* memory_ron.sp  sample switch resistance, memory alone
* ======================================================================

* ----------------------------------------------------------------------
* supply, bias and controls
* ----------------------------------------------------------------------
* vbnc is held at the level that the bias block gives (1.18 to 1.22 V over
* the corners). The sample switch is closed and the presets are open.
Vdd     vdd    0 {vdd}
Vbnc    vbnc   0 1.2
Vcmp    vcmp   0 0.9
Vsample sample 0 {vdd}
Vpreset preset 0 0

* ----------------------------------------------------------------------
* memory sampling the reference
* ----------------------------------------------------------------------
* The reference (LSB array and extra source, 64.125 units of 10 nA) enters
* cal, so the closed loop sets the gate where the core samples it. ref sits
* at vcmp, as after a preset.
Iref    vdd cal 641.25n
Xmemory vdd 0 cal vcmp vbnc vcmp sample preset tidal_memory

* test current into the held gate, which no port reaches
Itest   0 xmemory.gate dc 0 ac 1

.control
set num_threads=1
save v(cal) v(xmemory.gate)
op
let gate_v = v(xmemory.gate)
echo "gate_v = $&gate_v"

* The gate's only DC path is the closed switch, so at 1 Hz the whole test
* current flows through it, and the drop across it is the switch resistance
* at zero drain bias.
ac lin 1 1 1
let ron = real(v(xmemory.gate) - v(cal))
let ron_sample_kohm = ron * 1e-3
echo "ron_sample_kohm = $&ron_sample_kohm"
.endc
.end
