Crossing corners
================

The five signed corners leave out some crossings of the specification's
ranges. ``benches/crossings.toml`` adds seven of them, and each bench is run
there outside CI with ``signoff sim benches/crossings.toml BENCH --corner
CORNER``. The figures below come from the schematics.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process, supply, temperature, passives
     - PRE peak at 30 fC
     - Input resistance
     - Phase margin
     - Widths at 342, 400, 450 fC
     - IN at rest
   * - ss_hot_low
     - ss, 1.62 V, 85 C, low
     - 43.0 mV
     - 26.2 ohm
     - 63.3 deg
     - 5.448, 5.509, 5.556 ns
     - 0.47 V
   * - ff_cold_high
     - ff, 1.98 V, 0 C, high
     - 50.7 mV
     - 29.9 ohm
     - 66.9 deg
     - 7.761, 7.832, 7.917 ns
     - 0.62 V
   * - sf_hot
     - sf, 1.62 V, 85 C, typical
     - 48.0 mV
     - 29.3 ohm
     - 64.6 deg
     - 6.550, 6.617, 6.664 ns
     - 0.54 V
   * - sf_cold
     - sf, 1.98 V, 0 C, typical
     - 50.7 mV
     - 25.1 ohm
     - 63.7 deg
     - 6.395, 6.455, 6.512 ns
     - 0.55 V
   * - fs_hot
     - fs, 1.62 V, 85 C, typical
     - 46.3 mV
     - 28.0 ohm
     - 65.3 deg
     - 6.549, 6.622, 6.678 ns
     - 0.52 V
   * - fs_cold
     - fs, 1.98 V, 0 C, typical
     - 50.3 mV
     - 23.6 ohm
     - 62.9 deg
     - 6.392, 6.453, 6.510 ns
     - 0.55 V
   * - ss_cold_high_supply
     - ss, 1.98 V, 0 C, high
     - 51.7 mV
     - 23.6 ohm
     - 62.3 deg
     - 7.573, 7.645, 7.726 ns
     - 0.60 V

Every corner fires once on each of 30, 75, 150 and 342 fC from the sensor
and from the test injection. The discriminator's block bench has not been
run at these corners yet, so the crossing run stays open in
``signoff/pending``.
