Design review
=============

The plan was reviewed before any design work by reviewers who had only the
specification and the plan. Each finding below is a concrete case worked
through the plan, with the fix we made and the test or run that now covers
it. No limit was eased. A case whose part is not built yet is listed in
``signoff/pending`` under the part's key.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - 100 fC at the 2.1 ns edge at ss_hot with two 0.5 ns poles and an
       80 mV peak at 30 fC. The 25 mV threshold is crossed at 9% of the
       peak on the foot of the pulse, and about 3 mV of noise at PRE gives
       31 to 43 ps against the 30 ps limit.
     - high
     - Shaping poles near 2 ns (R1 with C2) and 1 ns (Rs with C3), input
       current noise of 12 pA/rtHz or less, 45 mV at 30 fC. Jitter is
       budgeted per edge and per corner.
     - jitter bench at both edges and every corner, printing the rms noise
       and the slope beside each jitter figure
   * - 2
     - With gm1 of 12 mS, body effect and 45 ohm of input resistance the
       mid-band loop gain is only about 0.5, so M2 takes a third to a half
       of the fast charge and the mirror gain falls to 2 to 2.8.
     - high
     - Mid-band loop gain of 3 or more at ss_hot, input resistance near
       20 ohm, charge gain 6 T/(1 + T) of at least 4.5. C_Y counts M1's
       drain and all six M3 units.
     - loop bench prints the largest loop gain and the crossover beside
       the phase margin; sweep bench prints the PRE peak per fC
   * - 3
     - M4's current is M3's less IB2, a sixth of it. Unequal drain
       voltages on the IB1 and IB2 mirrors give a systematic 31 to 39% of
       M4's current, and random mismatch can turn M4 off at ss_cold.
     - high
     - IB1 and IB2 on one gate line and one cascode line, IB2 = 5 IB1,
       M2 and M3 units of at least 4 um2 with L of 0.3 um or more, nominal
       M4 current above five sigma plus the systematic error.
     - mismatch bench prints IVOUT per sample; sweep bench prints IVOUT's
       DC level at every corner
   * - 4
     - A plain shunt resistor at Y. To VSS it draws more than IB1, to VDD
       it burns about 27 mW, to a reference its offset moves M4's current
       past zero.
     - high
     - Dropped. Only Rc in series with the MIM Cc from YD to VSS.
     - loop bench at every corner
   * - 5
     - The loop cannot be broken once the core comes from its layout,
       because Y is internal.
     - high
     - Y is split into pins YD and YG, joined in the channel netlist.
     - loop bench breaks the loop between YD and YG with two injections;
       also on the extracted core
   * - 6
     - Worst corners named wrongly. Phase margin is worst at ss_cold and
       ss_hot, the 100 fC jitter at ss_hot. The 30 fC amplitude is lowest
       hot with low passives (ff_hot, and slow transistors at 1.62 V and
       85 C with low passives), not at ff_cold as first written here.
     - medium
     - Targets are set at the worst corner of each figure. The
       configuration gained the fifth corner ff_hot.
     - every row runs at every corner it names; ``make crossings`` runs
       the short benches at the crossings the five corners leave out
   * - 7
     - A test injection step that returns within 2.5 ns injects the
       opposite charge and fires the channel again above about 37 fC.
     - medium
     - Injection steps only rise during a run. The datasheet states the
       condition.
     - sweep bench with injection counts pulses over the whole run
   * - 8
     - The noise estimate left out the first discriminator pair, M3 and
       IB2, and a DC sink at the input offered for power was never
       budgeted.
     - medium
     - Noise list completed, IB2 and M3 at low gm/I, no DC sink.
     - jitter bench prints the largest noise contributors and the jitter
       at the first pair's output, its own noise over its own slope
   * - 9
     - The quiet window of 200 ns counted from 20 ns ended after the
       30 fC pulse had been applied.
     - low
     - 220 ns of zero input, pulses counted from 20 to 220 ns, HIT's level
       printed at 20 ns.
     - mismatch bench
   * - 10
     - With two 0.5 ns poles, an 80 mV peak at 30 fC and 2.5 mV of noise,
       100 fC crosses 25 mV at 0.77 ns on the foot at 77 mV/ns, 33 ps.
       More gain moves the crossing further down the foot, so a gain with
       only a floor makes 100 fC worse.
     - high
     - The gain has a floor and a ceiling, 45 mV at 30 fC inside 40 to
       60 mV at every corner, set with the poles and the noise from the
       100 fC slope at ss_hot.
     - own row ``pre_peak_30fc`` on the sweep bench at every corner, and
       the jitter bench

