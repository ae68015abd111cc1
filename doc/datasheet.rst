alpd-timing-channel datasheet
=============================

The IP
------

alpd-timing-channel is a single-channel leading-edge timing front end for
one pixel of a silicon avalanche photodiode array, in SKY130 at 1.8 V. It
turns the current pulse of a 10 pF sensor into a CMOS pulse on HIT whose
rising edge marks the arrival time and whose width grows with the charge,
for the pixel's time-to-digital converter. A flipped voltage follower of
about 25 ohm takes the sensor's charge, an NMOS mirror of gain 6 copies it
into an I-V stage whose output is AC-coupled to a baseline at VTHP and
shaped by two poles near 1 ns, and a four-stage discriminator with
hysteresis fires while PRE is below REFERENCE. A low-Vt clamp across R1,
its gate on a level VCL that the clamp_bias cell holds a fixed step above
the cascode's gate bias, keeps the I-V stage's output, IVOUT, clear of the
cascode's edge of saturation on the largest charges at every corner. A
baseline restorer holds the coupling's output at VTHP: a lobe above the
baseline turns its sink on within about a nanosecond, while a pulse turns
it off, so the channel keeps firing at 1.2e8/s and 20 ns after a large
charge. REFERENCE is VTHN carried through a replica of the I-V load and the
coupling network inside the core and a copy of the restorer, so that supply
ripple and ripple common to VTHP and VTHN reach both inputs of the first
pair alike. A differential-to-CMOS converter drives HIT.

::

    IN ---[ preamp_core ]--- PRE -------+-----------[ discriminator ]--- HITP/HITN ---[ d2c ]--- HIT
      FVF M1/M2, Rc-Cc at Y,  REFERENCE --|--+--------[               ]
      1:6 mirror M3, cascode M4,          |  |         disc_input, 3 x disc_stage
      IVOUT clamp on VCL, R1 || C2, AC ---+  |         + disc_hyst on stage 3
      C1 to AC, Rs/C3, and the   AC_REPLICA  |
      replica to REFERENCE          |     |  |
                               [ restorer ]--+--- VTHP, VTHN
                                sense pair, two gain stages, sink and source at AC,
                                R2 2 Mohm to VTHP; its copy on the replica
                ^                           ^                                   ^
                +------ bias (IBIAS 20 uA in), clamp_bias (VCL) ---------------+

Pins
----

The order is that of the channel's ``.subckt`` line and of its xschem
symbol. Levels are those of the board that every bench shares.

.. list-table::
   :header-rows: 1
   :widths: 8 8 8 26 50

   * - Pin
     - Direction
     - Kind
     - Level
     - Function
   * - IN
     - in
     - signal
     - sensor node, rests at 0.46 to 0.61 V over the crossings
     - Sensor input. The sensor's charge enters here, into about 25 ohm.
       Also the test injection point.
   * - HIT
     - out
     - signal
     - CMOS, 0 to VDD, low at rest
     - High while PRE is below VTHN. Its rising edge is the timing edge and
       its width grows with the charge.
   * - VTHP
     - in
     - bias
     - 1.10 V
     - Baseline of PRE. The benches drive it from a 50 ohm source.
   * - VTHN
     - in
     - bias
     - VTHP less the threshold, 1.075 V for 25 mV
     - Threshold reference. It reaches the discriminator's first pair
       through the core's replica network as REFERENCE. The benches drive
       it from a 50 ohm source.
   * - IBIAS
     - in
     - bias
     - 20 uA into the pin
     - Reference current for every bias line of the channel.
   * - VDD
     - inout
     - power
     - 1.62 to 1.98 V
     - Supply.
   * - VSS
     - inout
     - power
     - 0 V
     - Ground and substrate.

IN's level at rest comes from one ``make crossings`` of commit 04f81b3 on
the extracted core (Crossing corners, section Results).

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Condition
     - Range
     - Notes
   * - Supply VDD
     - 1.62 to 1.98 V
     - 1.8 V typical
   * - Temperature
     - 0 to 85 C
     - 27 C typical
   * - Bias current into IBIAS
     - 20 uA, characterised from 16 to 24 uA
     - the bench source has 10 Mohm and 2 pF across it; see Bias current
       tolerance
   * - VTHP
     - 1.10 V
     - from 50 ohm
   * - VTHN
     - VTHP less 25 mV, or less 12 mV
     - from 50 ohm
   * - Sensor at IN
     - 10 pF, with 0.1 pF of route
     -
   * - Charge
     - 30 to 450 fC
     - a triangle current that rises over the edge (0.8 or 2.1 ns) and
       falls over the same time; the jitter figures hold for this shape
   * - Pulse spacing
     - 100 ns or more
     - as the benches space them; closer pulses are not characterised
   * - Load on HIT
     - one sky130_fd_sc_hd__buf_2 with 10 fF on its output
     - the TDC input in the benches, plus 5 fF of route estimated on HIT

The five corners of the sign-off are tt (1.8 V, 27 C), ss at 1.62 V with
high passives at 85 C and at 0 C, ff at 1.98 V and 0 C with low passives,
and ff at 1.62 V and 85 C with low passives. Seven crossings of these
ranges that the five corners leave out are run outside CI.

After power-up, or after IBIAS returns from an interruption, the baseline
settles through R2 and C1 (2 Mohm and 1.5 pF) over many of their time
constants. Until then HIT can stay high and a small charge can fail to
fire, so the TDC is armed only after that.

Functions
---------

Leading edge
   HIT rises when PRE falls below VTHN. The leading edge moves earlier as
   the charge grows (the walk), from 4.82 ns at 30 fC at typical from the
   sensor (the CI run of commit 2917f94, every cell extracted).

