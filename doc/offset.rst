Threshold spread of the discriminator
=====================================

The channel fires when PRE less REFERENCE passes the threshold by the
discriminator's trip point, its input offset plus half its hysteresis.
Without trim that trip point differs from pixel to pixel, and the spread
becomes a time offset that a shared walk correction does not remove. With
the first pair at 28/0.25 um the trip point spread by 2.0 mV rms over 20
samples at ss_hot (disc_offset bench, schematic), and the review of the
built specification read 2.76 mV on its own run.

We sized the discriminator from a budget by source, so that the spread is
1.1 mV or less over 100 samples at both slow corners, and moved the first
stage into its own cell, ``disc_input``, since ``disc_stage`` also makes
stages 2 to 4.

Mismatch in the kit
-------------------

The kit's models (``libs.tech/combined/continuous``, which signoff
simulates) draw mismatch as follows.

- nfet_01v8: a threshold shift of 3.356 mV um over the square root of W L
  per device (``sw_mm_vth0_sky130_fd_pr__nfet_01v8``), scaled by
  (0.064/L + 0.992)(0.245/W + 0.965)(0.056/(W L) + 0.999) in the model's
  ``delvto``. Oxide thickness mismatch is commented out, so the threshold
  is the only random term. Two devices differ by the square root of 2 more.
- res_high_po: the body's sheet resistance by 2.06% um over the square
  root of W L, and each head by 6.3% over the square root of W.

For a pair of devices this gives the sigma of the difference below, which
we use with Pelgrom's law as it stands in the model.

.. list-table::
   :header-rows: 1

   * - Devices
     - Size
     - Area
     - Sigma of the difference
   * - first pair (disc_input)
     - 84/0.5 um
     - 42 um2
     - 0.79 mV
   * - first pair before
     - 28/0.25 um
     - 7 um2
     - 2.20 mV
   * - stage 2 pair (disc_stage)
     - 34/0.3 um
     - 10.2 um2
     - 1.75 mV
   * - hysteresis pair (disc_hyst)
     - 12/0.15 um
     - 1.8 um2
     - 5.09 mV
   * - first loads
     - 5.73/20 um, 1.18 kohm
     - 115 um2
     - 0.32%
   * - stage 2 loads
     - 2.85/17 um, 2.04 kohm
     - 48 um2
     - 0.50%

Budget by source
----------------

A load mismatch refers to the input as its relative difference times
Id/gm of the pair it loads, and a stage's offset refers to the input
divided by the gains ahead of it. At the threshold at ss_hot the first
pair runs at 194 uA a side with Id/gm of 68 mV, stage 1 gains 3.90 and
stage 2 gains 3.68 (operating point and .ac at 1 MHz on the schematic).
The hysteresis pair and the bias lines act through the latch, so for them
we give only the measured figure.

Each source was then checked alone, by a one-off script that is not kept
in the project. A copy of each sample's deck takes every kit device
outside that source from a copy of the kit's model with its mismatch
switched off, and runs the disc_offset bench's 20 samples
(seeds 1 to 20) at ss_hot. The same copy with every source on reproduces
signoff's 0.910 mV exactly.

.. list-table::
   :header-rows: 1

   * - Source
     - By hand, ss_hot
     - Alone, ss_hot, 20 samples
   * - first pair
     - 0.79 mV
     - 0.67 mV
   * - first loads
     - 0.22 mV
     - 0.22 mV
   * - stage 2, pair and loads, over stage 1's gain
     - 0.46 mV
     - 0.41 mV
   * - stages 3 and 4
     - 0.13 mV
     - 0.12 mV
   * - hysteresis pair
     -
     - 0.08 mV
   * - bias diodes of VBN and VBH (half the hysteresis spread)
     -
     - 0.25 mV
   * - tails
     -
     - 0.04 mV
   * - clamps, d2c and the buffer
     -
     - 0.00 mV
   * - sum in quadrature
     - 0.99 mV, with the measured rows
     - 0.87 mV
   * - all at once
     -
     - 0.91 mV

