TIDAL switch: output resistance of one MSB cell steered to out
* ======================================================================
* switch_rout.sp  MSB cell output resistance at the compliance edge
* ======================================================================

* ----------------------------------------------------------------------
* supply and bias
* ----------------------------------------------------------------------
* vbp comes from a 64-unit diode at 640 nA, the main cell and its trim at
* code 16. vbc comes from a diode of the cascode's own size at 24 uA, which
* gives the core's vbc within 10 mV at every corner (vdd - 1.251 V at tt).
Vdd   vdd 0 {vdd}
Ibp   vbp 0 640n
XMbp  vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=20 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=64 m=64
Ibc   vbc 0 24u
XMbc  vbc vbc vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 mult=1 m=1

* ----------------------------------------------------------------------
* main cell and trim stand-in, switch cell steered to out
* ----------------------------------------------------------------------
XMsrc src vbp vdd vdd sky130_fd_pr__pfet_01v8 L=20 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 mult=64 m=64
Xcell vdd 0 vbc src out dump cal on 0 tidal_switch

* on falls at 20 ns and rises at 70 ns for the overlap figure
Von   on_drive 0 PWL(0 {vdd} 20n {vdd} 20.2n 0 70n 0 70.2n {vdd})
Ron   on_drive on 1k
Vout  out  0 0.7
Vdump dump 0 0.9
Vcal  cal  0 0.9

.control
set num_threads=1

* ----------------------------------------------------------------------
* output resistance from 0.6 to 0.8 V
* ----------------------------------------------------------------------
* The current changes by about 2 pA over the step, which the default
* tolerances (1 pA plus 1e-3 of 640 nA) leave 1 % uncertain. They are
* tightened for the operating points only, because the transient below
* does not converge with them.
option reltol=1e-6 abstol=1e-15 vntol=1e-9
dc Vout 0.6 0.8 0.1
let current = i(Vout)
let i_out_na = current[1] * 1e9
let rout_gohm = 0.2 / (current[0] - current[2]) / 1e9
echo "i_out_na = $&i_out_na"
echo "rout_gohm = $&rout_gohm"

* ----------------------------------------------------------------------
* make-before-break overlap, out to dump and back
* ----------------------------------------------------------------------
* The overlap is timed on the switch gates at half the supply, because the
* gate edges couple microamperes into out and dump for a nanosecond and
* hide the 640 nA being steered. A negative value means the cell opened
* its source node.
let half = v(vdd)[1] / 2
set half = "$&half"
option reltol=1e-3 abstol=1e-12 vntol=1e-6
tran 0.05n 120n
meas tran make_off when v(xcell.gdump)=$half fall=1
meas tran break_off when v(xcell.gout)=$half rise=1
meas tran make_on when v(xcell.gout)=$half fall=1 td=60n
meas tran break_on when v(xcell.gdump)=$half rise=1 td=60n
let overlap_off_ns = (break_off - make_off) * 1e9
let overlap_on_ns = (break_on - make_on) * 1e9
echo "overlap_off_ns = $&overlap_off_ns"
echo "overlap_on_ns = $&overlap_on_ns"
.endc
.end
