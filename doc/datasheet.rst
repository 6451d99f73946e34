===============
TIDAL datasheet
===============

1 Description
=============

TIDAL is a 10-bit segmented current-steering DAC on SKY130 that sources 0 to
10.23 uA into one arm of a resistive-bridge sensor (50 kOhm with 5 pF) to cancel
the bridge offset. It runs from 1.62 to 1.98 V over 0 to 70 C with 1.8 V MOS only.
The four MSBs drive 15 unary PMOS cells of 64 LSB and the six LSBs a binary array
of 10 nA units. Each MSB cell is a main source of 60 units, an always-on offset of
about 0.34 LSB and a 5-bit trim DAC of about 0.26 LSB steps.

At power-on every MSB cell is trimmed against a reference of about 64.15 LSB (the
LSB array plus an extra source) held in an NMOS current memory. The cell is
switched against the stored current onto a high-impedance compare node, a
StrongARM comparator reads the node against a matched replica after two clock
cycles of integration, and a 5-bit successive-approximation search keeps the
largest trim code whose cell does not exceed the reference. The reference is
resampled before each cell.

2 Pins
======

The pins of the top level (spice/tidal.spice) are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - iref
     - input
     - 1.00 uA reference current into the pin
   * - iout
     - output
     - 0 to 10.23 uA into the bridge arm
   * - clk
     - input
     - 1 MHz calibration and code clock
   * - rst_n
     - input
     - asynchronous reset, active low; every trim returns to code 16
   * - cal_start
     - input
     - a rising edge starts calibration; a level held high through reset counts as
       an edge, so a pin tied to rst_n calibrates after every reset
   * - code[9:0]
     - input
     - DAC code, registered on the rising clock edge; drives the cells whenever
       calibration is not running
   * - cal_done
     - output
     - high once every MSB cell is trimmed

3 Operating conditions
======================

The conditions under which the results of section 5 hold are listed in the
following table. The three corners of the results combine them as given in
section 5.

.. list-table::
   :header-rows: 1
   :widths: 34 22 44

   * - Parameter
     - Value
     - Note
   * - Supply voltage
     - 1.62 to 1.98 V
     -
   * - Temperature
     - 0 to 70 C
     -
   * - Reference current
     - 1.00 uA
     - the benches feed it through 100 MOhm
   * - Load
     - 50 kOhm with 5 pF
     - bridge arm
   * - Output voltage
     - 0 to 0.7 V
     - compliance
   * - Clock
     - 1 MHz, 50 % duty
     - edges on the half microsecond in the benches
   * - Reset release
     - at least 10 us after vdd and iref are valid
     - the first reference sample then starts 80 cycles later, when the bias
       lines have settled within 0.1 mV

4 Calibration
=============

4.1 Sequence
------------

Calibration starts at a rising edge of cal_start. The logic leaves idle two
rising clock edges after the edge that first samples cal_start high, and
cal_done rises 381 cycles later. A decision is strobed on a rising edge and read
on the following falling edge, and the presets are never closed while the
memory samples. The steps are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Step
     - Cycles
     - Action
   * - settle
     - 80
     - bias lines settle; the LSB array and the extra source feed the
       diode-connected memory
   * - sample
     - 4
     - memory diode-connected, storing the LSB array plus the extra source
   * - hold
     - 1
     - sample switch opens; cell k is switched to the compare node and both nodes
       are preset to vcmp for half a cycle
   * - bit
     - 5 x 3
     - two cycles of integration, strobe, trim bit kept or cleared on the falling
       edge, presets closed for half a cycle except after the last bit
   * - done
     - 1
     - cal_done rises
   * - total
     - 381
     - 80 + 15 x 20 + 1

While calibration runs the cells take no code, and the output carries no cell
current. A cal_start edge during calibration is ignored. A reset during
calibration returns every trim to code 16, clears cal_done and stops the
sequence, and with cal_start low no calibration restarts.

4.2 Cells beyond the trim range
-------------------------------

