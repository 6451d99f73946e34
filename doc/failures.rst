=====================
TIDAL design failures
=====================

1 Scope
=======

The failures below were met while the design was built. Each figure comes from an
ngspice run of the schematic at typical, unless the entry names another corner.

2 Cascode bias at ss_cold
=========================

:Symptom: vbc sat at 0.07 V at ss_cold, which left no room for the unit cascode.
:Cause: The cascode-bias diode was sized at W = 0.5 um, L = 8 um.
:Fix: The diode is now W = 0.5 um, L = 2 um, and the MSB cascodes are widened to
      W = 4 um, L = 0.5 um. The unit Vsd is about 0.25 V at every corner.

3 Memory cascode bias
=====================

:Symptom: The memory drain sat below its Vdsat of about 0.3 V.
:Cause: The memory cascode was biased from a single L = 8 um diode.
:Fix: A stacked L = 40 um diode now biases it, and the drain sits near 0.5 V.

4 Power-up of vbp
=================

:Symptom: In the 2.5 us after the supply ramp ngspice took about 1,150 time points
          with some 35 Newton iterations each, and a 60 us start-up cost
          206 CPU seconds.
:Cause: At power-up vbp tracked vdd through about 80 pF of unit gates, and the unit
        drains floated.
:Fix: The vbp diode branch now carries 4 uA (400 units), and a start-up boost pulls
      vbp down at power-up. The boost is a detector of twelve units against a 62 nA
      sink, an inverter and a weak NMOS pull-down on vbp. The same 60 us now takes
      20 CPU seconds, and vbp settles within 0.1 mV about 10 us after the supply.

5 Ripple on the measured output current
=======================================

:Symptom: The trimmed transfer, read as the current in the zero-volt source in
          series with the bridge, showed a 1 MHz ripple of up to 1 uA.
:Cause: Trapezoidal integration rang on the capacitor current at large time steps.
        The ripple was not in the circuit.
:Fix: The bench reads the settled bridge voltage instead.

6 Wide co-simulation port
=========================

:Symptom: Found by reading before the first whole run: the wrapper had one output
          port of 191 bits and the top level had bracketed nets on its A lines.
:Cause: Icarus passes at most 32 bits of a port through d_cosim, and a bracketed
        net on an A line stops the ngspice parser.
:Fix: The wrapper has six output ports of at most 32 bits each, and every net
      on an A line is named with underscores.

7 Analog clock edges
====================

:Symptom: With the clock fed as an analog pulse through 1 kOhm, the whole bench
          took about 2.3 CPU seconds per simulated microsecond (65 us in
          150 CPU seconds), which puts a whole run near 24 CPU minutes.
:Cause: Every clock edge is a breakpoint, after which ngspice restarts from a
        step of a fraction of a nanosecond, about 20 time points an edge.
:Fix: clk reaches only the co-simulated logic, so the top level takes it as a
      digital net and the bench drives it from a digital oscillator (d_osc,
      1 ns edges). The run fell to about 0.8 CPU seconds per simulated us.

8 No operating point at ss_cold
===============================

:Symptom: At ss_cold the bias block, and with it every bench, found no operating
          point, even with all sources at 0 V.
:Cause: The sink of the start-up detector was a stack of two NMOS of
        W = 0.42 um, L = 20 um, whose body node left the matrix singular at
        that corner.
:Fix: The stack is W = 0.5 um, L = 20 um, and the detector has twelve units to
      keep its ratio near two.

9 Full-scale spread under mismatch
==================================

:Symptom: Five mismatch samples at typical gave a full scale of 9.71 to
          10.45 uA, below the 9.92 uA of the function_tt row in one sample.
:Cause: The NMOS mirror from iref to the vbp branch was W = 1 um, L = 4 um,
        whose mismatch alone is about 3 % of the ratio.
:Fix: The mirror devices are W = 2 um, L = 20 um, for a ratio sigma near 0.7 %.

10 Time reversal in the co-simulation
=====================================