The 20-sample draw of the first pair came out low against its hand
figure (0.67 against 0.79 mV, within the 16% that a sigma of 20 samples
scatters by). The 100-sample run below lands on the hand total.

The hysteresis varies from sample to sample by 0.50 mV rms at ss_hot,
almost all of it from the bias diodes. The bench makes VBN and VBH as the
bias block does, from a diode of two 2/0.5 units each, and the mismatch
between that diode and the 14 units of the hysteresis tail moves the
latch's current. Half of the hysteresis spread enters the trip point. It
is now the third source, and the bias block (not changed here) is where
it can be cut.

Sizes
-----

- **First pair**, 84/0.5 um nf 12, 42 um2 a device, six times the old
  area, for 0.79 mV. At one area a longer L costs less gate overlap and so
  less load on PRE, but lowers gm/Id and the stage's gain. At 42 um2 we
  tried 84/0.5, 60/0.7 and 42/1.0 um (tt, schematic, ideal bias): the
  input capacitance at the threshold falls only from 200 to 174 fF while
  the gain falls from 3.6 to 2.3, so L is 0.5 um.
- **First tail**, 40 units of 2/0.5 um, 0.40 mA, the stage's budget. The
  loads are half as large for the same drop, so stage 1 drives stage 2's
  larger gates as fast as before.
- **First loads**, 5.73/20 um, 1.18 kohm, 0.27 V below VDD at ss_hot and
  0.20 V at ff_hot. The drop is larger than stage 2's so that stage 1
  gains 3.9 at ss_hot and stage 2 weighs less. A larger drop (1.4 kohm,
  gain 4.3 at tt) took the hysteresis at ss_cold to 3.2 mV, too near its
  3 mV floor.
- **First clamps**, 4/0.35 um PMOS diodes, twice disc_stage's for twice
  the current. At the threshold they pass 10 pA at ss_hot and 7 pA at
  ff_hot, so they stay off at rest.
- **Stage 2 pair** (disc_stage, so stages 3 and 4 too), 34/0.3 um nf 4 at
  the old W/L, 1.5 times the area, for 0.41 mV behind stage 1. Larger
  gates slow stages 3 and 4: at tt 1.5 times the area costs 140 ps of
  delay at 45 mV, 2.25 times 360 ps for 0.07 mV less spread.
- **Hysteresis pair** (disc_hyst), left at 12/0.15 um. It gives 0.08 mV;
  at twice the area, 16.8/0.21 um, it gave 0.05 mV and raised the
  hysteresis to 6.85 mV at ff_hot.

Input capacitance
-----------------

The larger pair loads PRE and REFERENCE alike. disc_block reads the
capacitance at PRE at 100 MHz at rest and with PRE at the threshold. The
figures before are disc_block at tt on commit 3db8e00, and at ff_hot the
same deck and cells run by ngspice under signoff's header for ff_hot.

.. list-table::
   :header-rows: 1

   * - Corner
     - Before, rest / threshold
     - Now, rest / threshold
     - Added at the threshold
   * - tt
     - 44.6 / 52.7 fF
     - 196.9 / 239.9 fF
     - 187 fF
   * - ff_hot
     - 42.8 / 47.8 fF
     - 188.8 / 190.1 fF
     - 142 fF
   * - ss_hot
     -
     - 196.8 / 197.3 fF
     -
   * - ss_cold
     -
     - 204.3 / 267.5 fF
     -
   * - ff_cold
     -
     - 192.5 / 227.5 fF
     -

Nearly all of it is gate to channel (Cgs 185 fF of a Cgg of 205 fF at
tt). The tail follows PRE by only 0.41 at 100 MHz, so only that share of
Cgs is bootstrapped, and the Miller part of the overlap sees a gain of 1.8.
The pair adds about 150 fF at rest and 140 to 190 fF at the threshold,
which come out of C3 (0.17 pF) and its replica. Both fell to the kit's
smallest MIM, and Rs and its copy from 5.2 to 4.0 kohm to hold the 30 fC
peak at ff_hot (Design failures, section Input capacitance of the large
pair). A pair body tied to its tail in an isolated well would cut the load
by about 12% (tried on the schematic at tt, 200 to 177 fF); we did not
take it.