The search saturates. A cell that needs less than trim code 0 ends at code 0
with every bit cleared, and a cell that needs more than code 31 ends at code 31
with every bit kept. Nothing flags such a cell and cal_done rises on time, so the
cell's excess stays in its MSB transition. The array bench holds the spare trim
range to at least 1 LSB on either side at every corner under mismatch (row
trim_spare), so no cell of the 30 samples a corner reaches either end.

5 Results
=========

The results of the CI run of this design are listed in the following table
(``bash .ci/run`` on a clean clone of commit a30c54a, which runs ``signoff run``
on every configuration in signoff/). Each figure is the range over the fixed-seed mismatch
samples of that run at each corner, and "nominal" marks a row simulated without
mismatch. The last column names the bench that made the figure, what it simulated
and the sample count. In every bench of tidal.toml the four drawn blocks (the unit
array, the MSB switch cell, the current memory and the comparator) are simulated
from the extraction of their layout, with coupling capacitance and no wire
resistance, the array with the parallel units of each source merged. The bias,
the trim DACs and the binary and extra switch cells are schematics (xschem
netlists with junction areas and estimated wire loads), and the nets between
blocks keep their estimated wire loads. This is written "extracted blocks" below.
Rows marked "model" come from the real-number model, whose parameters the same
bench takes from block simulations of the same netlists at the same corner and
sample. main_spread, switch_rout, sample_switch_ron_block and comparator_offset
are the rows of the blocks' own configurations, each simulating its block's
extraction alone ("extracted layout"). The margin is the distance from the worst
figure to the nearest limit. Limits are the specification's from function_tt to
the flow rows, and the project's own from compare_threshold on.