Changes after the review
------------------------

The preamp's second pass changed the operating point of the plan, so we
worked the review's cases again on it.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Change
     - Reason
     - Cases rechecked
   * - IB2 is 5.4 IB1 rather than 5 IB1, so M4 and R1 carry 0.3 mA
     - R1 could not reach the gain for 45 mV at PRE while IVOUT stayed
       above 0.55 V in every mismatch sample
     - case 3: M4 carries 262 uA at ss_hot against five sigma plus the
       systematic error of about 114 uA; ``ivout_window`` runs 20 samples
       at ss_cold, ss_hot and ff_cold
   * - A res_high_po of about 200 ohm in the source of M2 and of each M3
       unit
     - M2 was the largest noise source after M1, and its mismatch was
       copied six times into M4
     - cases 1 and 8: input current noise at ss_hot falls from 14.7 to
       11.2 pA/rtHz; case 2: Rc raised to 7.3 kohm to restore the loop
       gain, phase margin rechecked at every corner by the loop bench
   * - All four discriminator stages run at 0.20 mA, rather than 0.40 mA
       in stage 1 and 0.15 mA in stages 2 to 4
     - One disc_stage cell has one size, and the first pair's size is set
       by its offset (2.2 mV sigma at W = 28 um, L = 0.25 um)
     - case 8: the first pair adds 0.22 to 0.28 mV of input noise, which
       the jitter bench reads at that pair's output; the discriminator draws
       0.89 mA against 0.95 mA in the budget, and the power row covers the
       total
   * - RR1 and RR4 of 26.6 kohm rather than 18.9 kohm, so IN sits at 0.47
       to 0.62 V over the corners rather than 0.35 to 0.45 V
     - The PRE peak followed IN, which the replica resistors tie to the
       sheet resistance, and fell to 33.6 mV at 30 fC with low passives
     - case 2: loop gain at 30 MHz 5.0 to 6.2 and phase margin 62.5 to
       66.1 deg at the five corners; M1 keeps at least 0.24 V between Y
       and IN; case 10: the 30 fC peak lies between 43.0 and 51.7 mV at
       all twelve corners
   * - IB2 is five units of 28 fingers (5.6 IB1), so M4 and R1 carry
       0.2 mA
     - IVOUT rested at 0.94 V at ss_hot, the mirror left saturation above
       342 fC and the width stopped growing with charge
     - case 3: ``ivout_window`` holds over 20 samples at ss_cold
       (0.12 V), ss_hot (0.16 V) and ff_cold (0.07 V); the range bench
       shows the width rising by 42 ps or more per step from 342 to
       450 fC at the five corners
   * - The hysteresis pair sits on the outputs of stage 3, not stage 2, and
       the clamp diodes are standard-Vt
     - On stage 2 the pair's loop gain sat near 1, and the hysteresis went
       from none at ff_hot to 4 mV at ss_cold; a pair strong enough to
       hold gave 6 to 15 mV there
     - own row ``hysteresis`` (3 to 8 mV on the block bench at every
       corner), 4.0 to 5.5 mV at the five corners and seven crossings;
       own rows ``noisy_quiet`` and ``noisy_fires`` at ff_hot and ss_hot

Review of the first circuit
---------------------------