:Symptom: ngspice printed "time reversal in Icarus Shim VPI", which voids the run,
          in every sample with a 1 us maximum step, and with a 100 ns step in one
          of five tt samples. With a 100 ns step and itl4 = 100 it still voids
          ss_cold sample 5 and ff_hot samples 2 and 4. The runs are repeatable, and
          the figures in the voided logs lie with those of the valid runs.
:Cause: clk reached the logic as a digital net, so its edges were not analog
        time points. Icarus runs only after a step is accepted and changes its
        outputs at an edge inside that step, and d_cosim then makes ngspice redo
        the step up to the edge. When the redone step was rejected, ngspice
        accepted a point before the edge, which Icarus had already passed. Every
        void sat exactly on a clock edge (330.5, 313.0 and 399.5 us).
:Tried: A 1 us step with trtol 7 (three to eighteen voids a run), trtol 3, the
        gear method with a 200 ns step (eleven), and a 100 ns step with the default
        trtol, then with itl4 = 100. Each only made the void rarer.
:Fix: The whole bench holds a triangle source (PULSE(0 1 0 0.5u 0.5u 0.5u 2u)
      into 1 MOhm) whose corners fall on every clock edge, so each edge is a
      breakpoint and no step ends past an edge that Icarus has taken. The error
      stays visible, and signoff still voids any run that prints it. With the
      breakpoints the step limit went from 100 ns back to 500 ns and itl4 to its
      default. The first cut then ran all five samples at ss_cold and at ff_hot
      with no void (signoff sim, whole bench), and one run at tt without
      mismatch took 2.6 CPU minutes.

11 Metastable output latch in an operating point
================================================

:Symptom: A power bench that starts from the operating point read about 53 uW.
:Cause: The operating point leaves the comparator's SR output latch midway, and a
        noiseless transient never resolves it, so it draws about 12.6 uA.
:Fix: The power bench sends one strobe, as the last decision of a calibration
      does, before it averages the supply current.

12 Trim unit length
===================

:Symptom: Trim units of a larger W and L at the array unit's W/L, with mult for
          the weight, would have needed L = 60 to 80 um to bring the carry step
          of the trim DAC within 0.08 LSB at 3 sigma.
:Cause: The kit's pfet_01v8 models end at L = 20.2 um.
:Fix: Every trim bit is a stack of four array units in series, weighted by mult
      (1, 2, 4, 8 and 16). That is 16 unit areas per unit of current, about
      0.6 % unit sigma. The carry error from code 15 to 16 is now 0.017 to
      0.019 LSB at 1 sigma (array bench, 30 samples at each corner), against
      0.063 LSB before.

13 Subcircuit parameters of the switch
======================================

:Symptom: ngspice stopped with "Mismatch: 0 formal but 1 actual params" on a
          tidal_switch instance that set its cascode size.
:Cause: xschem, writing a cell as its own top level, leaves the symbol
        template's parameters off the .subckt line.
:Fix: The symbol's format carries @wc=4 and @lc=0.5 tokens, which print nothing
      on instance lines and put the defaults on the .subckt line.

14 Narrow binary cascodes
=========================

:Symptom: Binary cascodes scaled strictly by W/L (W 0.42 to 0.5 um) left the bit
          drains 57 to 72 mV below the mains' at ss_cold, and the binary weights
          still erred by about +0.4 %.
:Cause: The kit's threshold rises steeply below a width of about 1 um.
:Fix: Each cascode keeps the W/L of its weight at a width near 1 um or more. The
      drains now sit within 11 mV of the mains' at every corner, and the weight
      errors are below 0.1 % without mismatch.

15 Stacked trim step
====================

:Symptom: The trim step is 0.253, 0.259 and 0.265 LSB at ss_cold, tt and ff_hot
          (array bench, trim_step_lsb), not 0.25 LSB.
:Cause: In the kit's models a stack of four units carries 1.2 to 6.3 % more than
        a quarter of one unit.
:Tried: Widths of 0.48 to 0.60 um for the stacked devices. The width bin below
        0.55 um is steep and moves with the corner, so the stacked devices keep
        the array unit's W = 0.5 um and track it over corners.
:State: Accepted. The search residual grows by at most 0.008 LSB, the range is
        7.85 to 8.2 LSB, and the carry error's mean moves by up to 0.015 LSB.