.. list-table::
   :header-rows: 1
   :widths: 17 15 13 13 13 11 18

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Margin
     - Bench, source, samples
   * - function_tt (uA)
     - 9.92 to 10.54
     - 10.08 to 10.23
     -
     -
     - 0.158
     - whole, extracted blocks, 5
   * - function (uA)
     - 9.72 to 10.74
     - 10.08 to 10.23
     - 10.01 to 10.18
     - 10.14 to 10.29
     - 0.293
     - whole, extracted blocks, 5
   * - cal_cycles
     - at most 400
     - 383.76
     - 383.76
     - 383.76
     - 16.2
     - whole, extracted blocks, 5
   * - dnl_trim (LSB)
     - at most 0.5
     - 0.146 to 0.184
     - 0.123 to 0.152
     - 0.171 to 0.205
     - 0.295
     - whole, extracted blocks, 5
   * - dnl_raw (LSB)
     - reported
     - 0.76 to 1.15
     - 0.66 to 1.07
     - 0.86 to 1.21
     - stretch
     - whole, extracted blocks, 5
   * - inl_trim (LSB)
     - at most 1.0
     - 0.186 to 0.543
     - 0.275 to 0.497
     - 0.239 to 0.588
     - 0.412
     - model, model, 20
   * - inl_trim_half (LSB)
     - at most 0.5
     - 0.186 to 0.543
     - 0.275 to 0.497
     - 0.239 to 0.588
     - missed at tt (2 of 20) and ff_hot (3 of 20)
     - model, model, 20 (stretch)
   * - inl_raw (LSB)
     - reported
     - 0.49 to 0.99
     - 0.41 to 1.02
     - 0.46 to 0.99
     - stretch
     - model, model, 20
   * - inl_drift (LSB)
     - at most 1.0
     - 0.288 to 0.488
     - 0.275 to 0.511
     - 0.212 to 0.670
     - 0.330
     - model, model, 20 (stretch)
   * - model_match (LSB)
     - at most 0.25
     - 0.0080
     -
     -
     - 0.242
     - match, model and extracted blocks, nominal
   * - trim_spare (LSB)
     - at least 1.0
     - 3.02 to 3.76
     - 3.01 to 3.66
     - 3.08 to 3.76
     - 2.01
     - array, extracted blocks, 30
   * - compliance (LSB)
     - at most 1.0
     -
     - 0.013
     -
     - 0.987
     - compliance, extracted blocks, nominal
   * - settle (us)
     - at most 10
     - 2.021
     - 2.028
     - 2.018
     - 7.97
     - settle, extracted blocks, nominal
   * - power (uW)
     - at most 50
     - 30.6
     -
     -
     - 19.4
     - power, extracted blocks, nominal
   * - memory_pm (deg)
     - at least 60
     - 89.96
     - 89.95
     - 89.96
     - 29.9
     - memory, extracted blocks, nominal
   * - logic_bench
     - 0 failures
     - 0
     -
     -
     - met
     - logic, RTL and model in Icarus
   * - logic_reset
     - 0 unknown outputs
     - 0
     -
     -
     - met
     - reset, RTL in Icarus
   * - flow_drc, flow_antenna
     - 0 violations
     - 0, 0
     -
     -
     - met
     - flow, routed sky130hd
   * - setup_slow, hold_slow (ns)
     - at least 0
     - 17.41, 0.63
     -
     -
     - 0.63
     - flow, ss 100 C 1.60 V, 5 % derate
   * - setup_fast, hold_fast (ns)
     - at least 0
     - 19.00, 0.149
     -
     -
     - 0.149
     - flow, ff -40 C 1.95 V, 5 % derate
   * - compare_threshold (LSB)
     - -0.17 to 0.17
     - -0.060 to -0.029
     - -0.046 to -0.015
     - -0.070 to -0.039
     - 0.100
     - compare, extracted blocks, 5
   * - trim_carry (LSB)
     - -0.08 to 0.08
     - -0.042 to 0.055
     - -0.049 to 0.051
     - -0.032 to 0.058
     - 0.022
     - array, extracted blocks, 30 (mean and 3 sigma)
   * - decision_margin (LSB)
     - at least 0.04
     - 0.0878
     -
     -
     - 0.048
     - model, model, nominal
   * - cell_draw (LSB)
     - -0.002 to 0.002
     - -0.00028 to -0.00027
     - -0.00017 to -0.00016
     - -0.00057 to -0.00056
     - 0.0014
     - model, extracted blocks, 5
   * - model_given_trims (LSB)
     - at most 0.05
     - 0.0129 to 0.0183
     -
     -
     - 0.032
     - whole, model and extracted blocks, 5
   * - decision_bias (LSB)
     - -0.005 to 0.005
     - +0.0000 to +0.0027
     -
     -
     - 0.0023
     - whole, model and extracted blocks, 5
   * - noise_estimate (LSB)
     - at most 0.12
     - 0.1159
     - 0.1120
     - 0.1197
     - 0.0003
     - noise, extracted blocks, nominal, estimate
   * - startup (us)
     - at most 90
     - 24.4
     - 25.9
     - 24.7
     - 64.1
     - startup, extracted blocks, nominal
   * - memory_pm_mismatch (deg)
     - at least 60
     - 89.96
     - 89.95
     - 89.96
     - 29.9
     - memory, extracted blocks, 5
   * - sample_switch_ron (kOhm)
     - 4 to 16
     - 7.91 to 8.14
     - 9.79 to 10.25
     - 6.85 to 6.98
     - 2.85
     - memory, extracted blocks, 5
   * - preset_switch_ron_cal (kOhm)
     - 8 to 32
     - 15.2 to 16.2
     - 21.1 to 23.6
     - 12.1 to 12.6
     - 4.10
     - memory, extracted blocks, 5
   * - preset_switch_ron_ref (kOhm)
     - 8 to 32
     - 15.2 to 16.1
     - 21.2 to 23.5
     - 12.1 to 12.6
     - 4.11
     - memory, extracted blocks, 5
   * - replica_ratio
     - 0.97 to 1.03
     - 1.0002
     - 1.0009
     - 0.9924
     - 0.022
     - memory, extracted blocks, nominal
   * - main_spread (LSB)
     - at most 2.6
     - 0.20 to 0.58
     - 0.21 to 0.59
     - 0.18 to 0.53
     - 2.01
     - mains, extracted layout, 30
   * - switch_rout (GOhm)
     - at least 3
     - 100.7
     - 78.2
     - 115.7
     - 75.2
     - switch_rout, extracted layout, nominal
   * - sample_switch_ron_block (kOhm)
     - 4 to 16
     - 7.81 to 8.20
     - 9.57 to 10.30
     - 6.81 to 7.03
     - 2.81
     - memory_ron, extracted layout, 5
   * - comparator_offset (mV, 3 sigma)
     - -5 to 5
     - -2.93 to 2.87
     - -2.86 to 2.82
     - -3.11 to 2.95
     - 1.89
     - offset, extracted layout, 30

