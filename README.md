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

The results of the CI run of this design (`bash .ci/run` on a clean clone, `signoff run` on signoff/tidal.toml and signoff/tidal_array.toml) are listed in the following table. Each figure is the range over the fixed-seed mismatch samples of that run at each corner, with the sample count in the last column. Every bench of tidal.toml holds the analog blocks as schematics (xschem netlists with junction areas and estimated wire loads) and the unit array as its merged extraction from the drawn layout. main_spread runs on the full extraction of the layout alone, and noise_estimate is an estimate from .noise. Limits are the specification's, as locked in signoff/tidal.limits.toml, for the rows marked locked, and the project's own otherwise. The margin is the distance from the worst figure to the nearest limit.

| Row                   | Limit               | tt               | ss_cold          | ff_hot           | Margin       | Kind, samples   |
|-----------------------|---------------------|------------------|------------------|------------------|--------------|-----------------|
| function_tt           | 9.92 to 10.54 uA    | 10.09 to 10.24   |                  |                  | 0.17 uA      | locked, 5       |
| function              | 9.72 to 10.74 uA    | 10.09 to 10.24   | 10.02 to 10.18   | 10.15 to 10.30   | 0.30 uA      | locked, 5       |
| cal_cycles            | at most 400 cycles  | 383.76           | 383.76           | 383.76           | 16.2 cycles  | locked, 5       |
| dnl_trim              | at most 0.5 LSB     | 0.144 to 0.186   | 0.125 to 0.157   | 0.199 to 0.257   | 0.243 LSB    | locked, 5       |
| dnl_raw               | reported            | 0.41 to 0.77     | 0.31 to 0.68     | 0.51 to 0.84     | stretch      | locked, 5       |
| trim_spare            | at least 1.0 LSB    | 2.99 to 3.72     | 2.80 to 3.67     | 3.25 to 3.88     | 1.80 LSB     | locked, 30      |
| compliance            | at most 1.0 LSB     |                  | 0.012            |                  | 0.988 LSB    | locked, 1       |
| settle                | at most 10 us       | 2.01             | 2.01             | 2.01             | 7.99 us      | locked, 1       |
| power                 | at most 50 uW       | 30.5             |                  |                  | 19.5 uW      | locked, 1       |
| memory_pm             | at least 60 deg     | 89.97            | 89.97            | 89.98            | 30.0 deg     | locked, 1       |
| logic_reset           | 0 unknown outputs   | 0                |                  |                  | met          | locked, Icarus  |
| trim_carry            | -0.08 to 0.08 LSB   | -0.042 to 0.055  | -0.049 to 0.050  | -0.032 to 0.058  | 0.022 LSB    | own, 30 (3 sigma) |
| compare_threshold     | -0.17 to 0.17 LSB   | -0.016 to 0.022  | -0.020 to 0.002  | 0.001 to 0.022   | 0.148 LSB    | own, 5          |
| memory_pm_mismatch    | at least 60 deg     | 89.97            | 89.97            | 89.98            | 30.0 deg     | own, 5          |
| sample_switch_ron     | 4 to 16 kOhm        | 7.65 to 7.93     | 9.50 to 10.04    | 6.60 to 6.76     | 2.60 kOhm    | own, 5          |
| preset_switch_ron_cal | 8 to 32 kOhm        | 14.4 to 16.2     | 19.9 to 24.4     | 11.5 to 12.4     | 3.47 kOhm    | own, 5          |
| preset_switch_ron_ref | 8 to 32 kOhm        | 14.7 to 15.7     | 20.6 to 23.1     | 11.6 to 12.1     | 3.63 kOhm    | own, 5          |
| replica_ratio         | 0.97 to 1.03        | 1.004            | 1.005            | 0.993            | 0.023        | own, 1          |
| noise_estimate        | at most 0.12 LSB    | 0.109            | 0.104            | 0.114            | 0.006 LSB    | own, estimate   |
| startup               | at most 90 us       | 23.7             | 25.6             | 24.4             | 64.4 us      | own, 1          |
| main_spread           | at most 2.6 LSB     | 0.20 to 0.58     | 0.21 to 0.59     | 0.18 to 0.53     | 2.01 LSB     | own, 30, layout |
| inl_trim, model_match | as locked           |                  |                  |                  |              | open, not built |
| inl_raw, inl_trim_half, inl_drift | stretch |                |                  |                  |              | not built       |
| logic_bench           | 0 failures          |                  |                  |                  |              | open, not built |
| flow rows (6)         | as locked           |                  |                  |                  |              | open, not built |

The rows marked open stand in signoff/pending with their reason, and so do the model, the logic bench, the flow and the two faults that wait for the model and the logic. Both planted faults of this release are caught in the same run: a memory hold capacitor entered at a hundredth of its area fails noise_estimate, and a unit of bit 2 strapped to the drain column of bit 1 fails LVS of the drawn array. No whole run was voided.