16 Replica node too large
=========================

:Symptom: With a full copy of the selected cell on ref (on cal switch, cascode
          drain, out and dump switch sources), the replica over compare-node ratio
          was 1.046 at tt, 1.050 at ss_cold and 1.033 at ff_hot.
:Cause: The selected cal switch carries the cell current at a Vsd of about 0.18 V
        and acts as a common-gate stage that shields the cascode drain behind it.
        Taking the real cell off cal removed only 0.55 fF, while the copy added
        3.34 fF.
:Fix: The replica keeps only the on switch, with its far side open. The ratio is
      0.994 to 1.006 at the three corners (memory bench).

17 Replica wire load
====================

:Symptom: Once the MIM half of the replica was removed, the ratio was 0.61.
:Cause: The estimated wire load of ref was 5 fF against 30 fF on cal.
:Fix: Both nodes carry the same 30 fF of wire.

18 Compare bench time step
==========================

:Symptom: One compare sample took about 4 CPU minutes, with 4,714 time points in a
          19.6 us transient.
:Cause: The transient had no maximum step, so ngspice held the step to its 5 ns
        print step.
:Fix: tran 50n 19.6u 0 100n, which gives 857 points and about 1.5 CPU minutes a
      sample.

19 Whole-circuit run on the drawn array
=======================================

:Symptom: With Magic's full extraction of the array, one whole run at tt took
          20.7 CPU minutes against a budget of 8, and 1.5 GB of memory.
:Cause: The full extraction simulates all 1,155 units, dummies included, as
        separate devices.
:Fix: Every bench of the main configuration uses Magic's extraction with the
      parallel units of each source merged into one device and mult equal to m,
      so each source keeps the mismatch of its whole area. One tt run without
      mismatch then took 5.3 CPU minutes with the same figures. The analog
      configuration of the array still judges the full extraction.

20 Floating substrate in the merged extraction
==============================================

:Symptom: The units of the merged array ran at 1.37 nA instead of about 10 nA with
          almost no spread over 30 samples, and trim_spare fell to -10.5 LSB.
:Cause: Magic left the substrate as a node with only capacitors on it. The
        operating point was singular, and ngspice silently fell back to a
        transient operating point.
:Fix: The merged netlist ties the substrate to ground. The units run at 9.82 to
      10.00 nA.

21 Cell named after its save path
=================================

:Symptom: The extraction found no cell tidal_array, because the top cell of the
          GDS was named after the path it was saved to.
:Fix: The layout script renames the cell before a plain save.

22 Noise frozen on the hold capacitor
=====================================

:Symptom: The noise estimate was 0.122 to 0.134 LSB at 3 sigma, above its 0.12 LSB
          line of the DNL budget at tt and ff_hot.
:Cause: The sampled part (0.095 to 0.106 LSB) is the gate noise of the sampling
        loop, in which the LSB array's own current noise dominates, frozen on a
        2 pF hold capacitor.
:Fix: The hold capacitor is 44 um square (about 4 pF). The estimate is 0.104 to
      0.114 LSB. The sampling time constant is then about 1.2 us, against 4 us of
      sampling from a gate that is already held near its value.

23 Start-up bench operating point
=================================

:Symptom: signoff noted that the start-up bench's operating point converged only
          by ngspice's transient fallback.
:Cause: The bench starts with the supply and the reference at 0 V, where the
        operating point is singular.
:Fix: The transient starts from 0 V on every node with uic, which is the state a
      supply ramp from zero implies. The settling times moved by less than 1 us.

24 Compare bench cascodes
=========================

:Symptom: After the binary cascodes were resized, the compare bench still built
          its LSB array and extra source with the MSB cascode, so its reference
          was not the core's.
:Cause: The bench wrote its own switch lines without the core's cascode sizes.
:Fix: The bench reads the sizes of the binary and extra switches from the core
      netlist and refuses to write a deck without them.

25 Operating points of the model bench
======================================

:Symptom: Every operating point of the core with its sources on probes took about
          400 Newton iterations and 1.6 s, and a DC sweep was no faster per point.
