===================
TIDAL design review
===================

1 Method
========

The plan was reviewed before any design work by reviewers who had no part in it
and who received only the specification, the locked limits and the plan. They
worked concrete cases through it by hand (headroom, range, stability and start-up
at the worst corner, the logic's sequences and the CPU time of the longest run),
recomputed its budgets, and reported only faults that they could show with a
failing case. Nothing was simulated during the review.

2 Findings
==========

Each finding keeps its review number, and its fix was taken into the plan. The
findings and the tests that cover them are listed in the following table. An entry
marked open names what must still be built or run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
   * - DR1
     - The StrongARM input pair, sized for a 5 mV offset, kicks 9 to 15 fC into the
       floating compare node while its other input sits on the stiff vcmp line. The
       node drops 40 to 70 mV, which is 0.4 to 0.7 LSB of the same sign in every cell.
     - high
     - The second input is a replica node of equal capacitance, preset by a matched
       switch and released on the same edge, so the kickback is common mode. The
       residue has a budget line of 0.05 LSB.
     - Compare-path bench with both node loads, which bisects an injected current to
       find the net threshold (row compare_threshold). Whole bench, row dnl_trim.
   * - DR2
     - The first reference sample starts from an empty memory with its gate at 0 V.
       After 4 us the stored current is 5 to 12 % low, cell 0 clears every trim bit
       and the step from code 63 to 64 misses by about 4 LSB.
     - high
     - The LSB array and the extra source feed the diode-connected memory for the
       whole settle step, so the first sample starts from a settled gate.
     - Whole bench from a supply ramp, so the memory starts empty (row dnl_trim,
       which includes the code 64 transition), 0.12 to 0.26 LSB over five samples
       at every corner in the CI run, with no void.
   * - DR3
     - An extra source of 1.125 LSB cannot be made of identical units. With a plain
       unit the search residual is one-sided, quantisation grows to 0.25 LSB and the
       DNL budget to 0.57 LSB.
     - medium
     - Four units in series-parallel give one unit of current at four times the gate
       area, plus a half trim step of 1.25 nA, placed in the centre rows. Its
       mismatch line is 0.04 LSB.
     - Array bench, which prints reference_lsb (64.125 nominal) and extra_lsb.
   * - DR4
     - Reset release started calibration and the code reached the cells only after
       cal_done, so no untrimmed interval existed and dnl_raw could not be measured.
     - medium
     - A separate cal_start input starts calibration. After reset the code drives
       the cells at trim code 16.
     - Whole bench, row dnl_raw, from the untrimmed pattern after a second reset with
       cal_start low.
   * - DR5
     - One inverting driver on each logic output turns reset trim code 10000 into
       01111 and opens the sample switch while sampling. The search runs the wrong
       way and every transition ends about 4 LSB off.
     - high
     - Every control is active high at the core's ports, and each logic output
       enters through a non-inverting driver of two inverters.
     - Whole bench, rows function_tt, function and dnl_trim. Logic bench around the
       real-number model (row logic_bench), which takes the core's polarities and
       checks the output current of every code through the model.
   * - DR6
     - Strobe and decision on the same rising edge make each bit use the previous
       decision, because q settles after the flops sample. A needed trim of
       5.125 LSB ends at code 24 instead of 20 (DNL of +1 LSB).
     - high
     - The strobe rises on a rising edge, and q is read, the trim updated and the
       presets closed on the following falling edge.
     - RTL testbench tests/rtl/tb_tidal_cal.sv, which checks the schedule every half
       cycle against a comparator model whose q arrives late. Logic bench around the
       real-number model, with q 400 ns after the strobe. Whole bench.
   * - DR7
     - The CPU budget left out the real device count, the extracted array and the
       reruns of planted faults. A whole run then costs about 25 CPU minutes and CI
       exceeds its 120-minute limit.
     - high
     - The logic supplies the static trim bits in both polarities, no free-running
       clock enters the transistors, planted faults aim only at short benches, and
       one whole run is budgeted at 8 CPU minutes. Merged extraction of the array is
       the fallback.
     - .ci/run prints the wall and CPU time of every CI run, and the README records
       them with the CPU time of a whole run. The drawn array is simulated from its
       merged extraction, because the full extraction took 20.7 CPU minutes a run.
   * - DR8
     - At typical without mismatch all 15 cells are alike and bit 0 is decided on
       64.25 against 64.125 LSB. A compare-path threshold error of 0.15 LSB flips
       every cell together, and a model without it is off by 3.75 LSB at code 960.
     - high
     - The model's search uses the net threshold of the compare path, found at each
       corner and sample by bisecting an injected current to 0.02 LSB.
     - Compare-path bench (row compare_threshold). Model bench, which bisects the
       first decision's threshold at every corner and sample. Match bench (row
       model_match), and DR19 below.
   * - DR9
     - The DNL budget had no line for the trim carry step, frozen noise or preset
       release. Added linearly the errors reached 0.62 to 0.74 LSB.
     - medium
     - Systematic lines add linearly and random ones as a root sum of squares at
       3 sigma. Trim unit sigma is held to 2 % (carry step 0.08 LSB). The total is
       0.44 LSB.
     - Array bench, project row trim_carry (DR14), which holds the carry error to
       0.08 LSB at 3 sigma. Noise bench, project row noise_estimate, which holds the
       estimate from .noise to its 0.12 LSB line.
   * - DR10
     - An output resistance of 1.2 GOhm a cell gives 0.93 LSB over 0.7 V of output,
       with no margin against the 1 LSB compliance limit at corners.
     - medium
     - Each MSB cell is at least 3 GOhm and the array at least 180 MOhm (0.39 LSB).
     - Compliance bench at ss_cold, row compliance.
   * - DR11
     - With cal_start tied to rst_n, calibration can begin while vbp is still moving
       up from vdd through about 80 pF of unit gates. A 1 % change between sample and
       decision is 0.64 LSB, and that trim is kept.
     - high
     - Settle is 80 cycles (381 in all), the bias has a start-up boost, and the
       datasheet gives the minimum time from a valid supply to the release of rst_n.
     - Whole bench from a supply ramp, with rst_n and cal_start released together at
       that minimum time (rows cal_cycles and dnl_trim). Startup bench, project row
       startup: vbp and vbc within 0.1 mV of their final values before the first
       sample at every corner.
   * - DR12
     - The presets stayed closed while the memory sampled for cells 1 to 14, so the
       diode-connected memory was tied to vcmp. It passes at typical without
       mismatch, but 2 mV of replica mismatch gives up to 0.77 LSB.
     - high
     - The presets close for half a cycle after hold and after each decision except
       the last, and never while the memory samples.
     - RTL testbench tests/rtl/tb_tidal_cal.sv, which asserts that sample and preset
       are never high together, and that strobe and preset are never high together.
       Whole bench under mismatch at every corner (row dnl_trim).