Width
   HIT stays high while PRE is below VTHN, so its width grows with the
   charge. From 30 to 342 fC it rises at every step at every corner and at
   both sensor edges. At the 2.1 ns edge the smallest of those steps is 892
   ps (ss_hot) from the sensor and 545 ps (ss_hot) by injection. At the 0.8
   ns edge the clamp flattens PRE from about 150 fC up, so the step from
   150 to 342 fC is the smallest: 508 ps at tt, 963 and 645 ps at ff_cold
   and ff_hot, 53 and 20 ps at ss_hot and ss_cold. From 342 to 450 fC at
   the 2.1 ns edge it rises at four corners but falls by 10.8 ps from 400
   to 450 fC at ss_hot, where PRE releases on the shoulder that the mirror
   current leaves after the clamp; that row stands in the pending list. All
   figures come from the CI run of commit 2917f94, every cell extracted. A
   walk correction reads the charge from the width; fitted on the
   transistors' own sweep at tt and the 2.1 ns edge it leaves 29.9 ps
   (walk_sweep bench in the same run). At the 0.8 ns edge the width stops
   growing above about 250 fC (Datasheet curves), so the correction can't
   tell those charges apart there (Known limits).

Thresholds
   The threshold is VTHP less VTHN, 25 mV in the standard mode and 12 mV
   in the low-threshold mode. The discriminator has 4.0 to 5.5 mV of
   input-referred hysteresis over the corners and crossings, and it trips
   at the threshold plus half the hysteresis.

Walk correction
   The leading edge moves with the charge, and the width tells the charge.
   The event time is the leading edge less a function of the width, one
   polynomial of degree 4 in width for each threshold, fitted on the
   behavioural model from 25 to 450 fC (see Walk correction below).

Test injection
   A voltage step on a 1 pF capacitor to IN injects the step times 1 pF
   (the benches step 30, 75, 150 and 342 mV in 2.5 ns, each from the level
   the last one left). The generator must only step up during a run. A step
   that falls back injects the opposite charge (see Known limits).

Area
----

Every cell is drawn from the kit's own generators, each by one Magic script
under ``layout/``, and passes DRC and LVS. The areas are those that
``signoff run`` reports for the GDS that ``make layout`` builds.

.. list-table::
   :header-rows: 1

   * - Cell
     - Size
     - Area
   * - preamp_core
     - 169.3 x 125.5 um
     - 21,235 um2
   * - restorer
     - 123.8 x 125.7 um
     - 15,560 um2
   * - bias
     - 34.8 x 76.3 um
     - 2,651 um2
   * - clamp_bias
     - 63.3 x 20.4 um
     - 1,291 um2
   * - disc_input
     -
     - 2,968 um2
   * - disc_stage (three in the channel)
     - 32.0 x 29.5 um
     - 944 um2
   * - disc_hyst
     - 21.4 x 14.0 um
     - 301 um2
   * - d2c
     -
     - 943 um2
   * - sum, with three disc_stage
     -
     - 47,800 um2

The preamp core holds the reference replica and the 33 source resistors of
IB1 and IB2, against the plan's 22,500 um2. The restorer is mostly its two
R2 of 2 Mohm, forty bars of 0.35 x 100 um, and its four sense devices of
132 um2. The cells are not yet placed as
one block, so the channel has no outline of its own; the channel's benches
join the extracted cells with route estimates on the nets between them.

- **disc_input.** The pair is common-centroid with a dummy at each end, its
  two loads side by side in one orientation, the clamps in one well under
  the loads.
- **disc_stage.** The pair is drawn ABBA in units of two fingers sharing a
  drain, with end dummies; the loads side by side.
- **disc_hyst.** The cross pair is drawn symmetric with end dummies; with
  three fingers a side its centroids sit a third of a pitch apart.
- **bias.** The five PMOS mirror units share one row with a dummy at each
  end, their source resistors and cascodes in the same order below; the
  NMOS reference pairs and the VBN and VBH diodes are interleaved ABBA with
  dummies; the two MIMs lie over the devices.
- **d2c.** The pair and the mirrors stand side by side in one orientation
  with end dummies.
- **clamp_bias.** The two reference units stand side by side and the PMOS
  mirror's two halves share one n-well in one orientation. The copies of
  MR4 and RR4 are drawn at their sizes, so that VCL follows VCAS, and the
  0.8 pF MIM lies over the right end.

.. image:: preamp_core_layout.png
   :width: 60%

.. image:: cells_layout.png
   :width: 80%

Placing the channel in xschem
-----------------------------

The channel is one symbol, ``xschem/channel.sym``, with its pins in the
order of the channel's ``.subckt`` line. Its netlist is the hand-written
SPICE, not a schematic of ours.

- Run ``make cells`` in the IP's folder first. The symbol includes the cell
  netlists that it builds under ``build/cells``.
- Add the IP's ``xschem`` folder to ``XSCHEM_LIBRARY_PATH``, for example
  ``append XSCHEM_LIBRARY_PATH :/path/to/alpd-timing-channel/xschem`` in
  the xschemrc, and place ``channel.sym``.
- The netlist then holds one instance line, for example
  ``x1 IN HIT VTHP VTHN IBIAS VDD VSS channel``, and eight ``.include``
  lines by absolute path. These are the channel, the discriminator and the
  six cells preamp_core, bias, disc_input, disc_stage, disc_hyst and d2c.
- The netlist carries no models. We simulate with the kit's continuous
  models under ``libs.tech/combined`` and ``set ngbehavior=hsa``, as the
  sign-off does. The binned library under ``libs.tech/ngspice`` found no
  model for the preamp core's M1 (400 um in 40 fingers) when we tried it.

xschem reads the port order from the symbol's definition only when that
holds the ``.subckt`` line or is a single ``.include``. Ours holds eight
``.include`` lines, so xschem
takes the order of the symbol's pins, which carry the ``.subckt`` order in
``sim_pinnumber``. The symbol's test netlists a schematic placing one
channel and checks that order and the included files.