The first circuit was read as netlists and waveforms and run at corners
that the configuration then left out. Phase margin and input resistance
held at all of them. The findings below are numbered on from the plan's
review. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - The PRE gain follows the sheet resistance of res_high_po against a
       fixed threshold. 30 fC gave 33.6 mV with slow transistors at 1.62 V
       and 85 C with low passives and 35.8 mV at ff_hot, while the
       discriminator trips near 34 mV at three sigma of offset.
     - high
     - Gain centred near 50 mV at tt, inside 40 to 60 mV at every corner
       and crossing. The shaping network was not the cause: the replica
       resistors set IN and MD from the sheet resistance, and at 0.35 V
       M2 and M3 lost gain. They were lengthened (see the changes
       above); C1, C3 and Rs are unchanged.
     - own row ``pre_peak_30fc`` at all five corners; the crossing run
       in ``doc/crossings.rst``
   * - 12
     - The low-Vt PMOS clamp diodes of the discriminator loads conduct at
       rest when fast and hot, shunt the loads and take the hysteresis
       down to 1.06 mV at ff_hot, one sigma of the noise at PRE.
     - high
     - Standard-Vt clamp diodes that stay off at rest at every corner,
       and the hysteresis pair moved to stage 3 (see the changes above),
       for 3 mV or more and under 8 mV at every corner and crossing.
     - own row ``hysteresis`` on the disc_offset bench at every corner;
       bench noisy with seeded noise counts pulses at rest and per 30 fC,
       own rows at ff_hot and ss_hot
   * - 13
     - Above 342 fC the mirror saturated at ss_hot. IVOUT bottomed at
       0.337 V and the widths at 342, 400 and 450 fC were flat, so the
       walk fit's upper range could pass for the wrong reason.
     - medium
     - IB2 raised to 5.6 IB1, so M4 carries 0.2 mA and IVOUT rests near
       1.2 V at ss_hot. M4 still leaves saturation at the 400 and 450 fC
       peaks there, but the clip is clean and the width rises by 40 ps or
       more per step at every corner and crossing.
     - range bench (342, 400, 450 fC) at every corner, own row
       ``width_rising_450fc``
   * - 14
     - The jitter with the first pair's noise divided the pair's output
       noise by a gain that falls above 1 GHz, so it overstated the
       jitter (29.8 ps at ss_hot where the mid-band referral gave
       25.1 ps).
     - medium
     - The pair's jitter is read where it happens, its rms output noise
       over the slope of its differential output at the zero crossing.
       The old figure is gone.
     - jitter bench, printed beside the rows
   * - 15
     - The jitter rows read the slope at the threshold, as the
       specification defines them, but the discriminator trips half the
       hysteresis later, where 30 fC gave 66.7 ps rather than 59.0 ps at
       slow, hot, low passives.
     - medium
     - The rows stay as defined. The bench also prints the figure at the
       trip point, and case 11's gain restores the margin.
     - jitter bench, printed beside the rows
   * - 16
     - Case 6 named ff_cold as the worst corner for the 30 fC amplitude.
     - low
     - Case 6 corrected above.
     - the crossing run

Review of the built specification
---------------------------------