:Cause: With every switch's cal terminal on a probe, the compare node and its
        replica were left to the memory and comparator alone and floated in DC, so
        ngspice fell back to gmin stepping at every point.
:Fix: The probed core leaves out the memory, the comparator and the wire loads.
      They are the last instances of the core, so every source keeps its mismatch
      draw. An operating point now takes about 60 iterations and 0.5 s.

26 Transient characterisation of the trim DAC
=============================================

:Symptom: With the trim code stepped every microsecond in one transient, trim code
          16 read 3.89 LSB against 4.14 LSB from operating points, and the cell
          current swung by 5 nA every half microsecond.
:Cause: A step limit of 50 to 100 ns made the trapezoidal rule ring, and the trim
        stacks' inner nodes, charged by nanoamps, settle over microseconds. With a
        20 ns limit a bit still read 0.02 LSB short 2 us after switching.
:Fix: The model bench takes the currents from operating points.

27 Trim stack width
===================

:Symptom: A trim stack at W = 0.485 um carried 2.4 % more current than at 0.5 um,
          and one at W = 0.52 um gave a trim step of 0.240 LSB at 0 C and 0.266 LSB
          at 70 C against 0.256 and 0.263 LSB at 0.5 um.
:Cause: The kit's narrow-width behaviour near W = 0.5 um at L = 20 um.
:Fix: The trim units keep the array unit's W = 0.5 um, and DR19 is met with an
      always-on half-step stack instead.

28 String parameters in Icarus
==============================

:Symptom: The model read no parameter and vvp printed operand width errors.
:Cause: A case statement on a string variable compares wrongly in Icarus 13.
:Fix: The parameter names are compared with if and else.

29 Model controls before reset
==============================

:Symptom: The model counted invalid controls at the first clock edge of its bench,
          and at edges where flops and gates changed in the same time step.
:Cause: The logic's flops are unknown until rst_n falls, and a check at each change
        saw a half-settled edge.
:Fix: The benches start rst_n high and drop it, and the model checks its controls a
      picosecond after each change.

30 Unknown bits in a wide concatenation
=======================================

:Symptom: In the logic bench the model's iout read NaN and its control-error count
          rose, with every control known, after a long message had been printed.
:Cause: Icarus's $isunknown tests whole 32-bit words of a concatenation without
        masking the bits past its end, and those bits come from a buffer that
        formatted strings also use.
:Fix: The model tests its controls with a reduction XOR against x.

31 Routing check after extraction
=================================

:Symptom: The flow's router ended with no violation, but drt::check_drc on the final
          design found 2,454 in the same OpenROAD session.
:Cause: The check ran after the Liberty, the SDC and the extracted parasitics had
        been loaded.
:Fix: The flow script runs check_drc and check_antennas first in the session, right
      after the design is read. Both find no violation.

32 Strobe checks of the logic bench
===================================

:Symptom: A planted slip that reads q on the strobe's own edge passed the logic
          bench.
:Cause: A dangling else bound every per-strobe check to the wrong branch, so none
        ran.
:Fix: The checks have their own begin and end, and the slip now fails the bench.

33 Length of the trim offset
============================

:Symptom: With an eight-unit stack for half a trim step in every trim DAC, one
          whole-circuit run at typical took 7.0 CPU minutes against 3.4 before.
:Cause: Seven inner nodes a cell, each charged by about a nanoamp through L = 20 um
        gates, took about 60 % more Newton iterations in a 100 us ramp of the core.
:Fix: The offset is a stack of three units (0.34 LSB), which moves the typical
      needed trim 0.08 LSB off code 15. The same ramp then took no more iterations
      than the core without an offset.


34 CPU time of the sign-off with the model
==========================================

:Symptom: With the model, match, logic and flow benches added, a CI run on a clean
          clone was still in signoff/tidal.toml after 35 minutes, past the 30-minute
          aim.
:Cause: The 60 model runs and the match run came on top of 15 whole-circuit runs
        of 6 to 8 CPU minutes each, and every deck used the default sparse
        solver.
:Fix: The whole, compare and model decks use KLU, which gave the same figures
      to the last printed digit at typical. Run four at a time, one whole run took
      258 s against 372 s, a compare run 37.5 s against 46.3 s and a model run
      26.8 s against 38.1 s.


