# TIDAL

## 1 Description

TIDAL is a 10-bit segmented current-steering DAC on SKY130 that sources 0 to 10.23 uA into one arm of a resistive-bridge sensor (50 kOhm with 5 pF) to cancel the bridge offset. It runs from 1.62 to 1.98 V over 0 to 70 C with 1.8 V MOS only. The four MSBs drive 15 unary PMOS cells of 64 LSB and the six LSBs a binary array of 10 nA units. At power-on each MSB cell is trimmed against a reference of 64.125 LSB held in an NMOS current memory, read by a StrongARM comparator and searched by a 5-bit SAR, so that the DNL at every MSB transition is set by the trim step of about 0.26 LSB rather than by unit mismatch.

## 2 Block diagram

The analog core and the calibration logic are connected as shown below.

```text
iref --> tidal_bias --> vbp, vbc
                         |
                         v
         +------------------------------------------------+
         | unit array (tidal_array, tidal_trim)           |
         |   15 MSB cells of 60 units + 5-bit trim each   |
         |   6 binary LSB bits (1 to 32 units)            |
         |   extra source of 1.125 LSB                    |
         +------------------------------------------------+
                         |
                         v
         switches (tidal_switch): out | dump | cal
              |                             |
              v                             v
 iout --> bridge arm                     cal node --> current memory (tidal_memory)
          (50 kOhm, 5 pF)                   |
                                            v
                              StrongARM comparator (tidal_comparator)
                                            |
                                            | q
                                            v
 clk, rst_n, cal_start, code[9:0] --> tidal_cal logic
                                      (code decoder, sequencer, SAR, 75 trim bits)
                                            |
                                            v
                             controls to the switches and trim DACs
```

## 3 Datasheet

The datasheet, doc/datasheet.rst, holds the pins, the operating conditions, the calibration sequence, the results at every corner with the range over the mismatch samples, the real-number model and its match with the transistors, the calibration logic with its bench and flow, and the plots. Its figures come from the CI run of this design (`bash .ci/run` on a clean clone), and each names the bench that made it and whether it comes from the model, the schematic or the extracted layout.

In that run every configuration ended SIGNOFF PASS, and signoff/pending holds two rows of the project's own: CI takes longer than its budget (section 6), and the stretch row inl_trim_half is missed (below). After calibration the whole circuit at the three corners, five mismatch samples each, gave a full scale of 10.01 to 10.29 uA and an MSB-transition DNL of at most 0.205 LSB (limit 0.5 LSB), on the extracted blocks. The model gave an INL after trim of at most 0.588 LSB over all 1024 codes and 20 samples a corner (limit 1.0 LSB). That misses the stretch row inl_trim_half (at most 0.5 LSB, which gates nothing) at 2 of the 20 tt samples and 3 of the 20 ff_hot samples, and meets it at every ss_cold sample, so the row stays in signoff/pending. The model matched the whole circuit at the 16 MSB-boundary codes within 0.0080 LSB at typical (limit 0.25 LSB), and at the whole bench's five typical samples its own calibration chose the whole circuit's trim at 13 to 15 cells of 15, with a signed mean decision error of +0.0000 to +0.0027 LSB (row decision_bias, at most 0.005 LSB). The four planted faults were each caught. The design review and its findings are in doc/design_review.rst, the design failures met on the way in doc/failures.rst, and the crossings of the corner ranges, run outside CI with `make crossings`, in doc/crossings.rst.

## 4 Getting started

The PDK must be installed with PDK_ROOT pointing at it. The build needs xschem, Magic and Icarus Verilog, the benches ngspice, the logic flow (`make flow`) OpenROAD and Yosys with the OpenROAD flow scripts under FLOW_HOME, and the scripts numpy and pytest, which `make venv` installs into build/venv. `make plots` redraws the datasheet's plots with matplotlib in a virtual environment of its own. On a fresh machine the whole-circuit bench runs at typical with

```sh
make all venv && PATH=$PWD/build/venv/bin:$PATH signoff sim signoff/tidal.toml whole --corner tt
```

and the tests pass with

```sh
make test
```

## 5 Sign-off

The project needs the `signoff` command, a sign-off tool installed on the design machines and not part of this repository (`signoff help` describes it). CI runs `signoff run` on every configuration in signoff/ and prints signoff/pending. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list, which is not a sign-off.

