Crossing corners
================

The five signed corners leave out some crossings of the specification's
ranges. ``benches/crossings.toml`` adds seven of them, and ``make
crossings`` runs the shortest bench of each block there, outside CI: zin,
loop, sweep (the 30 fC figures), range and disc_offset. Each is one
``signoff sim benches/crossings.toml BENCH --corner CORNER``.

The figures below come from one ``make crossings`` of commit 04f81b3. The
preamp core is its extracted layout (capacitance only) and the other cells
are their schematics, as in the channel's configuration. That run read the
hysteresis on disc_block's slow sweep, at the rate disc_offset now sweeps;
disc_block no longer holds that sweep.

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
     - 42.4 mV
     - 25.7 ohm
     - 70.0 deg
     - 5.875, 5.925, 5.966 ns
     - 5.47 mV
     - 0.46 V
   * - ff_cold_high
     - 51.5 mV
     - 29.1 ohm
     - 73.4 deg
     - 8.239, 8.290, 8.393 ns
     - 4.04 mV
     - 0.61 V
   * - sf_hot
     - 48.0 mV
     - 29.1 ohm
     - 71.2 deg
     - 7.069, 7.131, 7.189 ns
     - 5.09 mV
     - 0.53 V
   * - sf_cold
     - 51.2 mV
     - 24.3 ohm
     - 70.9 deg
     - 6.808, 6.850, 6.910 ns
     - 4.39 mV
     - 0.54 V
   * - fs_hot
     - 44.7 mV
     - 28.1 ohm
     - 73.8 deg
     - 7.101, 7.156, 7.219 ns
     - 5.11 mV
     - 0.51 V
   * - fs_cold
     - 50.6 mV
     - 22.7 ohm
     - 70.0 deg
     - 6.828, 6.870, 6.929 ns
     - 4.30 mV
     - 0.53 V
   * - ss_cold_high_supply
     - 52.8 mV
     - 22.9 ohm
     - 69.1 deg
     - 7.997, 8.050, 8.149 ns
     - 4.03 mV
     - 0.59 V

- Every crossing fires exactly once on each of 30, 75, 150 and 342 fC,
  from the sensor and from the test injection, and the width rises with
  charge to 450 fC (the smallest step is 41.4 ps, at sf_cold).
- No figure misses a limit or a design window at any crossing, so none is
  listed in ``signoff/pending``.
- The lowest PRE peak is 42.4 mV, with slow transistors at 1.62 V and
  85 C with low passives, where the first circuit gave 33.6 mV and the
  core before its noise work 43.5 mV.
- IVOUT's lowest level at 450 fC is 0.38 to 0.49 V, so M4 leaves
  saturation at the top of the range at the hot crossings, as at ss_hot.
  The width still rises there.

Not run at the crossings: jitter, pileup, power, noisy and the mismatch
samples.
