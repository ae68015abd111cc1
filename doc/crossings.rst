Crossing corners
================

The five signed corners leave out some crossings of the specification's
ranges. ``benches/crossings.toml`` adds seven of them, and ``make
crossings`` runs the shortest bench of each block there, outside CI: zin,
loop, sweep (the 30 fC figures), range and disc_block. Each is one
``signoff sim benches/crossings.toml BENCH --corner CORNER``.

The figures below come from one ``make crossings`` of commit 6193cfa. The
preamp core is its extracted layout (capacitance only) and the other cells
are their schematics, as in the channel's configuration.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Passives
   * - ss_hot_low
     - ss
     - 1.62 V
     - 85 C
     - low
   * - ff_cold_high
     - ff
     - 1.98 V
     - 0 C
     - high
   * - sf_hot
     - sf
     - 1.62 V
     - 85 C
     - typical
   * - sf_cold
     - sf
     - 1.98 V
     - 0 C
     - typical
   * - fs_hot
     - fs
     - 1.62 V
     - 85 C
     - typical
   * - fs_cold
     - fs
     - 1.98 V
     - 0 C
     - typical
   * - ss_cold_high_supply
     - ss
     - 1.98 V
     - 0 C
     - high

Results
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - PRE peak at 30 fC (40 to 60 mV)
     - Input resistance (at most 80 ohm)
     - Phase margin (at least 50 deg)
     - Widths at 342, 400, 450 fC
     - Hysteresis (3 to 8 mV)
     - IN at rest
   * - ss_hot_low
     - 43.5 mV
     - 24.3 ohm
     - 67.2 deg
     - 5.515, 5.574, 5.621 ns
     - 5.47 mV
     - 0.47 V
   * - ff_cold_high
     - 52.7 mV
     - 27.6 ohm
     - 71.5 deg
     - 7.563, 7.642, 7.732 ns
     - 4.04 mV
     - 0.62 V
   * - sf_hot
     - 49.3 mV
     - 27.6 ohm
     - 68.7 deg
     - 6.523, 6.594, 6.646 ns
     - 5.09 mV
     - 0.54 V
   * - sf_cold
     - 52.2 mV
     - 23.2 ohm
     - 68.5 deg
     - 6.287, 6.344, 6.404 ns
     - 4.39 mV
     - 0.55 V
   * - fs_hot
     - 46.9 mV
     - 25.8 ohm
     - 70.0 deg
     - 6.543, 6.616, 6.676 ns
     - 5.11 mV
     - 0.52 V
   * - fs_cold
     - 51.5 mV
     - 21.3 ohm
     - 67.9 deg
     - 6.299, 6.356, 6.415 ns
     - 4.30 mV
     - 0.54 V
   * - ss_cold_high_supply
     - 53.9 mV
     - 21.2 ohm
     - 67.1 deg
     - 7.339, 7.418, 7.504 ns
     - 4.03 mV
     - 0.60 V

- Every crossing fires exactly once on each of 30, 75, 150 and 342 fC,
  from the sensor and from the test injection, and the width rises with
  charge to 450 fC (the smallest step is 46.5 ps, at ss_hot_low).
- No figure misses a limit or a design window at any crossing, so none is
  listed in ``signoff/pending``.
- The lowest PRE peak is 43.5 mV, with slow transistors at 1.62 V and
  85 C with low passives, where the first circuit gave 33.6 mV.
- IVOUT's lowest level at 450 fC is 0.37 to 0.48 V, so M4 leaves
  saturation at the top of the range at the hot crossings, as at ss_hot.
  The width still rises there.

Not run at the crossings: jitter, pileup, power, noisy and the mismatch
samples.