35 Coupling capacitance lost in the merged extraction
=====================================================

:Symptom: The merged array netlist gave src_m[0] 59.7 fF and vbp 1.49 pF, against
          87.9 fF and 1.81 pF in the full extraction.
:Cause: ``extract no all`` also turns coupling off. Turning it back on with
        ``extract do coupling`` after ``extract no all`` gave coupling capacitors
        about 500 times too large (vbp 633 pF).
:Fix: layout/extract.tcl keeps every extraction option but resistance. The merged
      netlist now holds the full extraction's capacitance on every node checked
      (src_m[0] 87.9 fF, src_m[7] 85.7 fF, src_l[0] 29.6 fF, vbp 1810 fF).

36 Mismatch draws of the compare deck
=====================================

:Symptom: Cell 0 differed by up to 0.044 LSB between the model's deck of the core
          and the compare deck of the same mismatch sample.
:Cause: The compare deck left out trim DACs 1 to 14, which stood ahead of the
        switches, memory and comparator in the core, so every later device took
        another draw.
:Fix: The trim DACs come last in tidal_core, and the compare deck is written from
      the core's own lines in their order, without trim DACs 1 to 14. The model
      bench prints the difference (row cell_draw).

37 Cell 0's current in the two decks
====================================

:Symptom: After the reordering, cell 0 still read 0.0004 LSB lower in the compare
          deck at typical without mismatch, and up to 0.0015 LSB lower under
          mismatch.
:Cause: The compare deck read the dump drain alone, while the off cal drain leaked
        into the compare node, and its operating point was solved to a tighter
        tolerance (reltol 1e-4) than the model's (1e-3).
:Fix: Both decks sum every drain of cell 0 (out, cal and dump) and solve at
      reltol 1e-4.

38 Slow noise in the noise estimate
===================================

:Symptom: With both .noise bands from 1 Hz instead of 10 kHz, the estimate read
          0.120 LSB at tt against the 0.12 LSB line.
:Cause: The trims are held for hours, so the slow noise of the cell and of the
        LSB array is frozen into them, and the bench had left it out. It also
        counted the memory transistor's own slow noise twice (in the sampled
        gate and in the held current), where it cancels.
:Fix: Attempt 1. Both bands run from 1 Hz, and only the memory transistor's own
      noise below 1 kHz is taken out, because it enters the sample and the
      decision at most 16 us apart. The estimate reads 0.1161, 0.1121 and
      0.1199 LSB at tt, ss_cold and ff_hot (schematic memory and switch from
      ``signoff sim``, extracted array). The line is met at every corner with
      0.0001 LSB to spare at ff_hot. A larger hold capacitor is the next step
      should the margin be lost.

39 Junctions of the memory's shorted dummies
============================================

:Symptom: With the drawn memory, the replica ratio read 1.08 to 1.10 against
          0.97 to 1.03.
:Cause: Magic's ext2spice gives a device whose source and drain share a net that
        net's whole diffusion area on one terminal. The dummy on ref took
        3.84 um2 and 41.6 um of junction on top of the 22 copies that own it.
:Fix: The core simulates the memory from its own extraction with junctions
      distributed among the devices of a net (``ext2spice -d``).

40 Replica ratio with the switch cells drawn
============================================

:Symptom: With the switch and memory both drawn, the ratio read 0.981, 0.982 and
          0.968 at tt, ss_cold and ff_hot.
:Cause: Each MSB switch's drawn cal drain and its wiring carry about 0.33 fF that
        the replica's copies and their bridges do not.
:Fix: A metal1 trim plate of 2 um by 18 um on the replica line. The ratio reads
      1.000, 1.001 and 0.988.

41 Device probes on an extracted memory
=======================================

:Symptom: The memory bench read the switch resistances from the devices' gds,
          which an extracted memory no longer names.
:Cause: signoff renumbers the devices of an extracted block.
:Fix: Each resistance is the 1 Hz AC drop across the switch over the current that
      only it carries. The figures read 1 to 3 % higher than before, because they
      now include the devices' series resistance.