Four planted faults, each a patch that signoff applies to a copy of the project, must each be caught. Their first lines say that they are deliberate test bugs. They are listed in the following table.

| Patch (tests/faults/)          | Slip                                                              | Caught by                      |
|--------------------------------|-------------------------------------------------------------------|--------------------------------|
| hold_capacitor_size.patch      | the memory's hold capacitor drawn and entered at a hundredth of its area | noise_estimate          |
| trim_offset_dumped.patch       | the drain of the trim DAC's offset stack labelled dump, not src   | decision_margin, in the model  |
| preset_after_last_bit.patch    | the presets also close after the last decision of each cell       | logic_bench                    |
| array_drain_column.patch       | one unit of bit 2 drawn onto the drain column of bit 1            | LVS of tidal_array             |

## 6 CPU time

The CI runs of this release are listed in the following table. Each is `time bash .ci/run` with an empty HOME on a clean clone on eight cores, and each ended SIGN-OFF PASSED with every configuration SIGNOFF PASS. The runs of 7fe69bd to a30c54a were made on one machine. The runs of e88a1c3 and b3e1fc7 were made from a clone beside the locked limits, so their lock checks compared them. Commits with the same model in the table simulate the same circuits, and the runs from a30c54a on printed the same worst figure of every row except the start-up time, which moved by up to 0.5 us between runs (datasheet section 5, doc/failures.rst entry 48). The datasheet's figures come from the run of a30c54a.

| Commit  | Model         | Wall (min) | User+sys CPU (min) | User (min) | Sys (min) | signoff/tidal.toml (min) |
|---------|---------------|-----------:|-------------------:|-----------:|----------:|-------------------------:|
| 7fe69bd | one bisection |       31.5 |              227.0 | not recorded | not recorded | not recorded |
| c354144 | one bisection |       34.5 |              243.8 | not recorded | not recorded | not recorded |
| 8398f2f | one bisection |       37.8 |              268.7 | not recorded | not recorded | not recorded |
| a30c54a | two bisections |      42.4 |              302.2 |      298.1 |       4.1 |                     39.9 |
| e6c543e | two bisections |      48.4 |              336.1 |      331.9 |       4.2 |                     45.6 |
| 8f4d3b4 | two bisections |      36.1 |              259.3 |      252.6 |       6.7 |                     33.1 |
| e88a1c3 | two bisections |      33.4 |              229.0 |      223.0 |       6.0 |                     30.5 |
| b3e1fc7 | two bisections |      35.1 |              249.6 |      243.6 |       6.1 |                     32.7 |

**Every run misses the CI budget of 30 min of wall time and about 200 CPU min**, which stays open in signoff/pending. Runs of the same circuits took 33.4 to 48.4 min (e88a1c3 and e6c543e). In the run of a30c54a, tidal_array.toml took 0.8 min, tidal_comparator.toml 1.2 min, and tidal_memory.toml and tidal_switch.toml 0.1 min each. The CI run of the release before took 31.6 min and 228.6 CPU min on another machine.

Where the time goes in the run of a30c54a, as the sum of each run folder's span (wall time of runs that share eight cores, so close to their CPU time): 61 model runs 132.3 min (about 130 s each; on average the source deck's 26 operating points 31.7 s, the settled bisection 29.5 s, the bisection after a search 46.9 s and the two path runs 20.1 s), 15 whole-circuit runs 107.2 min (5.7 to 9.8 min each, the longest at tt, where each also takes the model of its own sample), the compare bench's 15 runs 13.8 min, 90 array runs 12.9 min, the match bench's one run 7.4 min, the memory bench's 18 runs 6.2 min, the flow 2.8 min and the three faults 1.7 min of wall time. Against the run of 8398f2f the model's runs grew by about 38 min: the bisection after a search, which repairs the model's decision bias (doc/failures.rst, entry 45), took 46.9 s a run under load, while the other decks of a model run, which did not change or got faster by themselves, took longer than in that run (source deck 31.7 s against 23.7 s, settled bisection 29.5 s against 25.0 s). Eight runs at once cost more CPU time than one alone: the ff_hot sample 1 whole run took 4.5 min of CPU time by itself against 7.1 min in CI, and a model run at tt without mismatch about 66 s by itself.