dnl_raw, inl_trim_half, inl_raw and inl_drift are stretch rows, which gate
nothing. inl_trim_half is missed at 2 of the 20 tt samples and 3 of the 20
ff_hot samples (worst 0.588 LSB, at ff_hot) and met at every ss_cold sample
(at most 0.497 LSB), and it stays in signoff/pending. The INL after trim adds up the trim
residuals of the cells and the binary array's own weight errors, which the
calibration does not correct. main_spread is the row of the drawn-array
configuration (signoff/tidal_array.toml), whose LVS and DRC also pass in the same
run.

noise_estimate is an estimate, because ngspice has no periodic noise analysis. The
noise frozen on the hold capacitor at the end of sampling and the noise integrated
on the compare node over two cycles are each taken from .noise at fixed operating
points, both from 1 Hz, so that the slow noise that a held trim keeps for hours is
counted, and added in power (at tt 0.079 and 0.085 LSB at 3 sigma, 0.116 LSB together). Only the memory transistor's own
noise below 1 kHz is left out, because it enters the sample and the decision at
most 16 us apart and cancels. The margin at ff_hot is thin (0.1197 LSB against
0.12 LSB); doc/failures.rst, entry 38, records the attempt that brought it under
the line.

In the same run the array bench printed the stored reference at 64.11 to 64.18 LSB
and the extra source at 1.11 to 1.18 LSB over every corner and sample, the trim
step at 0.251 to 0.266 LSB, and carry_error_lsb at -0.026 to +0.051 LSB. The
memory bench printed the compare node and replica capacitances at 113.8 to
115.7 fF, about twice the first release's 58 fF, because the drawn switch cells,
memory and comparator (whose input pair grew to W 16, L 2) now load both nodes.
The calibration takes 383.76 cycles
from the release of rst_n and cal_start at 20.25 us, against the 381 cycles of
the sequence, because the first rising edge comes 0.75 us after the release and
the start synchroniser takes two more edges.

The start-up time runs from the end of the 10 us supply ramp to the last
crossing of 0.1 mV of error on vbp or vbc, and it differs between CI runs of
the same circuits by up to 0.5 us (the table gives the run of a30c54a). At tt,
ss_cold and ff_hot the run of commit 8f4d3b4 printed 24.36, 25.90 and 24.30 us,
the run of commit e88a1c3 printed 24.80, 26.19 and 24.30 us, and the run of
commit b3e1fc7 printed 24.33, 25.91 and 24.28 us. The decks of the first two
were the same, and their extracted netlists held the same capacitors, which
Magic wrote in another order and with their terminals swapped. ngspice then
took other time steps (345 and 343 points at tt, at most 1 us apart), and the
crossing is interpolated between them. Every other row of signoff/tidal.toml
printed the same worst figure and range in all three runs, and the blocks' own
rows printed the same in the runs of 8f4d3b4 and b3e1fc7.

5.1 Drawn blocks
----------------

Four leaf blocks are drawn, each by one Magic Tcl script in layout/ that
``make layout`` runs, and each has a sign-off configuration of kind analog with
one row on the block alone. Their results in the CI run of section 5 are listed
in the following table. DRC runs in Magic and KLayout, LVS in netgen against the
block's xschem netlist, and each row simulates the block's extraction alone.

