alpd-timing-channel datasheet
=============================

First draft. Rows and curves marked *to be filled* have no figure from a
recorded run yet.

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
hysteresis fires while PRE is below VTHN. A differential-to-CMOS converter
drives HIT.

::

               VTHP                 VTHN
                |                    |
    IN ---[ preamp_core ]--- PRE ---[ discriminator ]--- HITP/HITN ---[ d2c ]--- HIT
      FVF M1/M2, Rc-Cc at Y,         4 x disc_stage
      1:6 mirror M3, cascode M4      + disc_hyst on stage 3
      into R1 || C2, C1/R2, Rs/C3
                ^                    ^                                   ^
                +----------- bias (IBIAS 20 uA in) ----------------------+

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
     - sensor node, rests at 0.47 to 0.62 V over the crossings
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
     - Threshold reference of the discriminator's first pair. The benches
       drive it from a 50 ohm source.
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

IN's level at rest comes from one ``make crossings`` of commit 6193cfa on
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
     - 20 uA
     - the bench source has 10 Mohm and 2 pF across it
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
     - triangle current of 0.8 or 2.1 ns edge in the benches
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

Functions
---------

Leading edge
   HIT rises when PRE falls below VTHN. The leading edge moves earlier as
   the charge grows (the walk), from 4.12 ns at 30 fC to 2.44 ns at 342 fC
   at typical from the sensor (the CI run of commit 01e8e20, extracted
   core).

Width
   HIT stays high while PRE is below VTHN, so its width grows with the
   charge. It rises at every step from 30 to 342 fC at typical, and from
   342 to 400 to 450 fC at every corner and crossing. A walk correction
   reads the charge from the width.

Thresholds
   The threshold is VTHP less VTHN, 25 mV in the standard mode and 12 mV
   in the low-threshold mode. The discriminator has 4.0 to 5.5 mV of
   input-referred hysteresis over the corners and crossings, and it trips
   at the threshold plus half the hysteresis.

Test injection
   A voltage step on a 1 pF capacitor to IN injects the step times 1 pF
   (the benches step 30, 75, 150 and 342 mV in 2.5 ns, each from the level
   the last one left). The generator must only step up during a run. A step
   that falls back injects the opposite charge (see Known limits).

Area
----

The preamp core is drawn from the kit's own generators. Its layout
measures 141.3 x 125.5 um, 17,722 um2, the bounding box of the GDS that
``make layout`` builds (read from the GDS of commit 62a8e32 with KLayout).
The bias block, the discriminator and d2c are not drawn yet, so the
channel's area is *to be filled*.

.. image:: preamp_core_layout.png
   :width: 60%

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
  ``x1 IN HIT VTHP VTHN IBIAS VDD VSS channel``, and seven ``.include``
  lines by absolute path. These are the channel, the discriminator and the
  five cells preamp_core, bias, disc_stage, disc_hyst and d2c.
- The netlist carries no models. We simulate with the kit's continuous
  models under ``libs.tech/combined`` and ``set ngbehavior=hsa``, as the
  sign-off does. The binned library under ``libs.tech/ngspice`` found no
  model for the preamp core's M1 (400 um in 40 fingers) when we tried it.

xschem reads the port order from the symbol's definition only when that
holds the ``.subckt`` line or is a single ``.include``. Ours holds seven
``.include`` lines, so xschem
takes the order of the symbol's pins, which carry the ``.subckt`` order in
``sim_pinnumber``. The symbol's test netlists a schematic placing one
channel and checks that order and the included files.

Figures
-------

Every figure below comes from one run of ``.ci/run`` on a clean clone of
commit 01e8e20 (the CI run), as the readme's Results section gives it. The
preamp core is its extracted layout (Magic, capacitance only) and the other
cells are their schematics, which we tag *extracted*. The circuits have
not changed since. The readme gives the typical figure and the worst corner
of each row, so the other side of each row stays empty until a run gives
it. The corner in brackets is the one that gave the figure.