3 Later reading
===============

A later reading of the plan found two cases, which match DR11 and DR12. What was
done for each is given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Case
     - Action
   * - Power-on calibration starts before the bias settles (DR11)
     - The settle step is 80 cycles, so calibration takes 381 cycles. The whole
       bench runs from a supply ramp and releases rst_n and cal_start together at
       the minimum reset time. A start-up boost in the bias pulls vbp down at power-up.
       The startup bench measures the time for vbp and vbc to settle within 0.1 mV
       after the supply ramp (about 24 to 26 us at the three corners in the CI run),
       against the first sample about 90 us after a valid supply.
   * - Presets closed while the memory samples (DR12)
     - The logic closes the presets only after hold and after each decision but the
       last. The RTL testbench asserts that sample and preset are never active
       together.

4 Review of the first cut
=========================

The first cut of the whole circuit was reviewed after it landed. Its netlists and
benches were read, the short benches were rerun at ss_cold and ff_hot, and the
whole bench was rerun at the voided samples and at two crossings. The findings
carry on the numbering and are listed in the following table with the change made
for each.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
   * - DR13
     - Runs voided by "time reversal in Icarus Shim VPI" (ss_cold sample 5, ff_hot
       samples 2 and 4), each exactly on a clock edge, because clk was a digital net
       whose edges were not analog time points.
     - high
     - The whole bench holds a triangle source whose corners fall on every clock
       edge, so each edge is a breakpoint. The error is left visible. The step
       limit went back to 500 ns with the default itl4.
     - Whole bench at every corner and sample with no void (rows function,
       cal_cycles and dnl_trim).
   * - DR14
     - The trim DAC's carry from code 15 to 16 had a sigma of 0.064 LSB (units of
       2.3 to 2.6 % current sigma), 0.19 LSB at 3 sigma against a budget line of
       0.08 LSB, and nearly every cell lands on that carry.
     - high
     - Every trim bit is a stack of four array units in series, weighted by mult,
       which gives 16 unit areas per unit of current (about 0.6 % unit sigma). The
       kit's models end at L = 20.2 um, so a longer unit was not possible.
     - Array bench, project row trim_carry (carry error of cell 0, mean and
       3 sigma within 0.08 LSB over 30 samples at every corner), with the worst
       cell printed beside it as carry_worst_lsb.
   * - DR15
     - The memory's sample and preset transmission gates ran in weak inversion, and
       the NMOS half never turned on at ss_cold. On-resistance spread from 4.5 kOhm
       (ff_hot) to 284 kOhm (ss_cold), and the dummies were full size.
     - medium
     - The switches are low-threshold PMOS (sample W 2 um, presets W 1 um, L 0.35 um),
       with dummies of half the switch width. The NMOS halves are gone.
     - Memory bench, project rows sample_switch_ron, preset_switch_ron_cal and
       preset_switch_ron_ref (each a 4x window, 5 samples at every corner) and
       memory_pm_mismatch beside the locked memory_pm.
   * - DR16
     - Half the replica node was a MIM capacitor, which follows the capacitor
       corner, so the replica over compare-node ratio was 1.03 at tt, 1.12 at
       ss_cold and 0.95 at ff_hot.
     - medium
     - The replica carries copies of the compare node's own loads: 21 off switch
       drains, the selected cell's on cal switch, a memory cascode drain, a sample
       switch drain and the same 30 fF of wire.
     - Memory bench, which prints c_cal_ff and c_ref_ff, project row replica_ratio
       (0.97 to 1.03 at every corner). Compare bench at every corner.
   * - DR17
     - The compare bench drove the compare node from an ideal source, which lifted it
       above vdd at its wide fallback spans, and it tested only the first decision.
     - medium
     - The bench feeds the compare node from main cell 0 with its trim DAC and
       switch, against the real LSB array and extra source held in the memory. A
       small delta enters at the cell's source node, ahead of its cascode, so the
       node can never rise above the cell. Five decisions follow the logic's timing
       and trim path, and the last is bisected by count to 0.02 LSB. A run that
       never flips exits with an error and prints no figure.
     - Compare bench, project row compare_threshold at every corner with 5 samples;
       tests/test_compare.py.
   * - DR18
     - One cascode size served every binary bit, so bit 0's cascode ran at 1/64 of
       the MSB current density and the binary weights erred by +0.54 % to -0.14 %
       at ss_cold (-0.09 LSB at each 32-code carry). The W 0.84 um drivers in the
       memory and comparator carried the junction values of W 0.42 um.
     - medium
     - Each binary bit's cascode, and the extra source's, keeps the MSB current
       density with W/L scaled by its weight, at widths near 1 um or more. Every
       device has junction values from its own width.
     - Array bench, which prints weight_b0_pct to weight_b5_pct and
       weight_main_pct at every corner.