.. list-table::
   :header-rows: 1
   :widths: 15 13 24 12 36

   * - Block
     - Size (um)
     - Devices
     - DRC, LVS
     - Row on the block alone, CI run
   * - tidal_array
     - 96.5 x 348.7
     - 1,155 unit PMOS, 180 of them dummies
     - clean, match
     - main_spread at most 2.6 LSB: 0.18 to 0.59 LSB over 30 samples a corner
   * - tidal_switch
     - 17.4 x 4.6
     - 14 MOSFETs
     - clean, match
     - switch_rout at least 3 GOhm at 0.7 V: 78.2 GOhm at ss_cold, 100.7 at tt, 115.7 at ff_hot
   * - tidal_memory
     - 70.8 x 51.2
     - 40 MOSFETs and a 44 x 44 um MIM capacitor
     - clean, match
     - sample_switch_ron_block 4 to 16 kOhm: 6.81 to 10.30 kOhm over five samples a corner
   * - tidal_comparator
     - 17.8 x 25.4
     - 36 MOSFETs, 4 of them dummies
     - clean, match
     - comparator_offset at most 5 mV at 3 sigma, 30 samples: at most 3.11 mV (ff_hot)

The memory holds the memory transistor and its cascode beside the hold
capacitor, the sample switch with its half-size dummy, the two preset switches
mirrored about the block's axis, and the replica node's copies of the compare
node's loads, drawn with the kit generator's device as the switch cell's cal
steering device is. The cal line carries the twin of the replica's strap, and a
metal 1 trim plate on the replica line takes up the capacitance that the drawn
switch cells add to the compare node (row replica_ratio). The comparator's input
pair is a cross-quad of four fingers a device with dummies at both ends, and its
latch pairs are mirrored about the same axis. It was drawn twice: at its first
sizes (input pair W 5, L 2, latch W 1, L 0.15) it read 8.4 to 9.3 mV at 3 sigma,
and the second drawing widens the input pair to W 16, L 2 and the latch to
L 0.3 (doc/failures.rst, entry 43).

The extraction that the benches take for the array merges the parallel units of
each source into one device and keeps coupling capacitance. The capacitance of a
few of its nodes, summed over every capacitor on the node in each netlist, is
listed in the following table beside the full extraction of the same layout and
the merged netlist of the first release, which had coupling turned off.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Node
     - Full extraction (fF)
     - Merged, with coupling (fF)
     - Merged, first release (fF)
   * - src_m[0]
     - 87.9
     - 87.9
     - 59.7
   * - src_m[7]
     - 85.7
     - 85.7
     - 54.0
   * - src_l[0]
     - 29.6
     - 29.6
     - 17.1
   * - vbp
     - 1810
     - 1810
     - 1488

The memory is extracted with its junctions distributed among the devices of a
net, because Magic otherwise gives a shorted dummy the whole diffusion of its net
(doc/failures.rst, entry 39).

6 Real-number model
===================

rtl/tidal_model.sv models the analog core with the core's own ports and
polarities, so the calibration logic drives it unchanged. Currents are in
amperes at the compare-node level vcal. The equations are:

.. code-block:: text

   I_cell,k(t)  = (I_main,k + sum over b of t_k,b * I_trim,k,b) * iref / 1 uA
   I_out        = sum over cells on the output of I_cell,k * r_k * (1 - lambda_k * vout)
                + sum over bits on the output of I_bit,b * r_b * (1 - lambda_b * vout)
   I_ref        = sum over b of I_bit,b + I_extra          (stored while sample is high)
   q            = mean(I_cal - I_ref) since the preset opened > theta * I_ref / 64.125

Here r is the ratio of a source's current at the output (0 V) to its current at
vcal, lambda its relative loss per volt at the output, and theta the compare
path's net threshold in LSB. A strobe after less than one cycle of integration
leaves q unknown.