Noise budget
------------

The jitter at 100 fC is the rms noise at the first pair's input, PRE less
REFERENCE, over the slope of PRE at the threshold. ``make noise-budget``
runs the jitter bench at tt and ss_hot with the 2.1 ns edge and splits the
noise by where each source enters the signal path (``alpd_timing.budget``).

- **Series.** M1's channel noise acts across the sensor's 10 pF and rises
  with frequency. M1's gate line (the VB1 reference and, since it is
  filtered, RFB1) belongs here too.
- **Parallel at IN.** IB1 with its source resistors, M2 with RS2, Rc and
  the VBP lines. Each is a current into IN or Y that the mirror copies
  with the signal.
- **Parallel at MD.** IB2 with its source resistors, the M3 units with
  RS3, M4 and the VCAS line, a sixth as strong referred to IN.
- **Shaper.** R1, R2 and Rs, and the same three in the reference replica.
- **Discriminator.** The first pair and the stages after it.

The runs take the core from its schematic, because the extracted netlist
renumbers the devices that the split names. Figures are rms at PRE less
REFERENCE (PRE alone before the replica) and the share of the noise power.

.. list-table::
   :header-rows: 1

   * - Kind
     - ss_hot, before
     - ss_hot, now
     - tt, before
     - tt, now
   * - series
     - 0.877 mV, 48%
     - 0.737 mV, 46%
     - 0.892 mV, 51%
     - 0.764 mV, 49%
   * - parallel at IN
     - 0.832 mV, 43%
     - 0.709 mV, 43%
     - 0.802 mV, 41%
     - 0.694 mV, 41%
   * - parallel at MD
     - 0.328 mV, 7%
     - 0.292 mV, 7%
     - 0.312 mV, 6%
     - 0.278 mV, 7%
   * - shaper
     - 0.151 mV, 1%
     - 0.195 mV, 3%
     - 0.145 mV, 1%
     - 0.187 mV, 3%
   * - discriminator and the rest
     - 0.11 mV, 1%
     - 0.07 mV, 0%
     - 0.11 mV, 1%
     - 0.07 mV, 0%
   * - total
     - 1.266 mV
     - 1.084 mV
     - 1.253 mV
     - 1.088 mV
   * - slope at 100 fC
     - 47.0 mV/ns
     - 44.9 mV/ns
     - 50.4 mV/ns
     - 48.6 mV/ns
   * - jitter at 100 fC
     - 26.95 ps
     - 24.1 ps
     - 24.9 ps
     - 22.4 ps

"Before" is ``make noise-budget`` of commit 67d6394, whose circuits are
those of commit f1c3d9f, and "now" the same target on commit b5a0bdf. Both
are schematic; the extracted core reads about 1.5 ps lower at ss_hot. The
five largest contributors at ss_hot were M1 (0.854 mV), IB1's source MP1
(0.590 mV), M2 (0.451 mV), RS2 (0.344 mV) and IB2's source MP2 (0.209 mV).
They are now M1 (0.735 mV), M2 (0.425 mV), RS2 (0.323 mV), MP1 (0.320 mV)
and each of IB1's five source resistors (0.139 mV).

What changed:

- Each finger of IB1 and IB2 stands on its own 1 kohm source resistor and
  each 20 uA PMOS of the bias cell on 5.2 kohm, 0.1 V in every case, which
  halves the noise power of the current sources at the same current and
  keeps the 5:28 ratio set by matched units.
- M1's gate and its 4 pF sit behind 100 kohm from VB1, so the bias
  reference's noise (0.17 and 0.10 mV from MPB1 and RR1) stops near
  0.4 MHz.
- C3 grew from 0.15 to 0.17 pF and C2 fell from 0.31 to 0.25 pF, and R2
  grew from 7.6 to 9.1 kohm. The larger C3 cuts series noise, and the
  other two hold the 30 fC peak above 40 mV at ff_hot on the extracted
  core. A C3 of 0.23 pF, which gave 23.0 ps at ss_hot on the schematic,
  left 36.8 mV there.
- The reference replica adds the noise of its R1, R2 and Rs, but its
  REFERENCE also follows PRE a little through the first pair's gates, and
  the pair's input noise falls by more than the replica adds.

**Shaping.** The budget fits an ideal shaper to PRE's 30 fC pulse (the
input pole of 25 ohm and 10.1 pF, the FVF loop as a damped pair, two real
poles, the 10 ns coupling and a delay; rms misfit 0.09 mV) and sizes a
series and a parallel density that give the measured split through it,
1.58 nV/rtHz and 9.6 pA/rtHz at IN at ss_hot. It then scans both real
poles with the gain reset so that 30 fC peaks where it does now, which
holds the PRE window. The best pair at ss_hot (4.0 and 0.25 ns) gives
24.9 ps against 24.6 ps for the shaper as fitted, so the shaping is at its
optimum and no change of poles buys jitter at this gain. The model
reproduces the bench within 0.5 ps at both corners.

**What 20 ps asks.** At the best shaping and today's parallel density, the
series density must fall to 0.49 of today's at ss_hot (0.72 at tt), which
takes about four times M1's transconductance and so about four times the
FVF current, and the mirror copies it six times over. With the parallel
density halved, 20 ps is met with today's series density at both corners.
The parallel noise is now limited by headroom rather than current. There
are about 0.72 V between VDD and Y at ss_hot, and the source resistors and
the saturation voltages of MP1 and MC1 take nearly all of it, while a
larger RS2 raises Y by as much as it drops. The gain window sets the rest.
Less gain improves the 100 fC figure (a C3 of 0.44 pF gave 19.4 ps at
ss_hot on the schematic), but the 30 fC peak at ff_hot is only 2.7 mV
above its 40 mV floor on the extracted core. The stretch row stays missed, with the attempts in Design failures,
sections Parallel noise cut without current and Gain on the extracted
core.