The review also asked for an estimate of the noise frozen at sampling and
integration. The noise bench estimates it from .noise at fixed operating points
(the memory in its sampling loop, the compare node in hold with a 2 us integration),
and the project row noise_estimate holds it to the 0.12 LSB budget line at 3 sigma
at every corner. The first estimate, with a 2 pF hold capacitor, was 0.122 to
0.134 LSB, so the hold capacitor was doubled to about 4 pF.

5 Model and match
=================

Building the real-number model from block simulations found one more case, which
carries on the numbering. It is listed in the following table with the change made.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
   * - DR19
     - In the model bench's operating points at typical without mismatch, the
       needed trim (64.146 less 60.002 LSB, so 4.145 LSB) sat within 0.005 LSB of
       trim code 16 (4.140 LSB), because a stack of four units carries about 3.5 %
       more than a quarter unit in the kit's models. Every cell's first decision was then a tie, decided by the compare
       path's threshold of about 0.01 LSB and by numerical error. A model off by
       0.005 LSB would flip all 15 cells together, 3.9 LSB at code 960.
     - high
     - Each trim DAC holds an always-on stack of three units in series (about
       3.4 nA, 0.34 LSB) into its cell. The needed trim at typical moves to
       3.80 LSB, 0.18 and 0.08 LSB from codes 14 and 15. The reference, and so the
       centring of the trimmed cells on 64 LSB, is unchanged.
     - Model bench, project row decision_margin (closest_decision_lsb at least
       0.04 LSB at typical without mismatch, 0.0878 LSB in the CI run), which the
       planted fault trim_offset_dumped fails at 0.0114 LSB. Match bench, row
       model_match.