The measured calibration takes 383.76 cycles from the release of rst_n and cal_start at 20.25 us, against the 381 cycles of the sequence. The first rising clock edge comes 0.75 us after the release, the start synchroniser takes two more edges, and cal_done then rises 381 cycles later through its output driver.

In the same run the array bench printed the reference at 64.11 to 64.18 LSB, the trim step at 0.251 to 0.266 LSB (largest at ff_hot), and the worst carry error over all fifteen cells at -0.051 to +0.057 LSB beside trim_carry, with the binary weight errors of every sample. The worst dnl_trim, 0.257 LSB at ff_hot sample 1, is 0.007 LSB above the aim of 0.25 LSB set for this release, and within the 0.5 LSB limit. The memory bench prints the compare node and replica capacitances, about 58 fF each.

The DNL at each MSB transition at tt, trimmed and untrimmed, is plotted below for the five mismatch samples of the CI run. The plot is written by `python3 scripts/plot_dnl.py build/signoff/tidal/spec/whole/tt_sample_*/run.log --title ... --out doc/dnl_msb_tt.png` from the run logs of `signoff run signoff/tidal.toml`, and needs matplotlib, which `make venv` does not install.

![MSB-transition DNL at tt](doc/dnl_msb_tt.png)

The drawn unit array (tidal_array, 96.5 x 348.7 um) is shown below, as written by `make picture` from the GDS that `make layout` builds. Each main source is split into four groups of 15 units placed point-symmetric about the array centre, the binary bits and the extra source sit in the centre row, and a ring of dummy units surrounds the array. Each source's drain runs on its own metal 2 column to a port bus at the top edge. The layout is DRC clean in Magic and KLayout and matches its schematic in LVS.

![Drawn unit array](doc/tidal_array.png)

The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 70 C, resistors and capacitors low). The crossings of these ranges, run outside CI with `make crossings`, are recorded in doc/crossings.rst. Every block met every row there.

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

The PDK must be installed with PDK_ROOT pointing at it. The build needs xschem, Magic and Icarus Verilog, the benches ngspice, and the scripts numpy and pytest, which `make venv` installs into build/venv. On a fresh machine the whole-circuit bench runs at typical with

```sh
make all venv && PATH=$PWD/build/venv/bin:$PATH signoff sim signoff/tidal.toml whole --corner tt
```

and the tests pass with

```sh
make test
```

## 7 Sign-off

The project needs the `signoff` command, a sign-off tool installed on the design machines and not part of this repository (`signoff help` describes it). CI runs `signoff run` on every configuration in signoff/ and prints signoff/pending. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list, which is not a sign-off.

## 8 CPU time

The last CI run of this design took 26.2 min of wall time on eight cores and 202.6 min of user+sys CPU time (`time bash .ci/run` on a clean clone, SIGNOFF OPEN for tidal.toml in 25.0 min and SIGNOFF PASS for tidal_array.toml in 0.9 min), so a two-core machine needs about 100 min. Two earlier CI runs of the same circuits, which printed the same figures, took 17.6 min and 135.1 CPU min on an idle machine and 23.5 min and 181.6 CPU min with other simulations sharing it, so the CPU time moves by half with the load on the host. CI aims at 30 min of wall time and about 200 CPU min, which the last run reached. The 15 whole-circuit runs and the 15 compare runs take most of it. One whole-circuit run at tt without mismatch took 3.4 CPU min alone on an idle machine (`signoff sim signoff/tidal.toml whole --corner tt --samples 0 -j 1`), and five tt samples sharing the machine with other runs took 7.9 CPU min each. On the full extraction of the drawn array one such run took 20.7 CPU min, which is why the benches use the merged extraction.

The simulated whole circuit contains 854 MOSFET instances (15 trim DACs of 30, 22 switch cells of 14, the merged array of 34, bias 19, memory 20 and comparator 23) and 6 MIM capacitors. The drawn array holds 1,155 unit devices, 975 of them active and 180 dummies.

## 9 Repository layout

The repository is organised as shown in the following table.

| Folder    | Contents                                                         |
|-----------|------------------------------------------------------------------|
| cells/    | xschem schematics and symbols of the analog leaf blocks          |
| layout/   | Magic script of the drawn unit array and its merged extraction   |
| spice/    | hand-written SPICE of the core and the top level                 |
| rtl/      | SystemVerilog calibration logic and its d_cosim wrapper          |
| benches/  | ngspice benches, the whole-deck generator, crossing corners      |
| scripts/  | Python post-processing (linearity and whole-bench figures)       |
| tests/    | pytest tests, RTL testbenches, test cases and planted faults     |
| signoff/  | sign-off configuration, locked limits and pending list           |
| doc/      | design review, design failures, crossings and plots              |
| .ci/      | CI script                                                        |