**With the restorer.** The restorer senses PRE and its copy REFERENCE,
and at rest each is a loop that holds AC at its baseline, so its own noise
and R2's reach the first pair's input. ``make noise-budget`` on the circuits
of commit 607e637 (schematic, restorer as built) gives these kinds at
PRE less REFERENCE.

.. list-table::
   :header-rows: 1

   * - Kind
     - ss_hot
     - tt
   * - series
     - 0.765 mV, 50%
     - 0.727 mV, 52%
   * - parallel at IN
     - 0.687 mV, 41%
     - 0.635 mV, 40%
   * - parallel at MD
     - 0.282 mV, 7%
     - 0.256 mV, 6%
   * - shaper (R1, Rs, C3 and the replica's)
     - 0.094 mV, 1%
     - 0.085 mV, 1%
   * - restorer, both copies with their R2
     - 0.099 mV, 1%
     - 0.095 mV, 1%
   * - discriminator and the rest
     - 0.098 mV, 1%
     - 0.086 mV, 1%
   * - total
     - 1.079 mV
     - 1.002 mV
   * - jitter at 100 fC, 2.1 ns edge
     - 23.4 ps
     - 20.9 ps

The restorer's share is under 1% of the noise power. The total rose from
about 0.8 mV because the count rate needed shorter shaping: C2 fell from
0.25 pF to 50 fF and Rs from 4.0 to 1.2 kohm, which widens the noise band
more than it steepens the 100 fC edge, and the jitter at 100 fC rose from
21.3 to 23.4 ps at ss_hot on the schematic.

Threshold spread
----------------

The channel is not trimmed, so the discriminator's trip point (its input
offset plus half its hysteresis) differs from pixel to pixel. The first
stage is its own cell, ``disc_input``, with a pair of 84/0.5 um (42 um2 a
device) on 0.40 mA and 1.18 kohm loads, so that it gains 3.9 at ss_hot.
The budget is worked from Pelgrom's law with the kit's mismatch figures
and checked by running each source alone over the disc_offset bench's 20
samples at ss_hot, with every other device's mismatch off (``doc/offset.rst``).

.. list-table::
   :header-rows: 1

   * - Source
     - By hand, ss_hot
     - Alone, ss_hot, 20 samples
   * - first pair, 84/0.5 um
     - 0.79 mV
     - 0.67 mV
   * - first loads, 5.73/20 um
     - 0.22 mV
     - 0.22 mV
   * - stage 2, 34/0.3 um, over stage 1's gain
     - 0.46 mV
     - 0.41 mV
   * - stages 3 and 4
     - 0.13 mV
     - 0.12 mV
   * - hysteresis pair, 12/0.15 um
     -
     - 0.08 mV
   * - bias diodes of VBN and VBH, half the hysteresis spread
     -
     - 0.25 mV
   * - tails, clamps, d2c and the buffer
     -
     - 0.04 mV
   * - all at once
     - 0.99 mV
     - 0.91 mV

The trip point below is the overdrive past the threshold at which HIT
rises on a 0.05 mV/ns sweep of PRE (disc_offset bench, every cell
extracted). The figures come from one ``make offset`` of commit 3395fa5;
the 20-sample rows are its samples 1 to 20, the draw of the channel's row
trip_point_sigma (at most 1.5 mV).

.. list-table::
   :header-rows: 1

   * - Corner, samples
     - Sigma
     - Mean
     - Highest
     - Lowest
   * - ss_hot, 20
     - 1.114 mV
     - 2.16 mV
     - 4.74 mV
     - 0.08 mV
   * - ss_cold, 20
     - 1.054 mV
     - 1.68 mV
     - 4.11 mV
     - -0.29 mV
   * - ss_hot, 100
     - 1.011 mV
     - 2.33 mV
     - 4.74 mV
     - 0.08 mV
   * - ss_cold, 100
     - 0.965 mV
     - 1.86 mV
     - 4.11 mV
     - -0.31 mV

The spread turns into a time offset of sigma over the slope of PRE less
REFERENCE where it crosses the threshold. The slopes come from the jitter
bench at each corner with every cell extracted, on the cells and jitter
deck of commit be4a353 (the unplanted run that ``signoff run
signoff/channel.toml --only faults`` makes). The figures use the
100-sample sigma.

.. list-table::
   :header-rows: 1

   * - Corner, edge
     - Slope at 30 fC
     - Offset at 30 fC
     - Slope at 100 fC
     - Offset at 100 fC
   * - ss_hot, 2.1 ns
     - 18.1 mV/ns
     - 56 ps
     - 39.7 mV/ns
     - 25 ps
   * - ss_hot, 0.8 ns
     - 28.5 mV/ns
     - 36 ps
     - 67.8 mV/ns
     - 15 ps
   * - ss_cold, 2.1 ns
     - 19.8 mV/ns
     - 49 ps
     - 42.2 mV/ns
     - 23 ps
   * - ss_cold, 0.8 ns
     - 34.1 mV/ns
     - 28 ps
     - 76.3 mV/ns
     - 13 ps

The slopes are within 8% of those before the larger pair (19.7 and
40.5 mV/ns at ss_hot with the 2.1 ns edge, CI run of 45d64e2), as C3 gave
up the capacitance that the pair adds. The 28/0.25 um pair gave 2.01 mV
over 20 samples at ss_hot, about 110 ps at 30 fC on today's slope.

- The pair adds about 150 fF at rest to PRE and to REFERENCE (44.6 to
  196.9 fF at tt, disc_block), which C3 and its replica give up.
