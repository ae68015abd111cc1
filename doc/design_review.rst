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
       on the extracted core once it is drawn (pending)
   * - 6
     - Worst corners named wrongly. Phase margin is worst at ss_cold and
       ss_hot, the 30 fC amplitude at ff_cold, the 100 fC jitter at
       ss_hot.
     - medium
     - Targets are set at the worst corner of each figure.
     - every row runs at every corner it names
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
   * - The hysteresis pair sits on the outputs of stage 3, not stage 2, and
       the clamp diodes are standard-Vt
     - On stage 2 the pair's loop gain sat near 1, and the hysteresis went
       from none at ff_hot to 4 mV at ss_cold; a pair strong enough to
       hold gave 6 to 15 mV there
     - own row ``hysteresis`` (3 to 8 mV on the block bench at every
       corner), 4.0 to 5.5 mV at the five corners and seven crossings;
       own rows ``noisy_quiet`` and ``noisy_fires`` at ff_hot and ss_hot