.. list-table::
   :header-rows: 1
   :widths: 26 20 11 9 11 6 9 8

   * - Figure
     - Condition
     - Minimum
     - Typical
     - Maximum
     - Unit
     - Tag
     - Run
   * - Input resistance at 10 MHz
     - 10 pF sensor attached
     -
     - 23.1
     - 28.6 (ff_hot)
     - ohm
     - extracted
     - CI, 01e8e20
   * - FVF loop phase margin
     - 10 pF sensor attached
     - 67.2 (ss_cold)
     - 68.0
     -
     - deg
     - extracted
     - CI, 01e8e20
   * - rms noise at PRE
     - 1 kHz to 10 GHz
     -
     - 1.06
     - 1.09 (ss_hot)
     - mV
     - extracted
     - CI, 01e8e20
   * - Jitter estimate at 100 fC
     - 2.1 ns edge
     -
     - 23.1
     - 25.2 (ss_hot)
     - ps rms
     - extracted
     - CI, 01e8e20
   * - Jitter estimate at 30 fC
     - 2.1 ns edge
     -
     - 43.9
     - 50.4 (ff_hot)
     - ps rms
     - extracted
     - CI, 01e8e20
   * - PRE peak at 30 fC
     - sensor, 2.1 ns edge
     - 43.8 (ff_hot)
     - 50.9
     -
     - mV
     - extracted
     - CI, 01e8e20
   * - Hysteresis, input-referred
     - 0.05 mV/ns sweep of PRE
     - 4.00 (ss_cold)
     - 4.61
     -
     - mV
     - schematic
     - CI, 01e8e20
   * - Charges of 30, 75, 150, 342 fC firing once
     - sensor and injection
     - 4 of 4
     - 4 of 4
     - 4 of 4
     -
     - extracted
     - CI, 01e8e20
   * - Smallest width step, 30 to 342 fC
     - tt only, sensor and injection
     -
     - 466 (injection)
     -
     - ps
     - extracted
     - CI, 01e8e20
   * - Smallest width step, 342 to 400 to 450 fC
     - sensor
     - 41 (ff_cold)
     - 63
     -
     - ps
     - extracted
     - CI, 01e8e20
   * - Leading-edge shift of 30 fC 100 ns after 342 fC
     - against a lone 30 fC pulse
     -
     - 42
     - 105 (ss_hot)
     - ps
     - extracted
     - CI, 01e8e20
   * - 30 fC firing once, mismatch
     - 20 samples at ss_cold and ss_hot
     - 20 of 20
     -
     -
     -
     - extracted
     - CI, 01e8e20
   * - Pulses in 200 ns at rest, mismatch
     - 20 samples at ss_cold and ss_hot
     -
     -
     - 0
     -
     - extracted
     - CI, 01e8e20
   * - IVOUT headroom
     - 20 samples at ss_cold, ss_hot and ff_cold
     - 0.08 (ff_cold, sample 9)
     -
     -
     - V
     - extracted
     - CI, 01e8e20
   * - Pulses at rest in seeded noise (estimate)
     - ff_hot and ss_hot
     -
     -
     - 0
     -
     - extracted
     - CI, 01e8e20
   * - 30 fC pulses firing once in seeded noise (estimate)
     - ten pulses at ff_hot and ss_hot
     - 10 of 10
     -
     -
     -
     - extracted
     - CI, 01e8e20
   * - Power at rest
     - tt only
     -
     - 8.50
     -
     - mW
     - extracted
     - CI, 01e8e20
   * - Leading-edge delay, model against transistors
     - 30 to 342 fC, tt
     - *to be filled*
     - *to be filled*
     - *to be filled*
     - ps
     - model
     - *to be filled*
   * - Walk residual after correction
     - 30 to 450 fC, 12 and 25 mV, tt
     - *to be filled*
     - *to be filled*
     - *to be filled*
     - ps
     - model
     - *to be filled*

At typical, from the sensor at the 2.1 ns edge, the same run gives these
leading edges (from the start of the charge) and widths, read at the
buffer's output at VDD/2. The 400 and 450 fC widths come from the range
bench.