- The hysteresis varies by 0.50 mV rms from sample to sample, mostly
  from the bias diodes (schematic, 20 samples at ss_hot). Over the 100
  extracted samples it runs from 3.02 to 4.98 mV at ss_cold.

**The restorer's share.** Both copies of the restorer hold their inputs
at rest through their own offsets, so the difference of the two adds to
the threshold. The disc_offset bench runs both copies on the core's loads
beside the discriminator in each mismatch sample and adds their rest
difference to the trip point. Over the 20 samples at ss_hot the
restorer's rest difference spread by 0.76 mV and the trip point with it
by 1.35 mV, against 1.09 mV for the discriminator's own trip point over
the same samples (CI run of commit 2917f94, every cell extracted; 0.64,
1.24 and 1.03 mV at ss_cold). The sense pair is 132 um2 a
device, its loads 44 um2 and the second pair 8 um2 behind the first gain
(Design failures, section Baseline restorer).

Supply and reference rejection
------------------------------

The first pair compares PRE with REFERENCE. REFERENCE is VTHN carried
through a replica of R1 and C2 from VDD, C1, R2, Rs and C3 at the same
sizes, with a copy of M4 held off, so supply ripple that reaches PRE
through the I-V load and ripple common to VTHP and VTHN reach both inputs
alike. A 0.45 pF MIM from MD to VDD (Cmd) balances the supply current that
enters MD through IB2 against the one that reaches it through IB1 and the
mirror. The supply bench (``signoff sim signoff/channel.toml supply``)
applies no charge. It steps VDD by 30 mV in 1 ns and back, and takes the
transfer to PRE less REFERENCE from VDD and from one source driving VTHP and
VTHN together, from 1 to 200 MHz.

.. list-table::
   :header-rows: 1

   * - Corner
     - From VDD, largest
     - From VTHP and VTHN, largest
     - Excursion on the 30 mV step
     - Pulses on the step
   * - tt
     - 0.151 at 200 MHz
     - 0.012 at 189 MHz
     - 5.0 mV
     - 0
   * - ss_hot
     - 0.395 at 200 MHz
     - 0.012 at 150 MHz
     - 7.2 mV
     - 0
   * - ss_cold
     - 0.214 at 200 MHz
     - 0.012 at 178 MHz
     - 6.9 mV
     - 0
   * - ff_cold
     - 0.106 at 200 MHz
     - 0.012 at 200 MHz
     - 3.8 mV
     - 0
   * - ff_hot
     - 0.265 at 200 MHz
     - 0.012 at 189 MHz
     - 4.2 mV
     - 0

Figures come from the supply bench in the CI run of commit 2917f94, every
cell extracted, and the plot from ``make rejection`` of the same commit.
The reference transfer is met at every corner and no step fires HIT at
any corner. The supply transfer misses its 0.1 at
every corner, largest at 200 MHz, and stands in ``signoff/pending``. What
is left comes through the current sources, whose change with VDD reaches
MD directly through IB2 and through the FVF loop and the mirror from IB1,
and the two cancel only where the loop has gain (Design failures, section
Supply rejection).

``make supply-paths`` ripples one group of VDD terminals at a time on a
split copy of the channel (schematic, commit b2b5c58). At 200 MHz and
ss_hot the shares are these.

.. list-table::
   :header-rows: 1

   * - Path
     - Share at 200 MHz, ss_hot
   * - IB1 with its well
     - 4.13
   * - IB2 with its well
     - 3.21
   * - both current sources
     - 0.93
   * - VBP and VBPC (Cbp and the bias cell)
     - 0.89
   * - Cmd
     - 0.17
   * - R1, C2 and their replica
     - 0.033
   * - the discriminator and the converter
     - 0.002
   * - every path, as built
     - 0.334

.. image:: rejection.png
   :width: 80%

Recovery after a large charge
-----------------------------

In time-resolved synchrotron work a large prompt pulse is followed by small
delayed photons. The recovery bench (``signoff sim signoff/channel.toml
recovery``) fires a lone 30 fC pulse, then the large charge with 30 fC
after it at gaps of 100, 70, 50, 40, 30, 20, 14, 10 and 7 ns, each pair
100 ns after the last. For each gap it prints whether the 30 fC pulse
fired once, its leading-edge shift against the lone pulse, its width, and
PRE less REFERENCE against its rest when it arrives.

.. list-table::
   :header-rows: 1

   * - Corner, charge
     - Shortest gap that fires
     - Level at 20 ns
     - Shift at 20 ns
     - Shift at 100 ns
   * - tt, 342 fC
     - 20 ns
     - -4.4 mV
     - 163 ps
     - 3 ps
   * - tt, 450 fC
     - 20 ns
     - -5.2 mV
     - 207 ps
     - 3 ps
   * - ss_hot, 342 fC
     - 20 ns
     - -5.3 mV
     - 202 ps
     - 26 ps
   * - ss_hot, 450 fC
     - 20 ns
     - -6.1 mV
     - 251 ps
     - 36 ps

Figures come from ``make recovery`` of commit 2917f94, every cell
extracted, and so does the plot. Our own rows hold 30 fC 20 ns after 342
and 450 fC to one pulse within 500 ps at every corner; the CI run's
figures at the other corners are in ``doc/figures.rst``.

- The restorer takes out the lobe that the linear coupling left (it stood
  57 mV above rest 20 ns after 342 fC at tt before the restorer). PRE now
  returns slightly below rest, about 4 to 6 mV at 20 ns, the recovery of
  Cc and VCAS in the signal's direction, so the late pulse fires a little
  early.
- 30 fC cannot be resolved 14 ns after a large charge at tt or ss_hot,
  because the large charge's own HIT pulse is 12 to 13 ns wide there and
  still high when it arrives. At the fast corners, where it is about
  11 ns wide, 14 ns is enough (CI run of commit 2917f94).