Discriminator figures
---------------------

disc_block at each corner on the schematic, with this change and the
converter of the same tree. The delay column in brackets is the same run
with the converter of the previous commit, against 1182 ps before at tt.

.. list-table::
   :header-rows: 1

   * - Corner
     - Hysteresis
     - Stage 1 gain
     - Delay at 45 mV
     - First pair's input noise
     - Discriminator current
   * - tt
     - 4.37 mV
     - 3.66
     - 1425 ps (1279 ps)
     - 195 uV
     - 1115 uA
   * - ss_hot
     - 4.70 mV
     - 3.90
     - 1654 ps
     - 210 uV
     - 1138 uA
   * - ss_cold
     - 3.76 mV
     - 4.36
     - 1561 ps
     - 168 uV
     - 1134 uA
   * - ff_cold
     - 4.64 mV
     - 3.20
     - 1271 ps
     - 196 uV
     - 1088 uA
   * - ff_hot
     - 4.63 mV
     - 2.87
     - 1413 ps
     - 248 uV
     - 1078 uA

The discriminator draws 189 uA more at tt (0.34 mW), and the channel's
power bench reads 8.73 mW at tt against 8.39 mW before.

Results
-------

``make offset`` runs the disc_offset bench over 100 samples (the default
draw, seeds 1 to 100) at ss_hot and ss_cold, outside CI. The trip point
is the overdrive past the threshold at which HIT rises on a 0.05 mV/ns
sweep of PRE. The channel's row trip_point_sigma holds its sigma over 20
samples to 1.5 mV at both corners.

.. list-table::
   :header-rows: 1

   * - Run
     - Sigma
     - Mean
     - Highest (sample)
     - Lowest (sample)
   * - ss_hot, 100 samples
     - 1.011 mV
     - 2.33 mV
     - 4.74 mV (3)
     - 0.08 mV (15)
   * - ss_cold, 100 samples
     - 0.965 mV
     - 1.86 mV
     - 4.11 mV (3)
     - -0.31 mV (74)
   * - ss_hot, 20 samples
     - 1.114 mV
     - 2.16 mV
     - 4.74 mV (3)
     - 0.08 mV (15)
   * - ss_cold, 20 samples
     - 1.054 mV
     - 1.68 mV
     - 4.11 mV (3)
     - -0.29 mV (15)
   * - ss_hot, 100 samples, schematic
     - 0.983 mV
     - 2.38 mV
     - 4.96 mV (39)
     - -0.20 mV (46)
   * - ss_cold, 100 samples, schematic
     - 0.936 mV
     - 1.92 mV
     - 4.49 mV (39)
     - -0.49 mV (46)
   * - ss_hot, 20 samples, before
     - 2.01 mV
     - 2.59 mV
     - 6.31 mV
     - -1.96 mV

The first four rows are one ``make offset`` of commit 3395fa5, with every
cell simulated from its extracted layout (capacitance only); the 20-sample
rows are its samples 1 to 20, the draw that the row trip_point_sigma
takes. The schematic rows are one ``make offset`` on the working tree of
commit 3db8e00 with this change, before the cells were drawn, and
"before" is ``signoff sim signoff/channel.toml disc_offset --corner
ss_hot -j 2`` on the cells of commit 3db8e00.

The extracted cells draw a different mismatch from the schematics, since
signoff numbers the devices of a layout in another order and the fingers
of a drawn device each draw their own, so the two runs differ sample by
sample. Their sigma agrees within 3%. Over 20 samples the sigma reads
1.11 mV at ss_hot, under the 1.5 mV of the row but above the 1.1 mV that
the 100 samples meet, which is the scatter that a sigma of 20 samples
has.

- Over the 100 extracted samples the hysteresis runs from 3.02 to 4.98 mV
  at ss_cold and from 3.85 to 6.04 mV at ss_hot, both extremes within the
  first 20 samples. On the schematics, 20 samples at ss_cold ran from 2.82
  to 4.83 mV, so a sample can sit below the 3 mV that the hysteresis row
  asks of the nominal circuit.