.. list-table::
   :header-rows: 1

   * - Charge
     - PRE peak
     - Leading edge
     - Width
     - Tag
     - Run
   * - 30 fC
     - 50.9 mV
     - 4.12 ns
     - 3.37 ns
     - extracted
     - CI, 01e8e20
   * - 75 fC
     - 127 mV
     - 3.26 ns
     - 5.01 ns
     - extracted
     - CI, 01e8e20
   * - 150 fC
     - 256 mV
     - 2.83 ns
     - 5.77 ns
     - extracted
     - CI, 01e8e20
   * - 342 fC
     - 574 mV
     - 2.44 ns
     - 6.33 ns
     - extracted
     - CI, 01e8e20
   * - 400 fC
     -
     -
     - 6.41 ns
     - extracted
     - CI, 01e8e20
   * - 450 fC
     -
     -
     - 6.48 ns
     - extracted
     - CI, 01e8e20

Crossings
~~~~~~~~~

One ``make crossings`` of commit 6193cfa, whose circuits are those of
commit 01e8e20, ran the short benches at seven crossings of the ranges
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
     - 43.5 mV (ss_hot_low)
     - 53.9 mV (ss_cold_high_supply)
     - extracted
     - make crossings, 6193cfa
   * - Input resistance at 10 MHz
     - 21.2 ohm (ss_cold_high_supply)
     - 27.6 ohm (ff_cold_high, sf_hot)
     - extracted
     - make crossings, 6193cfa
   * - FVF loop phase margin
     - 67.1 deg (ss_cold_high_supply)
     - 71.5 deg (ff_cold_high)
     - extracted
     - make crossings, 6193cfa
   * - Hysteresis, input-referred
     - 4.03 mV (ss_cold_high_supply)
     - 5.47 mV (ss_hot_low)
     - schematic
     - make crossings, 6193cfa
   * - Width at 342 fC
     - 5.515 ns (ss_hot_low)
     - 7.563 ns (ff_cold_high)
     - extracted
     - make crossings, 6193cfa
   * - Width at 450 fC
     - 5.621 ns (ss_hot_low)
     - 7.732 ns (ff_cold_high)
     - extracted
     - make crossings, 6193cfa
   * - Smallest width step, 342 to 450 fC
     - 46.5 ps (ss_hot_low)
     -
     - extracted
     - make crossings, 6193cfa

Jitter, pileup, power, the seeded noise and the mismatch samples were not
run at the crossings.

Curves
~~~~~~

*To be filled*, each over the five corners and tagged.

- Leading edge against charge, 30 to 450 fC, at 25 mV and 12 mV.
- Width against charge, 30 to 450 fC.
- PRE peak against charge.
- Jitter estimate against charge, at the 0.8 and 2.1 ns edges.
- Input impedance against frequency, sensor attached.

Known limits
------------

- A test injection step that falls back fires the channel again. A step
  that returns within 2.5 ns injects the opposite charge, and the design
  review (case 7) found a second pulse above about 37 fC. The generator
  must only step up during a run.
- A 30 fC pulse 100 ns after 450 fC comes out narrower than a lone 30 fC
  pulse, so a width-based walk correction mis-corrects piled-up pulses.
  The pileup bench runs 342 fC before 30 fC, where the late pulse fires
  once and its leading edge moves by 105 ps at most. No committed bench
  reads the late pulse's width yet, so that figure is *to be filled*.
- The jitter figures are estimates, the integrated .noise at PRE divided
  by the slope of PRE where it crosses VTHN, because ngspice's devices are
  silent in a transient. The seeded noise bench is an estimate too, and it
  misses the noise below a few MHz.
- The stretch target of 20 ps rms at 100 fC is missed, 25.2 ps at ss_hot
  with the 2.1 ns edge.
- Above 342 fC M4 leaves saturation at the hot corners (IVOUT falls to
  0.37 V at ss_hot). The width still rises with charge there.
- Only the preamp core is drawn. The bias block, the discriminator and d2c
  are simulated from their schematics with estimated wire loads, so their
  figures carry no extracted parasitics.
- No recorded run gives figures at the 12 mV threshold yet.