- The specification's case, 30 fC 100 ns after 342 fC, shifts by 3 to
  26 ps, and 100 ns after 450 fC by 3 to 36 ps.

.. image:: recovery.png
   :width: 80%

Count rate
----------

The seed chip counts above 1.2e8/s. The count-rate bench (``signoff sim
signoff/channel.toml count_rate``) fires a lone 30 fC pulse, then 30 fC
from the sensor every period for 1 us, and counts the train pulses that
give exactly one output pulse, each in a window of one period from its
charge. It prints the largest leading-edge shift against the lone pulse
and PRE less REFERENCE against its rest just before each pulse. Our rows
ask at 8.33 ns (121 pulses) that every pulse fires once and that the
shift is 500 ps or less, at every corner. ``make count-rate`` runs five
rates at tt and ss_hot and draws the plot.

.. list-table::
   :header-rows: 1

   * - Rate
     - Fired, tt
     - Largest shift, tt
     - Level before, tt
     - Fired, ss_hot
     - Largest shift, ss_hot
     - Level before, ss_hot
   * - 1e7/s (100 ns)
     - 10 of 10
     - 5 ps
     - 0.1 mV
     - 10 of 10
     - 8 ps
     - 0.1 mV
   * - 3e7/s (33.3 ns)
     - 31 of 31
     - 23 ps
     - 0.6 mV
     - 31 of 31
     - 58 ps
     - 1.0 mV
   * - 6e7/s (16.67 ns)
     - 60 of 60
     - 113 ps
     - 0.7 mV
     - 60 of 60
     - 69 ps
     - -0.6 mV
   * - 1.2e8/s (8.33 ns)
     - 121 of 121
     - 324 ps
     - -11.5 mV
     - 121 of 121
     - 538 ps
     - -19.1 mV
   * - 2e8/s (5 ns)
     - 1 of 200
     -
     - -50.7 mV
     - 1 of 200
     -
     - -58.9 mV

Figures come from ``make count-rate`` of commit 2917f94, every cell
extracted; the level is the mean over the train's last half.

- The restorer's sink and its standing source are both steered off by a
  pulse, so C1 keeps each pulse's charge and the train does not climb as a
  linear coupling's does (which lost all but three pulses at 1.2e8/s).
  Instead the pulses pile up below rest as in a DC-coupled channel, since
  a 30 fC pulse has not returned 8.33 ns after its charge (the level
  before the first pulses of the train was -7.8 mV at tt on the count-rate
  bench with the schematics of commit 607e637), and later pulses fire
  early. At ss_hot the
  largest shift, 538 ps, misses our 500 ps and stands in
  ``signoff/pending``.
- R2 of 2 Mohm lets the pile-up relax with R2 C1 of about 3 us, so a train
  longer than the bench's 1 us settles a little higher.
- At 2e8/s a 30 fC output pulse is about as long as the period, so the
  pulses run together into one.

.. image:: count_rate.png
   :width: 80%

Bias current tolerance
----------------------

IBIAS sets every current of the channel. ``make bias-tolerance`` runs
30, 342 and 450 fC from the sensor at 16, 20 and 24 uA at ss_hot and
ff_cold, where IVOUT sits lowest and highest (commit fdb7051, every cell
extracted). Every charge fires once at every current. The sensitivities
below are the change from 16 to 24 uA over 40%.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_hot, 16 / 20 / 24 uA
     - per % of IBIAS
     - ff_cold, 16 / 20 / 24 uA
     - per % of IBIAS
   * - IVOUT at rest
     - 1.201 / 1.118 / 1.100 V
     - -2.5 mV
     - 1.638 / 1.558 / 1.478 V
     - -4.0 mV
   * - PRE peak at 30 fC
     - 53.5 / 52.0 / 47.5 mV
     - -0.2 mV
     - 45.3 / 45.4 / 45.1 mV
     - 0.0 mV
   * - PRE peak at 342 fC
     - 447 / 313 / 262 mV
     - -4.6 mV
     - 570 / 545 / 432 mV
     - -3.5 mV
   * - leading edge at 30 fC
     - 5.62 / 5.40 / 5.46 ns
     - -4.2 ps
     - 4.84 / 4.58 / 4.42 ns
     - -10.5 ps
   * - leading edge at 342 fC
     - 3.56 / 3.39 / 3.36 ns
     - -5.1 ps
     - 2.87 / 2.69 / 2.57 ns
     - -7.5 ps
   * - width at 342 fC
     - 14.19 / 12.75 / 12.21 ns
     - -49.5 ps
     - 10.53 / 10.64 / 10.41 ns
     - -3.0 ps
   * - IVOUT less MD at the 450 fC peak
     - 0.13 / 0.15 / 0.15 V
     -
     - 0.31 / 0.29 / 0.29 V
     -

- The clamp keeps M4 saturated at every current: IVOUT stays 0.13 V or
  more above MD at 450 fC at ss_hot. Its level is VCAS plus a copy of IBIAS
  through 9.7 kohm, so it rises with IBIAS while IVOUT's rest falls, and
  the PRE peak at 342 fC falls as IBIAS rises.
- At 16 uA and ss_hot the clamp's step above VCAS is 39 mV smaller and
  PRE reaches 447 mV at 342 fC, so the width there grows by 1.43 ns from
  20 to 16 uA and by 0.54 ns from 24 to 20 uA. The walk correction reads
  charge from the width, so IBIAS must hold within about 0.3% between the
  correction's calibration and use for that error to stay under 15 ps at
  ss_hot.
- The headroom that the range bench reads on probe copies of M4 and a
  mirror unit is our row headroom_450fc; it holds at every corner (CI run
  of commit 2917f94).