The model bench (benches/model.py) takes every parameter from block simulations
at the same corner and sample. Operating points of the core, with each switch's
output on its own probe, give every main current, every trim bit of every cell,
every binary bit and the extra source at vcal, and each source's current at 0 V
and 0.5 V. The core keeps the order of its instances, so a mismatch sample draws
the same devices as in the whole circuit. The compare path's net threshold comes
from the compare bench's deck, bisected at the first decision after the hold,
once with the memory sampling from a settled operating point (cell 0, which
samples through the settle phase) and once after the end of a search of the
cell before (every later cell).
The same points are taken at 0 C and 70 C. The model then calibrates in Icarus
with tidal_cal and sweeps all 1024 codes into 50 kOhm, once trimmed and once at
trim code 16, and once more at 70 C with the trims found at 0 C. The INL is the
end-point INL of scripts/linearity.py.

The model's own figures in the same CI run are listed in the following table,
beside its INL rows of section 5. Each is the range over the 20 samples of each
corner (21 at tt, which adds the run without mismatch of decision_margin).

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure (LSB)
     - tt
     - ss_cold
     - ff_hot
   * - MSB-transition DNL after trim
     - 0.034 to 0.166
     - 0.088 to 0.166
     - 0.108 to 0.177
   * - Compare path's net threshold, settled sample
     - -0.061 to -0.022
     - -0.055 to -0.014
     - -0.081 to -0.030
   * - Its shift after a search (resample_lsb)
     - +0.009 to +0.032
     - +0.014 to +0.025
     - +0.021 to +0.041
   * - Stored reference
     - 64.12 to 64.17
     - 64.11 to 64.15
     - 64.14 to 64.18
   * - Trim DAC superposition error
     - 0.0007 to 0.0016
     - 0.0010 to 0.0018
     - 0.0008 to 0.0013

The superposition error is the worst difference over the cells between the
simulated current at trim codes 15 and 31 and the sum of its single bits, so the
trim DAC is linear to well within a hundredth of an LSB and the model's sum of bit
currents stands.