With every row of the specification built, the channel was run from a clean
clone, its netlists were read, and supply, reference, mismatch, bias and
operating-point cases that no bench held were run through a copy of the
channel's configuration. Cases 20 and 22 are on the discriminator side and
wait for the discriminator's repair and layout; they stand in
``signoff/pending`` until then.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - The core's row ``input_resistance_core`` was listed as a tool fault.
       It is not. signoff holds a row to its schematic item while a cell
       of its bench has no layout, and the zin_core bench holds bias and
       disc_stage.
     - medium
     - The pending row now says that it waits for bias and disc_stage to be
       drawn, and that the figure is met on the extracted core.
     - ``signoff run signoff/preamp_core.toml``, which ends SIGNOFF PASS
       once both cells are drawn
   * - 18
     - VDD reached PRE at 0.62 in band (0.65 at 21 MHz at ss_hot), because
       R1 and C2 hang IVOUT from VDD and only PRE went through the coupling
       network. A 51 mV droop fired HIT with no charge at tt.
     - high
     - A replica of R1, C2, C1, R2, Rs and C3 inside the core, at the same
       sizes and with a copy of M4 held off, carries VTHN to the first
       pair as REFERENCE, so both inputs see the same supply path. A 0.4 pF
       MIM from MD to VDD balances the supply current that reaches MD
       directly against the one that comes through IB1 and the mirror.
       The transfer still peaks above 0.1 near 200 MHz at every corner but
       ff_cold (see Design failures, section Supply rejection).
     - supply bench at every corner: own rows ``supply_step_quiet`` and
       ``supply_rejection``; ``make rejection`` draws both transfers
   * - 19
     - Ripple common to VTHP and VTHN reached PRE less VTHN at 0.88 at
       50 MHz, because VTHN went straight to the first pair's gate.
     - high
     - VTHN reaches the pair through the replica, the same network that
       carries VTHP to PRE.
     - supply bench at every corner, own row ``reference_rejection``
   * - 20
     - The untrimmed threshold spread is stated nowhere. Over 20 samples at
       ss_hot the trip point runs from 23.5 to 35.2 mV (sigma 2.76 mV).
     - high
     - The first stage is its own cell, ``disc_input``, with a pair six
       times the old area, sized from an offset budget by source
       (datasheet, section Threshold spread). The trip point's sigma is
       1.01 mV over 100 samples at ss_hot, every cell extracted.
     - disc_offset bench over 20 samples at ss_cold and ss_hot, own row
       ``trip_point_sigma``; ``make offset`` over 100 samples, recorded in
       ``doc/offset.rst``
   * - 21
     - The tolerance of IBIAS is stated nowhere. At ss_hot 16 against
       24 uA moved IVOUT by 0.15 V and compressed the 342 fC PRE peak from
       539 to 423 mV.
     - medium
     - Tolerance and sensitivity are stated in the datasheet. M4 still
       leaves saturation at the 342 fC peak at ss_hot, at 20 uA as at
       24 uA, because more headroom at ss_hot breaks IVOUT's ceiling at
       ff_cold (see Design failures, section Bias current tolerance).
     - ``make bias-tolerance``: IBIAS at 16, 20 and 24 uA at ss_hot and
       ff_cold, recorded in the datasheet; pending as
       ``bias_tolerance_headroom``
   * - 22
     - The converter is biased in triode with L = 0.15 um mirrors, so the
       release lags the fire by 268 ps at 45 mV and 497 ps at 600 mV of
       overdrive at tt.
     - medium
     - The converter is rebuilt as low-Vt followers into a PMOS pair with
       mirrors of L 0.35 um, saturated at every corner (case 26). The
       change of release less fire turned out to be the discriminator's
       own, not the converter's (Design failures, section Converter).
     - disc_block at every corner: own rows ``converter_headroom``,
       ``converter_own_release_change`` and ``converter_release_change``
       (pending)
   * - 23
     - The stretch jitter was judged out of reach on attempts that never
       touched the parallel noise, half of the noise power at PRE.
     - high
     - A noise budget split into series and parallel noise (datasheet,
       section Noise budget). IB1 and IB2 degenerated finger by finger,
       the bias PMOS degenerated alike, M1's gate filtered behind
       100 kohm, C3 enlarged for a slower second pole. The stretch row
       is still missed and stays pending with three recorded attempts.
     - ``make noise-budget``; jitter bench at every corner and both
       edges on the extracted core; the stretch row

Review of noise and rejection
-----------------------------

