# TIDAL

## 1 Description

TIDAL is a 10-bit segmented current-steering DAC on SKY130 that sources 0 to 10.23 uA into one arm of a resistive-bridge sensor (50 kOhm with 5 pF) to cancel the bridge offset. It runs from 1.62 to 1.98 V over 0 to 70 C with 1.8 V MOS only. The four MSBs drive 15 unary PMOS cells of 64 LSB and the six LSBs a binary array of 10 nA units. At power-on each MSB cell is trimmed against a reference of 64.125 LSB held in an NMOS current memory, read by a StrongARM comparator and searched by a 5-bit SAR, so that the DNL at every MSB transition is set by the trim step of 0.25 LSB rather than by unit mismatch.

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

## 3 Results

The results are listed in the following table. Limits are the specification's, as locked in signoff/tidal.limits.toml, except compare_threshold, which is the project's own row. Every figure comes from the schematic (xschem netlists with junction areas and estimated wire loads) in the `signoff run signoff/tidal.toml` of `.ci/run` on a clean clone of this design, and is given as the range over the fixed-seed mismatch samples of that run. Rows marked open stand in signoff/pending with their reason.

| Row               | Limit                    | tt                   | ss_cold              | ff_hot               | Bench, samples   | State   |
|-------------------|--------------------------|----------------------|----------------------|----------------------|------------------|---------|
| function_tt       | 9.92 to 10.54 uA         | 10.08 to 10.23       |                      |                      | whole, 5         | met     |
| function          | 9.72 to 10.74 uA         | 10.08 to 10.23       | 10.03 to 10.18 (4)   | 10.21 to 10.29 (3)   | whole, 5         | open    |
| cal_cycles        | at most 400 cycles       | 383.76               | 383.76 (4)           | 383.76 (3)           | whole, 5         | open    |
| dnl_trim          | at most 0.5 LSB          | 0.13 to 0.23         | 0.20 to 0.24 (4)     | 0.15 to 0.19 (3)     | whole, 5         | open    |
| dnl_raw           | reported (stretch)       | 0.45 to 0.96         | 0.48 to 1.03 (4)     | 0.38 to 0.44 (3)     | whole, 5         | reported |
| trim_spare        | at least 1.0 LSB         | 2.39 to 3.59         | 2.30 to 3.54         | 2.51 to 3.62         | array, 30        | met     |
| compliance        | at most 1.0 LSB          |                      | 0.013                |                      | compliance, 1    | met     |
| settle            | at most 10 us            | 2.01                 | 2.01                 | 2.01                 | settle, 1        | met     |
| power             | at most 50 uW            | 30.4                 |                      |                      | power, 1         | met     |
| memory_pm         | at least 60 deg          | 89.8                 | 88.4                 | 90.0                 | memory, 1        | met     |
| compare_threshold | -0.17 to +0.17 LSB       | +0.02 to +0.05       |                      |                      | compare, 5       | met     |
| logic_reset       | 0 unknown outputs        | 0                    |                      |                      | reset (Icarus)   | met     |
| inl_trim, model_match | as locked            |                      |                      |                      | model, match     | open, not built |
| inl_raw, inl_trim_half, inl_drift | stretch  |                      |                      |                      | model            | not built |
| logic_bench       | 0 failures               |                      |                      |                      | logic            | open, not built |
| flow_drc, flow_antenna, setup_slow, hold_slow, setup_fast, hold_fast | as locked | | | | flow | open, not built |

A number in parentheses is the count of valid runs of five. ngspice voided the others with "time reversal in Icarus Shim VPI" (entry 10 of doc/failures.rst), and the figures of the voided runs, read from their logs, lie in the same ranges. The settle, power, memory and compliance benches have no mismatch. The array bench also prints the reference at 64.11 to 64.16 LSB and the extra source at 1.11 to 1.16 LSB at ss_cold. The carry step of the trim DAC from code 15 to 16 errs by -0.12 to +0.14 LSB on cell 0 and by up to -0.24 LSB over all cells, which is more than its budget line of 0.08 LSB.

