===============
TIDAL crossings
===============

1 Corners
=========

The locked corners pair slow devices with low supply and cold, and fast devices
with high supply and hot. The crossings below take the other ends of the
specified ranges, and turn the resistors and capacitors against the devices. They
are defined in benches/crossings.toml, which includes the main configuration, and
are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 22 12 12 12 22

   * - Crossing
     - Devices
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ff_hot_low
     - ff
     - 1.62 V
     - 70 C
     - low
   * - ss_cold_high
     - ss
     - 1.98 V
     - 0 C
     - high
   * - ss_passive_low
     - ss
     - 1.62 V
     - 0 C
     - low
   * - ff_passive_high
     - ff
     - 1.98 V
     - 70 C
     - high

2 Method
========

Each block's shortest bench was run once at each crossing, outside CI, with the
commands of ``make crossings``: ``signoff sim benches/crossings.toml BENCH --corner
CROSSING`` for the benches startup, array, compliance, settle, power, memory,
compare and noise, with every log kept in build/crossings. The array is the merged
extraction of the drawn layout with the three-unit trim offset, and every other
block is its schematic. The whole-circuit bench was not run at the crossings.

The four crossings ran side by side, each in its own run folder. With all four at
once the machine ran out of memory and the memory bench was killed at three of
them, so it was run again at those crossings, one at a time, and its rows below
give the reruns.

3 Results
=========

After the reruns every run completed and every row was met. The worst figure of each row over the
samples of its run is listed in the following table, with the row's limit. For
trim_carry the figure is the mean plus 3 sigma over 30 samples, as the row judges
it.

.. list-table::
   :header-rows: 1
   :widths: 24 18 14 14 14 14

   * - Row
     - Limit
     - ff_hot_low
     - ss_cold_high
     - ss_passive_low
     - ff_passive_high
   * - startup
     - max 90 us
     - 25.9
     - 23.4
     - 25.8
     - 24.4
   * - trim_spare
     - min 1 LSB
     - 3.1
     - 3.02
     - 3.03
     - 3.1
   * - trim_carry
     - min -0.08, max 0.08 LSB
     - 0.0581
     - 0.0501
     - 0.0503
     - 0.0578
   * - compliance
     - max 1 LSB
     - 0.01
     - 0.00924
     - 0.0121
     - 0.0082
   * - settle
     - max 10 us
     - 2.01
     - 2.01
     - 2.01
     - 2.01
   * - power
     - max 50 uW
     - 27.8
     - 33.7
     - 27.3
     - 34.5
   * - memory_pm
     - min 60 deg
     - 90
     - 90
     - 90
     - 90
   * - memory_pm_mismatch
     - min 60 deg
     - 90
     - 90
     - 90
     - 90
   * - sample_switch_ron
     - min 4, max 16 kOhm
     - 6.22
     - 12.1
     - 9.42
     - 6.58
   * - preset_switch_ron_cal
     - min 8, max 32 kOhm
     - 11.2
     - 30
     - 24.2
     - 11.8
   * - preset_switch_ron_ref
     - min 8, max 32 kOhm
     - 11
     - 30
     - 24.2
     - 11.5
   * - replica_ratio
     - min 0.97, max 1.03
     - 0.974
     - 1
     - 1.01
     - 0.993
   * - compare_threshold
     - min -0.17, max 0.17 LSB
     - 0.0352
     - 0.0199
     - -0.012
     - 0.0254
   * - noise_estimate
     - max 0.12 LSB
     - 0.113
     - 0.105
     - 0.11
     - 0.108

The thinnest margins are the replica node's and the compare node's preset
switches at ss_cold_high (30.0 kOhm against a 32 kOhm window edge, from slow
devices whose drivers run at 1.98 V and 0 C) and the replica ratio at ff_hot_low
(0.974 against 0.97). Both stay within their rows, and no block needed mending.
Power is held at typical only, so its figures here are for information.