Behavioural model
-----------------

``model/channel.va`` is a continuous-time Verilog-A model of the whole
channel with the channel's pins, for OpenVAF (``make model`` compiles it
into ``build/model/channel.osdi``; ngspice loads it with ``pre_osdi``). Its
equations follow the blocks.

- **Input.** IN is a resistance to its rest level. With the sensor outside
  the model it makes the first pole, and the current through it is the
  signal.
- **FVF loop.** The signal times the transimpedance drives a damped pair of
  poles, the FVF's own loop.
- **I-V stage and shaper.** Two real poles follow.
- **Compression.** Unit gain below a knee and a lower gain above it, joined
  smoothly, as the mirror and M4 clip above 342 fC.
- **Coupling and restorer.** R2 and C1 move the baseline slowly (the
  coupling time), and the restorer's sink less its standing source pulls
  it. In units of the source at rest, the sink is the last pair's share of
  its tail, limit / (1 + (limit - 1) exp(signal / knee)), and the source,
  steered by a balanced pair on the same drive, 2 / (1 + exp(signal /
  knee)). Their difference is 0 at rest, limit less 2 on a lobe above the
  baseline and 0 on the pulse, lags PRE by the restorer pole, and moves
  the baseline at the restorer rate (the source at rest over the
  capacitance at AC) times itself. PRE is VTHP less the signal above the
  baseline.
- **Reference.** The first pair's common source follows PRE until the
  pair has switched (a tanh over the pair range), and REFERENCE follows the
  common source through the other gate by the reference coupling, high-passed
  by the reference time as the replica pulls it back. REFERENCE is VTHN less
  that share.
- **Discriminator.** The overdrive (REFERENCE less PRE, less an offset)
  drives stages 1 and 2, linear over the input range and each with the gain
  pole. Stage 3 is a tanh stage with its own pole whose state is fed back to
  its input, which gives the hysteresis. Stage 4 has the gain pole again.
- **D2C.** A pole delays the discriminator's state, and HIT swings from VSS
  to VDD through a steep tanh of it, centred on the switch level. A switch
  level below zero makes HIT fire sooner than it releases, as the converter
  does.

The table gives the parameters and the fits that set them.

.. list-table::
   :header-rows: 1

   * - Block
     - Parameters
     - Fitted on
   * - Input, FVF loop, I-V stage, shaper, compression
     - input resistance and level, transimpedance, loop frequency and
       damping, first and second pole, compression knee, compressed slope,
       knee softness
     - VTHP less PRE in the preamp block, rising edges weighted
       (preamp_fit_error_mv)
   * - Coupling and restorer
     - coupling time, restorer rate, knee, limit and pole
     - VTHP less PRE in the preamp block after each pulse and on a lobe
       that a negative charge of 30 fC lifts at its end
       (baseline_fit_error_mv)
   * - Reference
     - reference coupling, reference time, pair range
     - VTHN less REFERENCE against VTHP less PRE in the preamp block, rising
       edges weighted (reference_fit_error_mv)
   * - Discriminator and D2C
     - offset and hysteresis (slow sweep); input range, gain pole, linear
       range, stage pole, output pole, switch level (delays of both edges of
       every shaped pulse); hysteresis feedback (from the hysteresis);
       output edge (HIT's rise time)
     - the discriminator block (discriminator_lead_fit_error_ps,
       discriminator_trail_fit_error_ps)
   * - Bias
     - bias resistance
     - IBIAS at rest in the preamp block

No parameter is typed in. The model bench (``signoff sim
signoff/channel.toml model --corner tt``) runs the preamp block (bias and
extracted core from the sensor, loaded by the discriminator) and the
discriminator block (discriminator, d2c and the TDC buffer, from shaped
pulses and a 0.05 mV/ns sweep) on transistors at the corner it runs. It
fits the parameters in ``alpd_timing.model``, writes the model card into
its run folder, and runs the model and the transistor channel over 30, 75,
150 and 342 fC. It prints delay_error_ps, the largest leading-edge
difference, for the specification's model row (at most 150 ps at tt), and
the width error beside it. The figures below give both and every fitted
parameter.

Walk correction
---------------

The walk bench (``signoff sim signoff/channel.toml walk --corner tt``, or
``make walk``) fits the model as the model bench does, and runs it over 22
charges from 25 to 450 fC, 200 ns apart, at the 12 and 25 mV thresholds.
``alpd_timing.walk`` fits the leading edge against the width with one
polynomial of degree 4 for each threshold. The event time is then

    event time = leading edge - f(width, threshold)

up to the channel's fixed delay. The bench prints residual_ps, the largest
residual over both thresholds, for the specification's stretch row on the
walk residual (at most 100 ps on the model at tt). It then applies the same
correction to the transistor channel at 25 mV (30, 75, 150 and 342 fC at
tt). Those points are not used in the fit, and their residual carries the
model's own width error.

Figures
-------

.. include:: figures.rst

Leading edge, width, PRE peak and jitter at each charge from 25 to 450 fC
at tt, at both sensor edges, are in Datasheet curves, section Figures
(``make curves`` of commit fdb7051, extracted preamp core).

Crossings
~~~~~~~~~

One ``make crossings`` of commit 04f81b3, whose circuits are those of
commit b5a0bdf, ran the short benches at seven crossings of the ranges
outside the five corners, on the extracted core (Crossing corners, section
Results). Over the seven we read these ranges.

.. list-table::
   :header-rows: 1

   * - Figure
     - Least
     - Greatest
     - Tag
     - Run
   * - PRE peak at 30 fC
     - 42.4 mV (ss_hot_low)
     - 52.8 mV (ss_cold_high_supply)
     - extracted
     - make crossings, 04f81b3
   * - Input resistance at 10 MHz
     - 22.7 ohm (fs_cold)
     - 29.1 ohm (ff_cold_high, sf_hot)
     - extracted
     - make crossings, 04f81b3
   * - FVF loop phase margin
     - 69.1 deg (ss_cold_high_supply)
     - 73.8 deg (fs_hot)
     - extracted
     - make crossings, 04f81b3
   * - Hysteresis, input-referred
     - 4.03 mV (ss_cold_high_supply)
     - 5.47 mV (ss_hot_low)
     - schematic
     - make crossings, 04f81b3
   * - Width at 342 fC
     - 5.875 ns (ss_hot_low)
     - 8.239 ns (ff_cold_high)
     - extracted
     - make crossings, 04f81b3
   * - Width at 450 fC
     - 5.966 ns (ss_hot_low)
     - 8.393 ns (ff_cold_high)
     - extracted
     - make crossings, 04f81b3
   * - Smallest width step, 342 to 450 fC
     - 41.4 ps (sf_cold)
     -
     - extracted
     - make crossings, 04f81b3

Jitter, pileup, power, the seeded noise and the mismatch samples were not
run at the crossings.

Curves
~~~~~~

Every plot is drawn by ``doc/curves.py`` (``make curves-png``). The width,
leading edge and jitter plots come from ``make curves`` of commit fdb7051
at tt, transistors with the extracted preamp core. The walk plot comes
from ``make walk`` at tt, the Verilog-A model fitted to the extracted core
and the transistor points of the same run. Each plot names its run under
it.

.. figure:: width_charge.png
   :width: 80%

   Output width against charge, at the 0.8 and 2.1 ns edges (extracted
   core, ``make curves``, drawn by ``doc/curves.py``).

.. figure:: lead_charge.png
   :width: 80%

   Leading edge against charge, from the start of the charge (extracted
   core, ``make curves``, drawn by ``doc/curves.py``).

.. figure:: jitter_charge.png
   :width: 80%

   Jitter estimate against charge at both edges, with the 30 ps limit at
   100 fC (extracted core, ``make curves``, drawn by ``doc/curves.py``).

.. figure:: walk_charge.png
   :width: 80%

   Residual after walk correction at 12 and 25 mV on the model, and at
   25 mV on the transistors with the model's correction (``make walk``,
   drawn by ``doc/curves.py``).