The DNL at each MSB transition of the tt run, trimmed and untrimmed, is plotted below for the five mismatch samples. The plot is written by `python3 scripts/plot_dnl.py build/signoff/tidal.sim.whole/spec/whole/tt_sample_*/run.log --title ... --out doc/dnl_msb_tt.png` from the run logs of `signoff sim signoff/tidal.toml whole --corner tt`.

![MSB-transition DNL at tt](doc/dnl_msb_tt.png)

The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 70 C, resistors and capacitors low).

## 4 Pins

The top-level pins are listed in the following table.

| Pin        | Direction | Description                                                                                   |
|------------|-----------|-----------------------------------------------------------------------------------------------|
| vdd, vss   | supply    | 1.62 to 1.98 V                                                                                |
| iref       | input     | 1.00 uA reference current into the pin (100 MOhm source impedance on the bench)               |
| iout       | output    | 0 to 10.23 uA into the bridge arm, compliance 0 to 0.7 V                                      |
| clk        | input     | 1 MHz calibration and code clock                                                              |
| rst_n      | input     | asynchronous reset, active low, returns every trim to code 16; released at least 10 us after vdd and iref are valid |
| cal_start  | input     | a rising edge starts calibration (tied to rst_n in the sensor chip, so it calibrates at power-on) |
| code[9:0]  | input     | DAC code, registered on the rising clock edge, drives the cells whenever calibration is not running |
| cal_done   | output    | high once every MSB cell is trimmed                                                           |

## 5 Calibration sequence

Calibration starts at the rising edge of cal_start and takes 381 clock cycles. Each of the 15 MSB cells takes 20 cycles, the reference being resampled before every cell. A decision is strobed on a rising edge and read on the following falling edge, and the presets are never closed while the memory samples. The steps are listed in the following table.

| Step        | Cycles   | Action                                                                     |
|-------------|----------|----------------------------------------------------------------------------|
| settle      | 80       | bias lines settle, the LSB array and extra source feed the memory          |
| sample      | 4        | memory diode-connected, stores the LSB array plus the extra source         |
| hold        | 1        | sample switch opens, cell k is switched to cal, both nodes are preset      |
| bit         | 5 x 3    | two cycles of integration, strobe, trim bit kept or cleared                |
| done        | 1        | cal_done rises                                                             |
| total       | 381      | 80 + 15 x 20 + 1                                                           |

## 6 Getting started

The PDK must be installed with PDK_ROOT pointing at it, and the scripts need numpy and pytest (.ci/run installs them into build/venv). On a fresh machine the whole-circuit bench runs at typical with

```sh
make all && signoff sim signoff/tidal.toml whole --corner tt
```

and the tests pass with

```sh
make test
```

## 7 Sign-off

The project needs the `signoff` command, a sign-off tool installed on the design machines and not part of this repository (`signoff help` describes it). CI runs `signoff run` on every configuration in signoff/ and prints signoff/pending. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list, which is not a sign-off.

## 8 CPU time

The whole CI run took 20.7 min of wall time on eight cores and 158.7 min of user+sys CPU time (`time bash .ci/run`, clean clone, this design), so a two-core machine needs about 80 min. One whole-circuit run at tt took 6.4 CPU min when run alone (an earlier netlist with a 1 us step limit) and about 12 CPU min with fifteen runs sharing eight cores. The whole circuit contains 686 MOSFET instances (15 trim DACs of 19, 22 switch cells of 14, the array of 33, bias 19, memory 18 and comparator 23) and 6 MIM capacitors.

## 9 Repository layout

The repository is organised as shown in the following table.

| Folder    | Contents                                                         |
|-----------|------------------------------------------------------------------|
| cells/    | xschem schematics and symbols of the analog leaf blocks          |
| spice/    | hand-written SPICE of the core and the top level                 |
| rtl/      | SystemVerilog calibration logic and its d_cosim wrapper          |
| benches/  | ngspice benches and the generator of the whole-circuit deck      |
| scripts/  | Python post-processing (linearity and whole-bench figures)       |
| tests/    | pytest tests, RTL testbenches and test cases                     |
| signoff/  | sign-off configuration, locked limits and pending list           |
| doc/      | design review and design failures                                |
| .ci/      | CI script                                                        |