42 Drawing the compare path
===========================

:Symptom: The first drafts of the switch, memory and comparator failed DRC and
          the comparator's extracted offset.
:Cause: The kit generator's unused gate contacts are below the metal1 minimum
        area (0.067 against 0.083 um2), the MIM generator stops at 30 um, tap
        contacts sat 0.115 um from a strip end against 0.12 um, poly contacts
        need 0.235 um to p+ diffusion, and in the comparator the clock track ran
        beside one latch node only, which gave 6.4 mV of extracted offset.
:Fix: Each unused gate contact gets a metal1 pad, the 44 um MIM is drawn by hand,
      the contacts and tracks were moved, and the comparator's clock track runs
      between the two latch nodes.

43 Comparator offset as drawn
=============================

:Symptom: The drawn comparator's offset read 8.4, 8.5 and 9.3 mV at 3 sigma over
          30 samples at tt, ss_cold and ff_hot on the extraction, against the
          5 mV budget (row comparator_offset). The schematic alone read 6.8 mV at
          tt.
:Cause: The input pair (W 5, L 2, sigma of Vgs difference 1.6 to 2.0 mV) gives
        about 5 mV at 3 sigma by itself, and the latch NMOS pair (W 1, L 0.15,
        sigma 30.8 mV) reaches the input at a factor of about 0.08 and adds as
        much again. A resizing run on schematic copies at tt, 100 samples, gave
        5.5 mV with the latch NMOS at W 2, L 0.3 and 3.7 mV with the input pair
        also at W 10, L 2.
:Fix: The second drawing widens the input pair to W 16, L 2 (four fingers of
      W 4 in the cross-quad) and the latch to N1 and N2 at W 3, L 0.3 and P1
      and P2 at W 2, L 0.3, with the reset devices R3 and R4 at L 0.3. The
      offset bench reads q at 25 ns instead of 8 ns, because the larger pair's
      kickback pulls both inputs about 0.2 V down and a decision near the
      threshold at ss_cold then takes up to 10 ns, still far inside the
      500 ns half cycle. On the extraction the row reads at most 3.1 mV at
      3 sigma (ff_hot, 30 samples), and the block grows from 13.2 x 19.4 um to
      17.8 x 25.4 um.

44 The model's threshold rounded by its bisection
================================================

:Symptom: The first run of ``make decisions`` at tt bisected the first decision
          of every cell. Against cell 0, the other cells' thresholds (in the
          model's DC terms) read +0.000 to +0.022 LSB higher in sample 1 and
          -0.018 to +0.002 LSB in sample 2, every cell of a sample the same way.
:Cause: The model's one threshold a sample was bisected in the compare bench's
        bracket of 0.3 LSB halved four times, so it lay anywhere in a last step
        of 0.019 LSB and carried up to 0.01 LSB of rounding into every decision
        of its sample. The common sign over a sample's cells is cell 0's own
        rounding.
:Fix: The model bisects its one threshold with six halvings (0.005 LSB), which
      costs two more runs of the one-decision deck, and ``make decisions``
      bisects every threshold as finely.

45 The net threshold moves along the search
==========================================

:Symptom: ``make decisions`` at tt bisected cell 0's net threshold at every
          decision of the model's two paths. It sits 0.001 to 0.015 LSB above
          the first decision's (mean of the eight later decisions 0.0075 LSB
          without mismatch, 0.0068 and 0.0032 LSB at samples 1 and 2), where
          the model takes it as equal. The largest moves are at codes 12, 14
          and 15 of the downward path and at code 24 of the upward one.