The compare path's threshold is bisected twice a sample, at cell 0's first
decision after the hold, to 0.005 LSB. Only the first cell samples its reference
through the 80 settle cycles; every later cell resamples it for four and a half
cycles from the state that the strobe of the cell before left, and the memory's
sampling loop (the 4 pF hold capacitor over the memory's gm, about 2 us) keeps a
residue of it: the held gate of cells 1 to 14 sat 0.094 mV above cell 0's in a
whole run at ss_cold without mismatch. The second bisection runs the compare deck
opened with the end of a search (hold, preset, two cycles of integration, the
strobe, then the resample), and the model takes its difference from the first
(resample_lsb) for every decision whose sample phase lasted less than 20 us. Each later decision integrates a cell
current that differs from the DC current by the cell's own transient, so the
model adds to each decision the integrated less the DC current of cell 0 at that
position, indexed by the bit under test and the bit above it. These offsets come
from two runs of the compare deck at zero delta along the two search paths
(16, 24, 20, 18, 17 and 16, 8, 12, 14, 15). The compare deck is written from the
core's own lines in the core's order, with the trim DACs after the cell's own
left out, so that a mismatch sample draws the same devices as in the core. Row
cell_draw holds the difference of cell 0's current between the model's DC deck
and the compare deck at every corner and five samples: -0.00057 to -0.00016 LSB, the leakage of the off drains, which sit at other voltages in the two decks.

At tt the whole bench also runs the model of each of its five mismatch samples on
the same netlist, and the match bench runs the whole-circuit deck and the model
without mismatch (row model_match). Both compare the calibrated transfer at the
32 codes of the pattern (k x 64 and k x 64 - 1).
The whole circuit prints each cell's trim code at cal_done, read from the logic.
Besides its own calibration, the model is also given the whole circuit's trim
codes, which separates the model's currents from its decisions. The results of
the CI run are listed in the following table, in LSB of the whole circuit's own
end points.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Run at tt
     - Boundary codes, own trims (row model_match at nominal)
     - Off the boundaries, own trims
     - All 32 codes, given trims (row model_given_trims)
     - Cells on the whole circuit's code (of 15)
     - Signed mean decision error
     - Untrimmed, all 32 codes
   * - nominal
     - 0.0080
     - 0.0133
     - 0.0133
     - 15
     - +0.0000
     - 0.0196
   * - sample 1
     - 0.0080
     - 0.0132
     - 0.0132
     - 15
     - +0.0000
     - 0.0198
   * - sample 2
     - 0.257
     - 0.246
     - 0.0183
     - 14
     - +0.0015
     - 0.0239
   * - sample 3
     - 0.515
     - 0.508
     - 0.0129
     - 13
     - +0.0012
     - 0.0242
   * - sample 4
     - 0.511
     - 0.503
     - 0.0177
     - 13
     - +0.0010
     - 0.0244
   * - sample 5
     - 0.524
     - 0.516
     - 0.0174
     - 13
     - +0.0027
     - 0.0196

The boundary error of the model's own calibration under mismatch gates nothing,
because one trim step (0.25 to 0.27 LSB) already exceeds the 0.25 LSB of
model_match wherever the model and the whole circuit choose neighbouring codes
for one cell. The given-trim error shows how closely the model's currents follow
the transistors once both hold the same trims. The decision error of a cell is
the model's level less its threshold at the worst decision that disagrees with
the whole circuit's search, positive where the model reads the cell high, and
zero where every decision agrees.

``make decisions`` (outside CI) bisects the transistors' threshold where the
model takes its one threshold: at the first decision of each of the 15 cells,
with the trim DACs ahead of the cell at code 16, and at every later decision of
cell 0 along the two paths. Its results at tt without mismatch and at the first
two mismatch samples of signoff/tidal.toml are listed in the following table
(run on the netlists of this release, extracted blocks).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (LSB)
     - nominal
     - sample 1
     - sample 2
   * - First decision, cells 1 to 14 less cell 0, in DC terms: mean
     - 0.0002
     - 0.0080
     - -0.0059
   * - the same, largest
     - 0.0046
     - 0.0158
     - -0.0120
   * - Later decisions of cell 0, threshold less the first decision's: mean
     - 0.0075
     - 0.0068
     - 0.0032
   * - the same, largest
     - 0.0152
     - 0.0134
     - 0.0083

A cell's first decision in DC terms is its bisected threshold less its own
integrated-less-DC offset, as the model's decision compares them. Without
mismatch the cells agree within 0.005 LSB, and under mismatch each cell's own
transient moves its decision by up to 0.016 LSB against cell 0's, whose offset
the model takes for every cell. The net threshold also moves up by 0.001 to 0.015
LSB at the later decisions, which the model does not follow. These bisections
sample from a settled operating point, so they leave out the resample's residue
that every cell after the first meets in the whole circuit (above). Before the
model took that residue, its own trims agreed with the whole circuit at 12 to 14
cells of 15 at the five tt samples and the signed mean decision error read
+0.0004 to +0.0075 LSB, every disagreeing cell a code below the whole circuit's;
with it they agree at 13 to 15 cells and the error reads +0.0000 to +0.0027 LSB
(row decision_bias, doc/failures.rst, entry 45). The disagreeing cells left
still sit a code below, at 0.004 to 0.031 LSB from the threshold.

7 Calibration logic
===================

rtl/tidal_cal.sv holds the code decoder, the sequencer, the successive-approximation
search and the 75 trim bits. Its self-checking bench (tests/rtl/tb_logic.sv,
``make logic-model``) runs it in Icarus around the real-number model with two
parameter sets, each of which puts the needed trims across codes 0 to 31 with one
cell below the range and one above it. The bench checks the following cases.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Case
     - Check
   * - untrimmed after reset
     - every trim at code 16 and every control at its reset level, then all 1024
       codes through the model against the model's equations
   * - calibration
     - every strobe against the search that the predicted trim implies, the stored
       reference, q against the model's rule at the falling edge that reads it (the
       model leaves q unknown after less than one cycle of integration), and each
       cell's final trim against the needed trim, saturating at 0 and 31
   * - trimmed sweep
     - all 1024 codes through the model with the trims found
   * - late q
     - the comparator's q delayed by 400 ns of the 500 ns half cycle, with a second
       cal_start edge at cycle 150, which must be ignored
   * - second set
     - a negative net threshold and the needed trims in another order
   * - reset during calibration
     - rst_n low during cell 6, then every trim back at code 16, cal_done low and
       no calibration restarted with cal_start low
   * - every cycle
     - the polarity of every control as the core takes it, no unknown control at a
       clock edge, sample and preset never active together, no cell on the output
       while calibrating, and only the cell under test on the compare node at
       each strobe