The front end rebuilt for noise and rejection was run from a clean clone,
its netlists were read, and double-pulse, supply and operating-point cases
that no bench held were run through a copy of the channel's configuration
with the extracted core. The discriminator's repair and layout were read
against the design for faults between the parts. Case 29 (recovery after
a large charge) belongs to the preamp's next change and is not covered
here.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 24
     - One cell made all four discriminator stages, so a first pair sized
       for offset resized all four, and its larger gates would load PRE
       and REFERENCE beyond what C3 could give up. The channel had no route
       estimate on PRE or REFERENCE.
     - high
     - The first stage is its own cell, ``disc_input``. Its gates add
       about 150 fF at rest, three times the review's hand figure, so C3
       and its copy fell to the kit's smallest MIM and Rs and its copy to
       4.0 kohm (Design failures, section Input capacitance of the large
       pair). ``spice/channel.spice`` carries 10 fF on PRE and on
       REFERENCE until the channel is drawn as one block.
     - ``pre_peak_30fc`` at every corner; disc_block's delays
   * - 25
     - The first pair alone could not reach a 1.5 mV trip-point sigma;
       stage 2, the hysteresis pair, the loads and the hysteresis spread
       stand behind it, and 20 samples scatter by about 16%.
     - high
     - A written budget by source (datasheet, section Threshold spread),
       checked source by source on the mismatch run. Stage 2 grew 1.5
       times at the same W/L; the hysteresis pair gives 0.08 mV and stays.
       The sigma is 1.01 mV at ss_hot and 0.97 mV at ss_cold over 100
       samples with every cell extracted (0.98 and 0.94 mV on the
       schematics), under the 1.1 mV aim.
     - disc_offset bench, own row ``trip_point_sigma`` at ss_cold and
       ss_hot over 20 samples; ``make offset`` over 100, recorded
   * - 26
     - The converter repairs named before could not work from inputs that
       rest at VDD and about VDD - 0.4 V.
     - high
     - Low-Vt NMOS followers shift 0.6 to 0.8 V into a low-Vt PMOS pair
       with NMOS diode loads, all mirrors at L 0.35 um. Every analog device
       of the converter is saturated at rest and while firing at every
       corner, read on probe copies of each device that work on the
       extracted cell too.
     - disc_block at every corner, own row ``converter_headroom``
   * - 27
     - A planted fault that edits only a drawn cell's schematic goes
       unseen once its layout is simulated, and a second layout rule
       that empties build/layout deletes the first cell's GDS.
     - medium
     - The hysteresis fault patches ``xschem/disc_hyst.sch`` and
       ``layout/disc_hyst.tcl`` alike and builds with ``make cells
       layout``. Each cell is drawn in its own folder under build/layout.
       A new layout fault puts the input pair's OUTP strap on the wrong
       drains.
     - signoff's faults check in the channel's, the core's and the
       discriminator's configurations
   * - 28
     - The discriminator's work could not end with the channel at SIGNOFF
       PASS while the supply rejection row, which it does not touch, stays
       pending.
     - medium
     - The channel ends SIGNOFF OPEN on its pending rows. We found the
       path by rippling one group of VDD terminals at a time on a split
       copy of the channel (Design failures, section Supply rejection).
       IB1 and IB2 give about 9 each and cancel to 0.6 at 50 MHz and 0.9
       at 200 MHz at ss_hot; VBP's and VBPC's gate paths take that to
       0.334, and R1 with C2 and their replica give 0.033. VBP and VBPC
       held to VDD ideally still leave 0.327, so the rest is the cascodes'
       drain junctions and Cmd, which reach MD directly and YD through
       the loop. No repair met the row; it stays in ``signoff/pending``
       with the path figures.
     - ``make supply-paths`` at ss_hot and tt (schematic), which fails
       unless the split channel gives the built channel's transfer;
       supply bench at every corner
   * - 29
     - After 342 fC PRE less REFERENCE rises about 70 mV above rest 15 ns
       later and decays slowly, so a 30 fC pulse up to 50 ns after it is
       lost (40 ns at ff_cold). In time-resolved synchrotron work a large prompt pulse is
       followed by small delayed photons, and only the specification's
       100 ns case fired.
     - high
     - We tried an IVOUT clamp, a shorter coupling with and without the
       gain restored, and a baseline switch after HIT (Design failures,
       section Recovery after a large charge). None makes 30 fC fire
       20 ns after 342 fC at ss_hot, the shorter couplings take the 30 fC
       swing below what the 40 mV floor of the PRE peak allows, and the
       clamp makes the width fall above 342 fC. The slow
       tail of IVOUT that feeds the lobe is recorded there, and the four
       recovery rows stay in ``signoff/pending`` with their figures.
     - recovery bench at every corner, own rows ``recovery_fires_342fc``,
       ``recovery_shift_342fc``, ``recovery_fires_450fc`` and
       ``recovery_shift_450fc``, with the shortest gap that fires printed;
       ``make recovery`` draws the curve at tt and ss_hot
   * - 30
     - ``.ci/run`` failed on a machine whose python3 is the system's own,
       which refuses pip installs.
     - medium
     - ``make venv`` makes a virtual environment under build/ and installs
       the packages into it; ``.ci/run`` installs python3-venv where the
       module is missing and puts the environment's bin folder first on
       PATH.
     - ``.ci/run`` with only the system's paths and an empty HOME

Review of the drawn channel and of the plan beyond the specification
--------------------------------------------------------------------