:Cause: The reference that every cell after the first resamples after the
        search of the cell before, found in the third attempt (below). A second
        look (attempt 2) took the flips in the model's own DC
        terms, the cell's DC current at the code plus the share of the delta
        that reaches its drains (0.9968 at tt). Against the compare deck's
        bisected flips the zero-delta window offsets then read +0.113 LSB at
        code 24 and +0.050 LSB at code 20 (mean of the eight later decisions
        +0.018 LSB, tt without mismatch), because in those runs the compare
        node runs away at every decision but the first. The whole circuit,
        though, agrees with those offsets better than with the compare deck's
        flips (below), so the compare deck and the whole circuit do not decide
        alike at the later positions, by up to about 0.05 LSB. A largest time
        step of 500 ns, the whole deck's, instead of the compare deck's 100 ns
        moved the compare deck's flips at codes 24 and 20 by at most 0.006
        LSB, the whole deck's reltol of 1e-3 instead of 1e-4 moved the flip at
        code 20 by 0.006 LSB, every control driven through 1 Ohm with 10 ns
        edges, as the logic's bridges drive them, instead of through 1 kOhm
        with 5 ns edges moved it by 0.004 LSB, and q's 5 fF load taken off
        moved it by less than the bisection's step, so none of these is the
        difference. Still untested are the states of the other cells and the
        binary array, and the whole circuit's bias as it settles.
:Fix: Repaired in the third attempt. The second attempt held the cell near its
      threshold at every decision of each path run and placed each flip by the
      compare node's distance from its level at the first decision's flip over
      its slope there. On the whole bench's five tt samples the model's own
      trims then agreed with the whole circuit at 10 to 13 cells of 15 against
      12 to 14 before, so it was taken out.

      The third attempt looked at the whole circuit itself. A whole run at
      ss_cold without mismatch, with the memory's gate and the compare node
      saved, showed that only cell 0 samples its reference through the settle
      phase. Every later cell resamples it for four and a half cycles from the
      state that the strobe of the cell before left (the compare node near
      0.60 V), and the sampling loop, the 4 pF hold capacitor over the memory's
      gm, settles with a time constant of about 2 us: the gate held for cells 1
      to 14 sat 0.094 mV above cell 0's, and the compare node of each of them
      gained 6.6 mV less over the first integration. The compare deck, which
      samples from a settled operating point, decides as cell 0 does. A
      compare deck that opens with the end of a search (hold, preset, two
      cycles of integration, the strobe, then the resample) moved the first
      decision's bisected threshold by +0.027 LSB at tt without mismatch.
      Leaving the later trim DACs out of the compare deck, which load only
      vbp, moved the windows by at most 0.003 LSB, and presetting the compare
      node before the resample left the held gate's residue as it was
      (+0.10 mV), so neither is the difference.

      The model now bisects both thresholds of each sample: the settled one
      for cell 0 and the one after a search (row resample_lsb of its
      parameters, the difference) for every later cell, told apart by the
      length of the sample phase. On the whole bench's five tt samples
      (``signoff sim`` of the whole bench, seed 1) its own trims agree with the
      whole circuit at 15, 14, 13, 13 and 13 cells, and the signed mean
      decision error reads +0.0000 to +0.0027 LSB, within the 0.005 LSB of the
      new row decision_bias. The shift read +0.021 to +0.029 LSB at those
      samples. The remaining disagreeing cells still sit a code below the
      whole circuit's, at 0.004 to 0.031 LSB from the threshold. The second
      bisection took 46.9 s a model run on average in the CI run of this
      change (eight runs at once).

46 Cell 0 read through another steering device
==============================================

:Symptom: In the first CI run of this release row cell_draw read 0.00211 LSB at
          ss_cold sample 2 and -0.00206 LSB at sample 3, against 0.002 LSB,
          while the other samples read -0.0016 to +0.0011 LSB.
:Cause: The model's DC deck read cell 0 through its output steering device,
        with its output at 0 V, and the compare deck through its dump device.
        The two paths differ by up to 0.002 LSB under mismatch at ss_cold, so
        the row measured the steering devices as well as the draws. A rerun
        with both points solved to reltol 1e-6 printed the same figures.
:Fix: The DC deck takes one more point, cell 0 at its dump at trim code 16,
      the compare deck's state, and the row compares that. The same three
      ss_cold samples then read -0.00017 LSB each (``signoff sim`` of the model
      bench), the difference left being the leakage of the off drains, which
      sit at other voltages in the two decks.

47 CI over its time budget
==========================

:Symptom: The CI run of the release before took 31.6 min of wall time and 228.6
          CPU min on eight cores, and 44.8 min on the machine that landed it,
          against the budget of 30 min and about 200 CPU min.