In the CI run the bench made 34,764 checks with no failure (row logic_bench). The
trims found were 0 0 2 5 8 11 13 15 16 18 21 24 27 31 31 for the first set, the
same with q late, and 31 31 1 29 4 26 7 23 10 20 12 17 14 0 0 for the second. The
reset test in Icarus (tests/rtl/tb_reset.sv, ``make reset``) found no unknown output
after reset (row logic_reset).

The logic also goes through the kit's stock OpenROAD flow on sky130hd
(flow/run.py, ``make flow``) at a 1 MHz clock, with timing at the slow
(ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners and a 5 %
derate. The results of the CI run are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Value
   * - Routing and antenna violations after detailed route
     - 0 and 0
   * - Setup and hold slack, slow corner
     - 17.41 ns and 0.63 ns
   * - Setup and hold slack, fast corner
     - 19.00 ns and 0.149 ns
   * - Standard cells and their area
     - 850 cells, 8,717 um2
   * - Die area and utilisation
     - 21,863 um2, 46 %
   * - Run time
     - 133 s wall, 174 s CPU

The setup slack is large because the inputs and outputs are constrained at 20 %
of the 1 us period and the logic is shallow. rst_n is asynchronous and is held to
a 20 ns path from its pin.

8 Plots
=======

The plots below are drawn by ``make plots`` from the run folders of the last
``signoff run signoff/tidal.toml``, here the CI run of section 5. The drawn array is
written by ``make picture`` from the GDS that ``make layout`` builds.

The INL and DNL of the model at tt, sample 1, before trim (every cell at code 16)
and after trim, over all 1024 codes (scripts/plot_model.py, model):

.. image:: inl_model_tt.png

The DNL at each MSB transition of the whole circuit at tt, trimmed and untrimmed,
for the five mismatch samples (scripts/plot_dnl.py, schematic):

.. image:: dnl_msb_tt.png

The calibration of cells 0 and 1 in the whole circuit at tt, sample 1, from a rerun
of that sample's deck stopped at 146 us (scripts/plot_calibration.py, schematic).
The compare node is shown less its replica, and the first cell's search starts at
code 16 after the sample and the hold:

.. image:: calibration_tt.png

The drawn unit array (tidal_array, 96.5 x 348.7 um). Each main source is split into
four groups of 15 units placed point-symmetric about the array centre, the binary
bits and the extra source sit in the centre row, and a ring of dummy units
surrounds the array. Each source's drain runs on its own metal 2 column to a port
bus at the top edge. The layout is DRC clean in Magic and KLayout and matches its
schematic in LVS:

.. image:: tidal_array.png

The other three drawn blocks, each written by ``make picture`` from its GDS
(layout/plot_array.py): the MSB switch cell (17.4 x 4.6 um), the current memory
with its MIM hold capacitor (70.8 x 51.2 um) and the comparator (17.8 x 25.4 um).
Each is DRC clean in Magic and KLayout and matches its schematic in LVS in the CI
run of section 5:

.. image:: tidal_switch.png

.. image:: tidal_memory.png

.. image:: tidal_comparator.png