6 First release
===============

The review of the first release found the cases below, which carry on the
numbering. Each is listed with the change made and the test or run that covers it.
DR24 to DR26 concern the tracking pass, which is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix in the design
     - Covered by
   * - DR20
     - On the whole bench's mismatch samples the model's own calibration landed
       one trim code below the transistors at one or two cells, because its one
       threshold was bisected at the first decision and compared with DC cell
       currents, while the later decisions integrate less than the DC current.
     - high
     - The model takes, for each decision, the integrated less the DC cell
       current from two zero-delta runs of the compare deck along the two search
       paths (the bit above kept or cleared), indexed by the bit under test and
       the bit above it. At tt the whole bench runs the model of each of its
       samples, gives it the whole circuit's own trims, counts the cells whose
       own trims agree, and prints the signed mean decision error. The whole
       bench prints every cell's trim at cal_done.
     - Whole bench at tt at five samples, project row model_given_trims (at
       most 0.05 LSB), and the match bench at tt nominal (row model_match); the
       cell counts and decision errors are recorded in the datasheet, beside the
       per-cell and per-decision thresholds of ``make decisions`` (outside CI).
       The model bisects a second threshold on a compare deck that opens with
       the end of the search of the cell before, for every cell after the
       first; project row decision_bias holds the signed mean decision error
       of the five tt samples within 0.005 LSB (doc/failures.rst, entry 45).
   * - DR21
     - The compare deck left out trim DACs 1 to 14, so every later device drew
       another mismatch than in the core.
     - medium
     - The trim DACs come last in tidal_core, and the compare deck is written from
       the core's own lines in order, with cell 0's trim DAC alone.
     - Model bench, project row cell_draw (cell 0 within 0.002 LSB between the
       decks, every corner, five samples); tests of the deck's instance order.
   * - DR22
     - The noise bands started at 10 kHz, leaving out the slow noise that a held
       trim keeps.
     - medium
     - Both bands start at 1 Hz. Only the memory transistor's own noise below
       1 kHz is left out, because it enters the sample and the decision at most
       16 us apart and cancels.
     - Row noise_estimate at every corner; doc/failures.rst entry 38.
   * - DR23
     - The merged extraction turned coupling capacitance off.
     - low
     - layout/extract.tcl keeps coupling. The merged netlist holds the full
       extraction's capacitance on every node checked.
     - Rows settle, trim_spare and the whole bench, on the extraction.
   * - DR27
     - A threshold bisected at every decision of every cell and sample would
       cost about 2,000 CPU minutes a CI run.
     - high
     - One bisected threshold a sample, at the first decision, to 0.005 LSB,
       and two zero-delta runs for the decision corrections. ``make decisions``
       bisects each cell's first decision and cell 0's later decisions at tt
       without mismatch and at two samples, outside CI.
     - CPU time of the model and match benches in the README; the results of
       ``make decisions`` in the datasheet.
   * - DR28
     - With only the memory drawn, the replica's strap would be extracted while
       the compare node's drains stayed schematic.
     - low
     - The switch cell is drawn with the memory. The replica's copies are the
       kit generator's device, as the switch cell's cal steering device is, the
       cal line carries the strap's twin inside the memory, and a trim plate on
       the replica line takes up what the drawn switch cells add.
     - Row replica_ratio on the extracted switch and memory at every corner.