:Cause: Three benches paid twice. The match bench repeated the whole bench's
        five typical samples (about 33 CPU min), the memory bench held a
        second copy of the core for its hold states (about 5 CPU min a
        corner), and in the model's source deck the replica node and the
        StrongARM's tail floated, set by leakage alone, so 20 of its 26
        operating points went through gmin stepping (44 s a run, 61 runs).
:Fix: The whole bench runs the model of each typical sample beside its own run,
      and the match bench keeps the locked case without mismatch. The memory
      bench holds the states on its one core through alter lines and forcing
      sources of 1e15 Ohm that drop to 1 mOhm. The source deck holds the
      replica node at vdd/2 and leaves the comparator deciding, which no probe
      reaches: 21 s a run, with every figure of the model unchanged to the
      printed digit at tt.

      A second attempt on the budget, in this release, looked for CPU time
      that changes no figure. The compare deck's operating points started
      from zero volts, where Newton missed in 100 iterations and each run's
      operating point went through gmin stepping (about 970 iterations). An
      initial guess of 1.2 V on the memory's gate, which then samples the
      reference near 0.9 V, with room to 400 iterations, took a compare run at
      tt from 22.6 to 17.2 s alone, with the same decisions; the compare bench
      at ss_cold printed the same five thresholds. The same guess at 0.4 V in
      the model's source deck, where the idle memory's gate rests at 0.17 V
      (ff_hot at 70 C) to 0.28 V (ff_hot at 0 C), took tt from 33 to 10 s but
      ff_hot from 17 to 47 s, because Newton converges only from just above
      that level. A DC sweep of a point index, each point starting from the
      one before, gave the same currents within 0.001 LSB, but with the same
      guess it took 52 s at ff_hot and without it 74 s at tt, most points
      again through gmin stepping. Both were left out. In the whole deck ngspice's device bypass took a run at ss_cold
      from 311 to 241 s but moved 10 of the 15 trims at cal_done, and Gear
      integration took 397 s, so neither is used. Of its 17,255 accepted time
      points, 9 a cycle are the floor that the clock grid's breakpoints set
      (each half cycle restarts at a step of at most 50 ns) and about 120 fall
      on each of the 75 decisions; the run is 78,127 Newton iterations at
      about 3 ms of device loading each. The third DR20 attempt adds a
      bisection to every model run (46.9 s on average in CI), and the CI run
      of that change took 42.4 min of wall time and 302.2 CPU min (48.4 min and
      336.1 CPU min in a rerun of the same circuits): the row
      ci:budget stays open (attempt 2 of 3). A third attempt would take the
      resample's residue from one transient run, the held gate's difference
      times the memory's gm (0.1 mV at about 3 uS gives 0.03 LSB, as the
      bisection found at tt), instead of a second bisection, and would look
      for a start of the source deck's operating points that holds at every
      corner. The compare node's level before the strobe does not serve for
      the residue: over its slope (0.17 V/LSB) it gave 0.081 LSB at tt
      without mismatch where the bisection gave 0.026 LSB, so the deck after
      a search flips about 9 mV lower in the compare node less its replica
      than the settled deck, for a reason not looked into.

48 Start-up time between runs
=============================

:Symptom: Three CI runs of the same circuits (commits 8f4d3b4, e88a1c3
          and b3e1fc7) printed the start-up time at tt as 24.36, 24.80 and
          24.33 us and at ss_cold as 25.90, 26.19 and 25.91 us. Every other
          row of signoff/tidal.toml printed the same worst figure and range.
:Cause: The decks of the first two runs were the same. Magic writes the
        drawn blocks' extracted capacitors in a different order, and with
        their terminals swapped, from one extraction to the next. Sorted and with each pair in one
        order, the two netlists hold the same capacitors. ngspice then takes
        other time steps (345 and 343 points at tt), which the bench allows
        up to 1 us apart, and the crossing is interpolated between them.
:Fix: None yet. The row keeps 64 us of margin against its 90 us limit, and
      the datasheet quotes each run by commit. A smaller maximum step in
      benches/startup.sp, or extracted netlists written in a fixed order,
      might make the figure repeat. Neither was tried.