With every cell drawn, the channel was run at rates and after large
charges that no bench held, and the plan for the baseline restorer, the
test channel and four-channel summing was read against the built
channel's netlists and its fitted model. Findings 31 to 37 and 41 changed
the channel; 38 to 40 belong to the test channel and the summing, which are
not built yet and stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 31
     - 30 fC every 8.33 ns (1.2e8/s) at tt: only the first 3 pulses fire.
       A linear coupling passes no DC, so the mean baseline moves by the
       rate times the pulse's area, about 30 mV.
     - high
     - The restorer cell: R2 of 2 Mohm, and on each copy a sink at AC that
       a lobe turns on, with a standing source that keeps it just on, both
       steered off by the pulse so that C1 holds the pulse's charge.
       Every pulse of the train fires at every corner, within 141 ps of a
       lone pulse at tt and 232 ps at ss_hot on the schematics (Design
       failures, section Baseline restorer).
     - count_rate bench at every corner, own rows ``count_rate_fires`` and
       ``count_rate_shift``; ``make count-rate`` from 1e7 to 2e8 per
       second at tt and ss_hot
   * - 32
     - The lobe 20 ns after 342 fC is the coupling's own return, with
       smaller tails from Cc and from VCAS in the signal's direction.
     - high
     - The restorer removes the lobe; VCAS has 0.8 pF at M4; the IVOUT
       clamp shortens the main lobe. 30 fC fires 20 ns after 342 and
       450 fC within about 100 ps of a lone pulse on the schematics.
     - recovery bench at every corner, own rows ``recovery_fires_342fc``,
       ``recovery_shift_342fc``, ``recovery_fires_450fc``,
       ``recovery_shift_450fc``; the specification's pileup rows
   * - 33
     - The width stopped rising above 342 fC: the bipolar shaping fixed
       the release, and the first pair pulled REFERENCE.
     - high
     - With R2 long the release follows the charge again, and the clamp
       keeps M4 saturated. The clamp's width was chosen on the range bench
       (Design failures, section Baseline restorer).
     - range bench, own rows ``width_rising_450fc`` and
       ``headroom_450fc``; ``make bias-tolerance``
   * - 34
     - ``converter_release_change`` measured the discriminator's overdrive
       dispersion, which a walk correction absorbs.
     - medium
     - The row is replaced by the walk residual of the extracted channel
       with a correction fitted on its own sweep; the converter's own row
       stays.
     - walk_sweep bench at every corner, own row
       ``walk_residual_transistors``
   * - 35
     - ``signoff/pending`` left out the two parts that the specification
       names as later work.
     - medium
     - Both are listed under keys with no colon until they are built.
     - ``signoff/pending``, printed by CI
   * - 36
     - A restorer holds the level just before each pulse of a train at
       rest, so what is left of the previous pulse, and the restorer's own
       knee, become a shift against the next one.
     - high
     - The shaping was shortened (C2 at 50 fF, Rs at 1.2 kohm), and the
       standing source is steered off by the pulse with the sink, so the
       restorer no longer holds the level before each pulse at rest: the
       train sits below rest as a DC-coupled channel's would. What is left
       of a 30 fC pulse 8.33 ns after its charge is still 7.8 mV at tt and
       12 mV at ss_hot, above the 5 mV aimed at, because the 40 mV floor of
       the PRE peak at ff_hot leaves no room for shorter poles; it moves
       the first pulses of a train, which fire within 232 ps of a lone
       pulse (count_rate bench, schematic).
     - count_rate bench, ``level_before_settled_mv`` printed at every
       corner
   * - 37
     - A limiter on PRE after C1 would draw charge that returns through C1
       as a new lobe once R2 is long.
     - high
     - No limiter after C1. The only clamp is on IVOUT, ahead of C1, and
       REFERENCE carries no capacitor of its own.
     - recovery bench; range bench
   * - 41
     - At 0.8 ns and tt the width fell from 150 to 342 fC; the clamp from
       VDD flattened IVOUT.
     - high
     - The clamp follows VCL, 0.2 V above VCAS (clamp_bias).
     - sweep bench at 0.8 ns, rows ``width_rising_fast_edge`` and
       ``function_corners_fast_edge``