This release took out one cost that changes no figure: the compare deck's operating points now start from an initial guess on the memory's gate with room to 400 Newton iterations, which took a compare run at tt from 22.6 to 17.2 s by itself with the same decisions. What else was tried and left out (device bypass, Gear integration, DC sweeps and initial guesses in the model's source deck), and why, is in doc/failures.rst, entry 47. A third attempt would take the resample's residue from one transient run, the held gate's difference times the memory's gm, instead of a second bisection, and would look for a cheaper start of the source deck's operating points that holds at every corner.

`make decisions` (outside CI) took 12.4 min of wall time and 36.6 min of CPU time for tt without mismatch and two samples, in its run for the release before.

The simulated whole circuit contains 932 MOSFET instances (15 trim DACs of 33, 15 MSB switch cells of 14 as extracted, 7 binary and extra switch cells of 14, the merged array of 34, bias 19, memory 40 and comparator 36 as extracted, dummies included) and 5 MIM capacitors, as counted by subcircuit in the netlist of a whole-circuit run of that CI run. The drawn array holds 1,155 unit devices, 975 of them active and 180 dummies.

## 7 Drawn blocks

Four leaf blocks are drawn, each by one Magic Tcl script in layout/ that `make layout` runs, and each has a sign-off configuration of kind analog with one row on the block alone. The benches of signoff/tidal.toml simulate every drawn block from its extraction (capacitance only, coupling included), while the bias and the trim DACs are schematics and the nets between blocks keep their estimated wire loads. The drawn blocks are listed in the following table, with the results of `signoff run` on each block's configuration in the CI run of a30c54a (section 6). doc/datasheet.rst, section 5.1, gives their figures.

| Block            | Size (um)     | Devices                          | DRC and LVS | Row on the block alone                         | Picture                |
|------------------|---------------|----------------------------------|-------------|------------------------------------------------|------------------------|
| tidal_array      | 96.5 x 348.7  | 1,155 unit PMOS, 180 of them dummies | clean, match | main_spread, at most 2.6 LSB              | doc/tidal_array.png    |
| tidal_switch     | 17.4 x 4.6    | 14 MOSFETs                       | clean, match | switch_rout, at least 3 GOhm at 0.7 V         | doc/tidal_switch.png   |
| tidal_memory     | 70.8 x 51.2   | 40 MOSFETs and a 44 x 44 um MIM  | clean, match | sample_switch_ron_block, 4 to 16 kOhm         | doc/tidal_memory.png   |
| tidal_comparator | 17.8 x 25.4   | 36 MOSFETs, 4 of them dummies    | clean, match | comparator_offset, 3 sigma at most 5 mV       | doc/tidal_comparator.png |

The array is simulated with the parallel units of each source merged into one device (mult equal to their count), and the memory from an extraction whose junctions are distributed among the devices of a net, because Magic otherwise gives a shorted dummy the whole diffusion of its net (doc/failures.rst, entry 39). Both netlists are written by layout/extract.tcl. The replica node's copies of the compare node's loads are the kit generator's device, as the switch cell's cal steering device is, and a metal1 trim plate on the replica line takes up what the drawn switch cells add. The comparator was drawn twice: at its first sizes it missed its offset row, and the second drawing widens the input pair and lengthens the latch (doc/failures.rst, entry 43).

The pictures are redrawn with `make picture`, which needs a Python with the klayout module (KLAYOUT_PYTHON).

## 8 Repository layout

The repository is organised as shown in the following table.

| Folder    | Contents                                                         |
|-----------|------------------------------------------------------------------|
| cells/    | xschem schematics and symbols of the analog leaf blocks          |
| layout/   | Magic scripts of the drawn blocks, their extraction and picture script |
| spice/    | hand-written SPICE of the core and the top level                 |
| rtl/      | SystemVerilog calibration logic, its d_cosim wrapper and the real-number model of the core |
| benches/  | ngspice benches, the whole-deck generator, the whole, model, match, compare, noise and decisions benches, crossing corners |
| scripts/  | Python post-processing (linearity) and plot scripts                |
| tests/    | pytest tests, RTL testbenches, test cases and planted faults     |
| signoff/  | sign-off configurations, locked limits and pending list          |
| flow/     | OpenROAD flow configuration, constraints and script of the calibration logic |
| doc/      | datasheet, design review, design failures, crossings and plots   |
| .ci/      | CI script                                                        |