.. figure:: preamp_core_layout.png
   :width: 60%

   Layout of the preamp core (``make layout``, drawn by
   ``layout/plot.py``).

Known limits
------------

- A test injection step that falls back fires the channel again. A step
  that returns within 2.5 ns injects the opposite charge, and the design
  review of the channel plan (finding 7) found a second pulse above about
  37 fC, 18 fC at 12 mV. No bench of ours steps back down. The generator
  must only step up during a run.
- A 30 fC pulse 100 ns after 450 fC comes out narrower than a lone 30 fC
  pulse (the pileup bench's width change in the figures above), while its
  leading edge moves by a little over 100 ps. A width-based walk
  correction reads the narrower pulse as a smaller charge, so it
  mis-corrects piled-up pulses.
- A pulse whose fall lasts longer than its rise lowers the slope at
  30 fC. With a fall twice a 2.1 ns edge the 30 fC jitter estimate at
  ff_hot is over the 80 ps limit, and 30 fC can fail to fire at ff_hot
  under mismatch. These come from one-off runs on the board of
  ``benches/board.spice`` with every cell extracted, not from a bench of
  ours; the benches' triangle falls over the same time as it rises.
- The jitter figures are estimates, the integrated .noise at PRE less
  REFERENCE divided by the slope of PRE where it crosses the threshold,
  because ngspice's devices are
  silent in a transient. The seeded noise bench is an estimate too, and it
  misses the noise below a few MHz.
- The stretch target of 20 ps rms at 100 fC is missed (the jitter rows
  above, and Noise budget).
- Supply ripple reaches PRE less REFERENCE at up to 0.40 at 200 MHz at
  ss_hot, against the 0.1 of our own row (Supply and reference rejection).
  A 30 mV step on VDD fires nothing at any corner.
- 30 fC is resolved 20 ns after 342 or 450 fC at tt and at both slow
  corners and 14 ns after at both fast corners, not 10 ns, because the
  large charge's own output pulse is 10.6 to 12.9 ns wide (Recovery after
  a large charge).
- At 1.2e8/s the pulses of a train pile up below rest and fire early, by up
  to 538 ps at ss_hot against our 500 ps (Count rate). At 2e8/s they run
  together.
- The width falls by 10.8 ps from 400 to 450 fC at ss_hot at the 2.1 ns
  edge (our own row, pending). Once the clamp has flattened the mirror
  current's main lobe, PRE sits on the shoulder that the lobe after its
  peak leaves, where the discriminator releases.
- At the 0.8 ns edge the width stops growing above about 250 fC at tt:
  10.14 ns at 250 fC, 10.13 ns at 342 fC and 9.97 ns at 450 fC (``make
  curves`` of commit fdb7051, extracted preamp core). Above 250 fC a
  correction that reads the charge from the width can't tell the charges
  apart at that edge. At ss_cold the width grows by only 20 ps from 150 to
  342 fC there (CI run of commit 2917f94).
- The width at 342 fC follows IBIAS by about 50 ps per percent at ss_hot
  (Bias current tolerance).
- The model is fitted and compared at tt only. It draws no supply current
  and has no noise.
- The walk correction is fitted on the model. On the transistors at 25 mV
  its residual is larger than on the model, mostly from the model's width
  error at 342 fC.
- Every cell is drawn and simulated from its extraction (capacitance
  only), but the channel's top level is not drawn, so the nets between
  cells carry estimated route loads.
- The 12 mV threshold is run on the model (walk bench) and on the
  discriminator block, not on the transistor channel.
