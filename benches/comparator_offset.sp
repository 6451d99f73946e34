TIDAL comparator: input-referred offset by bisection
* ======================================================================
* comparator_offset.sp  comparator offset at 0.9 V common mode
* ======================================================================

* ----------------------------------------------------------------------
* supply, inputs and strobe
* ----------------------------------------------------------------------
* Each input is a 60 fF node fed through 100 kOhm, like the compare node
* and its replica. The differential is split evenly about 0.9 V.
Vdd     vdd    0      {vdd}
Vp      src_p  0      dc 0.9
Vn      src_n  0      dc 0.9
Rp      src_p  inp    100k
Rn      src_n  inn    100k
Cp      inp    0      60f
Cn      inn    0      60f

* One decision a run. The strobe rises from 2 to 3 ns and q is read at 25 ns.
* Kickback pulls both inputs about 0.2 V down, so a decision near the
* threshold at ss_cold can take 10 ns.
Vstrobe drive  0      pwl(0 0 2n 0 3n {vdd})
Rstrobe drive  strobe 1k

Xdut vdd 0 inp inn strobe q tidal_comparator

* logic input
Cq      q      0      5f

* The output latch holds the last decision, and its load on on and op
* moves the threshold by a millivolt or more either way. A current pulse
* sets q before each strobe, and is zero from 0.8 ns on.
Iset    0      q      pulse(0 300u 0.2n 0.1n 0.1n 0.5n 100n)

.control
set num_threads=1
save v(q) v(vdd)

* ----------------------------------------------------------------------
* bisection of inp - inn over +/-25 mV, after q low and after q high
* ----------------------------------------------------------------------
* q is high when inp wins. A search that never left one bound did not
* bracket the threshold, so no figure is printed then. Every vector is
* made before the first run, because one made after a run belongs to that
* run's plot and goes with it.
let limit = 25m
let low = 0
let high = 0
let step = 0
let state = 0
let decided = 1
let diff = 0
let level_p = 0.9
let level_n = 0.9
let q_end = 0
let threshold = vector(2)

while state < 2
  if state = 0
    alter @iset[pulse] = [ 0 -300u 0.2n 0.1n 0.1n 0.5n 100n ]
  else
    alter @iset[pulse] = [ 0 300u 0.2n 0.1n 0.1n 0.5n 100n ]
  end
  let low = -limit
  let high = limit
  let step = 0
  while step < 12
    let diff = (low + high) / 2
    let level_p = 0.9 + diff / 2
    let level_n = 0.9 - diff / 2
    alter vp dc = level_p
    alter vn dc = level_n
    tran 20p 25n
    let q_end = v(q)[length(v(q)) - 1] / v(vdd)[0]
    destroy all
    if q_end gt 0.5
      let high = diff
    else
      let low = diff
    end
    let step = step + 1
  end
  if low le -limit
    let decided = 0
  end
  if high ge limit
    let decided = 0
  end
  let threshold[state] = (low + high) / 2
  let state = state + 1
end

* ----------------------------------------------------------------------
* offset midway between the two thresholds
* ----------------------------------------------------------------------
if decided
  let offset_mv = 500 * (threshold[0] + threshold[1])
  let hysteresis_mv = 500 * (threshold[0] - threshold[1])
  let resolution_mv = 1000 * (high - low)
  echo "offset_mv = $&offset_mv"
  echo "hysteresis_mv = $&hysteresis_mv"
  echo "resolution_mv = $&resolution_mv"
else
  echo "comparator did not decide both ways within +/-25 mV"
end
.endc
.end
