Design failures
===============

Each failure met while designing, with its cause and the fix. Figures come
from ``signoff sim`` runs of the schematics unless a note says otherwise.

Preamp core
-----------

Low loop gain with a short M1
   With M1 at L = 0.15 um its output resistance was 1.2 kohm, and the loop
   gain at 100 MHz was only 1.7. We lengthened M1 to L = 0.25 um
   (W = 400 um) and raised Rc, which brought the loop gain at 100 MHz to
   2.3 at ss_hot.

Reference mirror error in the bias block
   The sink of the reference mirror had its drain at VBPC (0.37 to 0.92 V
   over the corners) while its diode sat at 0.79 V, so the VBN and VBH units
   and IB1 varied by about 5% (9.4 to 10.35 uA per unit). We lengthened the
   mirror to L = 2 um and added low-voltage cascodes on both halves.

Negative input resistance
   VCAS was first taken from VB1 through a res_high_po. M4's gate-drain
   capacitance then fed IVOUT back onto M1's gate, and the input resistance
   at 10 MHz came out between -37 and -77 ohm. VCAS now has its own replica,
   and M4 is sized as M1.

PRE peak short of the window
   The first sizing gave 25 to 29 mV at PRE for 30 fC, lost to R2 loading
   IVOUT, the division between C1 and C3, and R1 held down by IVOUT's
   headroom. Resizing C1, R2, Rs, C3 and C2 and raising R1 to 1.85 kohm
   brought it to 36 to 40 mV, still short of the 40 to 60 mV window. The
   cause of what remained was M4's current of 0.5 mA, whose drop across R1
   left no headroom for a larger R1. IB2 is now 5.4 IB1, M4 carries 0.3 mA
   and R1 is 2.2 kohm, which gives 43 to 48 mV over the corners.

M4 in triode at ss_hot
   R1 of 1.93 kohm left IVOUT at 0.55 V at ss_hot, and the peak fell there.
   We set R1 to 1.85 kohm and grew the mirror units from 20/0.3 to 28/0.42,
   which cut the sigma of M4's current from 34 to about 26 uA.

IVOUT floor under mismatch
   In 20 samples at ss_hot the lowest IVOUT was 0.46 V, where M4 leaves
   saturation, and two of those samples gave no pulse on 30 fC. The spread
   came from M2's mismatch copied six times into M4's current across a
   large DC drop on R1. A source resistor of about 200 ohm on M2 and on each
   M3 unit, with the lower current in R1, brought the worst sample to
   0.84 V.

Loop gain lost to the source resistors
   The first try with 300 ohm source resistors raised Y to 0.98 V and pushed
   IB1's cascode into triode at ss_hot. The loop gain collapsed, the input
   resistance rose to 44 ohm, the peak fell to 26 mV and 30 fC jitter
   reached 135 ps. We took 200 ohm, raised VBPC through RB and widened the
   cascode fingers to 8 um.

Reference cascode out of step
   Widening IB1's cascode left the reference cascode MCR at its old width,
   so the reference and IB1 saw different drain voltages and IB1 rose by
   about 1%. MCR and the VBN and VBH cascodes now use the same 8 um finger.

Longer M1
   M1 at L = 0.5 um to raise the loop gain raised the input current noise at
   100 MHz from 14.3 to 16 pA/rtHz and the 100 fC jitter at ss_hot by about
   3 ps. We kept L = 0.25 um.

PRE gain following the passives
   The PRE peak at 30 fC fell from 45.3 mV at ss_hot to 33.6 mV at the same
   corner with low passives, and to 35.8 mV at ff_hot. The shaping resistors
   were not the main cause. Scaling R1, R2 and Rs alone by the low-passive
   factor at ss_hot gave 40.6 mV, while scaling only the replica resistors
   RR1 and RR4 gave 30.1 mV. Those resistors set IN and MD, so both followed
   the sheet resistance down to 0.35 V, where M2 and M3 lose their output
   resistance and the FVF passes less of the fast charge to the mirror. We
   lengthened RR1 and RR4 from 39 to 55 um (26.6 kohm), which puts IN at
   0.47 to 0.62 V over the corners, and the peak now lies between 43.0 and
   51.7 mV at all twelve corners (49.6 mV at tt).

Gain through the shaping network alone
   Before the replica was found, we tried to raise the gain and flatten it
   through the shaping network. R1 at 1.5 kohm with C2 at 0.9 pF and Rs at
   3 kohm gave 37.5 mV at tt and 27.3 mV at ss_hot with low passives. C2 at
   1.5 pF with Rs at 2 kohm gave 37.1 and 27.9 mV. The ratio between the two
   corners stayed near 0.75 to 0.79 in both, so both were dropped.

Mirror out of saturation above 342 fC
   With M4 at 0.3 mA, R1 left IVOUT at 0.94 V at ss_hot, and 342 to 450 fC
   took it to 0.34 V and MD to 0.30 V. The width stopped growing (7.410,
   7.401 and 7.415 ns). Raising MD with the replica made it worse, with a
   step of only 0.25 ps. IB2 is now five units of 28 fingers (5.6 IB1), so
   M4 and R1 carry 0.2 mA and IVOUT rests at 1.17 V at ss_hot. M4 still
   leaves saturation at the peak of 400 and 450 fC at ss_hot (IVOUT 0.38 V,
   MD 0.35 V), but M3 keeps its current for longer and the width rises by
   42 ps or more from one charge to the next at the five corners. MR4 was
   widened to M4's new current density so that MD stays at the level of IN.

Two additions placed on one spot of the schematic
   The VB1 filter resistor RFB1 and the supply-balancing capacitor Cmd were
   added to the core's schematic in two separate edits, both at the same
   coordinates. Merged, xschem joined their pins, and the netlist showed Cmd
   from VB1 to VB1F. The netlist was checked device by device against those
   of the two edits, which caught it; RFB1 now sits in the decoupling row
   and every device of both edits netlists as drawn in its own.

Layout that held only at the drawn R1
   The r1_length fault copy, R1 at 8 um, could not be extracted once the
   clamp's gate moved to VCL: Magic reported VCL shorted to VDD, and the
   channel's faults check failed in CI on fdb7051. R1's head then sat
   beside the clamp, where its metal1 tap to the clamp's drain crossed the
   gate's link, and C2, placed on R1's top, put its VDD plate on the VCL
   line. The drains now reach R1's head on metal2 over the resistor's right
   edge, and C2 clears the VCL line as well as R1. The drawn core is
   unchanged apart from that drain route; DRC, LVS and extraction pass at
   R1 19.8 and 8 um.

Discriminator
-------------

First pair in strong inversion
   A first pair of 8/0.5 um ran at gm/I of 8.4 with a gain of 1.7, and its
   tail sat at 0.23 V. A wide, short pair near weak inversion fixed both.

Offset of a short pair
   A pair of 24/0.2 um gave 3.1 mV of offset sigma against the 3 mV target,
   because the kit's mismatch model grows the threshold spread as the
   length falls (by 1.31 at L = 0.2 um). At 28/0.25 um it is 2.2 mV over
   100 samples.

One size for every stage
   The plan gives stage 1 twice the current of stages 2 to 4, but one
   disc_stage cell has one size. All four stages run at 0.20 mA, so stages
   2 to 4 carry stage 1's large pair and each stage output is about 65 fF
   on 2 kohm. The chain is slower than it needs to be (0.8 to 2.2 ns from
   PRE crossing VTHN to the buffer output). Open; a separate first-stage
   cell would fix it.

Clamp diodes that barely conduct
   A pfet_01v8_lvt diode of 4/0.35 um passes only 4 uA at a drop of 0.4 V at
   tt, and 0.4 uA at ss_cold; NMOS diodes are worse through body effect.
   The tail current already limits the swing to about 0.4 V (0.6 V on
   stage 2), and the release after a 600 mV pulse is no slower than after
   a 45 mV one, so the clamps are kept small and the swing is left to the
   tail. Open.

Weak hysteresis
   A cross-coupled pair of 4/0.5 um had a loop gain of about 1.15 and gave
   0.68 mV of hysteresis. At L = 0.15 um it gives 2.7 to 5.2 mV over the
   corners.

Hysteresis lost at fast and hot
   With the cross pair on stage 2 the hysteresis read 1.06 mV at ff_hot on
   the 0.2 mV/ns sweep and 4.2 mV at ss_cold on a static sweep, and a
   static sweep at ff_hot showed almost none. The low-Vt clamp diodes
   conducted at rest there, but standard-Vt clamps alone still left
   0.05 mV. The main cause was the pair's loop gain (its gm times the
   load) sitting near 1, where the hysteresis grows steeply, while gm and
   res_high_po both fall at fast, hot and low passives. A pair strong
   enough to hold there gave 6 to 15 mV on stage 2, where only stage 1's
   gain divides it. The pair now sits on stage 3 (12/0.15 um, 14 bias
   units, 0.14 mA) with standard-Vt clamps, so a loop gain near 3 holds
   at every corner and two stage gains divide it. It gives 4.0 to 5.5 mV
   over the five corners and the seven crossings.

Starved d2c pair
   With 2 um PMOS loads the conducting device of the d2c pair sat in triode
   and the rest current was 168 uA. Wider loads slowed it, so the loads are
   4 um, with 127 to 163 uA at rest.

Hysteresis read on a fast sweep
   Near a trip point the latch flips slowly, so the 0.2 mV/ns sweep read
   both trip points late and the hysteresis high, by 0.8 to 1.3 mV against
   a sweep four times slower (8.5 against 7.6 mV at ss_hot_low with the
   stage 3 pair at 0.15 mA). The block bench now sweeps at 0.05 mV/ns,
   which still reads about 0.5 mV above a static sweep.

Static sweep without its branch
   A DC sweep of PRE down and then up, each point starting from the last,
   gave the static hysteresis in a plain ngspice run. Under the kit's
   HSPICE compatibility mode, which the sign-off sets, every point of the
   sweep restarted with gmin stepping and the sweep showed no hysteresis
   at all. The bench reads the hysteresis from the slow transient sweep
   instead.

Stage 2 and the hysteresis pair grown first
   Sizing for the threshold spread, we first grew stage 2 to 42/0.375 um
   and the hysteresis pair to 16.8/0.21 um. The delay at 45 mV rose by
   360 ps at tt and the hysteresis reached 6.85 mV at ff_hot, while the
   hysteresis pair turned out to give only 0.05 to 0.08 mV of the spread.
   The hysteresis pair stays at 12/0.15 um and stage 2 is 34/0.3 um, 1.5
   times the old area at the same W/L (disc_offset and disc_block,
   schematic).

First stage gain against the hysteresis floor
   Loads of 1.4 kohm on the first stage (gain 4.3 at tt) took the
   hysteresis at ss_cold to 3.20 mV, too near its 3 mV floor. The loads are
   1.18 kohm, with a gain of 3.9 at ss_hot.

Input capacitance of the large pair
   The review expected the first pair at six times its old area to add 50
   to 60 fF on PRE and on REFERENCE. It adds about 150 fF at rest and up to
   190 fF at the threshold (disc_block, tt), because Cgs dominates and the
   tail follows PRE by only 0.41 at 100 MHz. A longer pair of the same area
   (42/1.0 um) cut it only to 174 fF and took the gain from 3.6 to 2.3. C3
   and its copy therefore fell to the kit's smallest MIM, and with every
   cell extracted the 30 fC peak at ff_hot still read 40.3 mV, so Rs and
   its copy went from 5.2 to 4.0 kohm (42.2 mV, sweep at ff_hot, extracted
   cells). REFERENCE now follows PRE through the pair's gates by about a
   quarter, which the model bench's preamp fit had to learn (section Model).

Width above 342 fC
   With the large first pair and every cell extracted, the width from 342
   to 400 to 450 fC stopped rising: -1.9 ps at tt and -14.4 ps at ss_hot
   (range bench), against 36 ps or more before. M4 clips above 342 fC, so
   PRE's time below the threshold grows by only 30 to 40 ps a step, and
   the pair's gates pull REFERENCE by up to 64 mV, which takes most of
   that away. Rs at 5.2, 4.5 and 4.0 kohm gave -28, -21 and -14 ps at
   ss_hot, and the old converter gave 0.6 ps at tt, so neither Rs nor the
   converter is the cause. On the schematics the step is 10.6 ps at tt.
   The row stays in ``signoff/pending``; the repair is M4 kept saturated
   to 450 fC.

Converter
---------

The converter was first two NMOS pairs with L = 0.15 um PMOS diode
mirrors, whose idle side ran in triode at every corner (Design review,
case 22). These are the steps to the follower and PMOS pair it is now.

Resistor shift into the NMOS pair
   A resistor carrying a mirrored current shifted the inputs down about
   0.3 V into an NMOS pair with PMOS diode loads of L 0.35 um. The diodes
   needed 1.26 V of VSG at 88 uA, so the pair still sat in triode and the
   converter took 680 ps. The pair became PMOS, with NMOS diode loads.

Regular-Vt PMOS pair
   With a threshold near 0.9 V the PMOS pair left 0.05 V across its tail at
   tt. The pair, its tail and the bias PMOS are low-Vt.

Regular-Vt followers
   NMOS followers of regular Vt shifted about 0.8 V at ss_cold and put the
   pair 0.01 V from triode. Low-Vt followers shift 0.6 to 0.8 V and leave
   the pair and tail saturated, 0.043 V at the least (ss_hot, schematic).

Three fingers at L 0.5 um
   nfet_01v8 with nf 3 at L 0.5 um fails the model's parameter check (a
   negative Pclm). The sinks are W 6 with two fingers.

Faster release
   A push-pull pull-up through a PMOS mirror from the idle side, a
   cross-coupled pull-up and a cascode on the pull-down each made the
   release slower or no better, because one edge then waits on a decaying
   diode or a weak PMOS. The release stays on a constant pull-up of about
   33 uA, about 1.0 ns on the schematic and 1.4 ns extracted at tt, against
   a fire delay of 0.42 and 0.55 ns.

Release against fire over amplitude
   The row on the change of release less fire from 45 to 600 mV was meant
   for the converter's triode. Timed from where HITP crosses HITN, the new
   converter's own change is 1 to 12 ps at every corner (disc_block), and
   the old converter gave 229 ps for the whole chain against 234 ps for the
   new one on the same discriminator. The rest is the discriminator's own
   dispersion, its fire delay falling by about 275 ps from 45 to 600 mV of
   overdrive while its release holds. The row stays in ``signoff/pending``
   with its figure; the converter's own change has a row of its own.

Baseline restorer
-----------------

The restorer was designed on a scratch deck that runs the channel's
schematics with a lone 30 fC pulse, 30 fC 20 ns after 342 and after
450 fC, and 60 pulses of 30 fC 8.33 ns apart. Figures below come from
that deck unless a bench is named.

Sense pair slowing PRE
   The first restorer sensed PRE with an 18/5 um pair (90 um2) and left Rs
   at 3.5 kohm. The pair's gates doubled PRE's capacitance, PRE's pole went
   from about 1 ns to 2.5 ns, and a 30 fC pulse stood 13 mV below rest
   8.33 ns after its charge. Rs is now 1.2 kohm, so the pole is back near
   0.7 ns with both pairs' gates on PRE, and C2 is 5 x 5 um.

Narrow sink setting the rest point
   A sink of W 0.5 um against a partner of W 10 um, meant to take a
   twentieth of the tail, needed 129 mV more gate drive than its width
   ratio gave, because of the narrow device's threshold. The first stage
   sat unbalanced, PRE rested 23 mV below VTHP, and the gain was low. The
   ratio is now set by equal-length devices and the pull-up mirror has the
   same ratio, so the stage is balanced at rest at every corner.

Slow mirrors making the restorer linear
   The sink was first fed through a PMOS and an NMOS mirror at 0.2 uA of
   rest current. Their poles of 5 to 8 ns made the restorer average the
   train, so it moved the mean as a linear coupling does, and the train
   ended 19 mV above rest, with 10 of 60 pulses firing. The sink is now
   stage 2's own device, its drain at AC, with no mirror in the loop.

One gain stage
   With one resistively loaded stage (gain near 8) the knee of the sink
   was about 6 mV. The sink must remove between pulses the charge that the
   standing source lays on C1 during them, which needs the top of the
   train several knees above rest: the level before each pulse settled
   7.8 mV high and the shift was 571 ps at tt. A second stage (gain near 10)
   sharpens the knee to below 1 mV.

Second stage too slow
   With 59 to 88 kohm loads into 16-unit gates the second stage's pole was
   7 ns, and the train still settled 7 mV high. Smaller gates on M2A and
   M2B, and the first stage at 30 uA, brought the shift at tt to 251 ps
   and at ss_hot to 374 ps.

Pull-up diode at high density
   MPA at 16 units of 0.5/2 um held PA at 0.74 V while stage 2's tail node
   sat at 0.73 V, so M2A ran in triode and the first stages were pushed
   50 to 190 mV off balance. MPA is now 16 units of 2/1 um, with PA 0.14 to
   0.28 V above the tail node at every corner.

Offset of the fast restorer
   The fastest restorer (sense pair 80/1.1 um, second pair 4/0.5 um, sink
   W 0.5 L 0.15) spread the rest level between PRE and REFERENCE by
   1.30 mV over 20 samples at ss_hot (disc_offset bench, schematic), and
   the trip point by 1.74 mV against 1.5 mV. The sink at 0.075 um2 and the
   second pair at 2 um2 were most of it. The sink and its partner are now
   1 um2 each, the second pair 8 um2 and the sense pair 132 um2, which gives
   0.78 mV and a trip point of 1.30 mV at ss_hot and 1.22 mV at ss_cold.
   The larger gates slow the restorer; the cost is in the next note.

Count rate against the restorer's speed
   Our rows ask that 121 pulses of 30 fC 8.33 ns apart all fire, each
   within 500 ps of a lone pulse. A standing source that stays on through
   every pulse lays charge on C1 that the sink must take back between
   pulses, so the train settles several knees above rest, and the slower
   the restorer the higher. On the count_rate bench (schematic):

   - one gain stage: 571 ps at tt, 7.8 mV before each pulse;
   - two fast stages (above): 322 ps at tt and 493 ps at ss_hot, but a
     trip point of 1.74 mV, which would lose a row that is met;
   - the slower, matched stages with the same source: 736 ps at tt and
     1174 ps at ss_hot, 7.7 and 9.1 mV before each pulse;
   - the source steered by its own pair on the second stage's outputs, so
     the pulse turns it off with the sink, and R2 at 500 kohm: 624 ps at
     tt, and at ff_hot only 91 of 121 pulses fired. R2 now laid charge on
     C1 through every pulse, and the train climbed with R2 C1 (750 ns);
     with R2 at 1 Mohm 630 ps at ff_hot.

   With the steered source and R2 at 2 Mohm (twenty bars) the train sits
   below rest, as a DC-coupled channel would, and every pulse fires within
   141 ps at tt and 232 ps at ss_hot (largest of the five corners). The
   first pulses of the train, which ride on the tail of the one before,
   are the latest.

Level before each pulse at 1.2e8/s
   The level of PRE less REFERENCE just before each train pulse, against
   its rest, should stay within about 5 mV so that what is left of one
   30 fC pulse does not move the next. The count-rate bench at 8.33 ns
   gives -11.8 mV settled at tt and -19.4 mV at ss_hot (count_rate bench,
   every cell extracted). The train sits below rest as a DC-coupled
   channel would, since the steered source is off through every pulse and
   the sink holds the lobe. Most of it is the lone pulse's own tail: in the
   same run a lone 30 fC pulse stands -12.6 mV from rest 8.33 ns after its
   charge at tt and -18.6 mV at ss_hot, so the I-V stage's pole sets it.
   We shortened that pole with R1 and its copy, on the schematics (count
   rate bench at tt, sweep bench at ff_hot, scratch clones of commit
   eec8f15):

   - R1 at 20.4 um, as built: -8.3 mV at tt, 30 fC peak 50.6 mV at ff_hot;
   - R1 at 14.3 um: -3.4 mV, peak 40.6 mV;
   - R1 at 10.2 um: -0.9 mV, peak 32.6 mV.

   The extracted cells give the 30 fC peak at ff_hot 7.5 mV below the
   schematics (43.1 mV in CI), so R1 at 14.3 um would leave about 33 mV,
   under the 40 mV floor of our row pre_peak_30fc, which keeps the 30 fC
   jitter. The level stays above 5 mV, and the shift rows measure its
   effect: 333 ps at tt, and 553 ps at ss_hot, pending.

IVOUT clamp against the width above 342 fC
   The clamp keeps M4 saturated at 450 fC but flattens IVOUT, and the width
   then rides on how IVOUT leaves the clamp. After a large charge IVOUT
   comes back to within 20 mV of rest by 8 ns and creeps the rest of the
   way over about 10 ns, the recovery of Cc that the review found (finding
   32), so PRE sits on a shoulder about 13 mV below rest where the
   discriminator releases, and small changes decide the width. On the range
   bench (schematic):

   - with the earlier shaping (R1 15.5 um) and the first restorer the width
     from 342 to 450 fC fell by 541 ps at ss_hot with a clamp of 20 um, by
     168 ps with 12 um and by 44 ps with 8 um, and by 65 to 69 ps at ff_hot
     with each; without the clamp it rose, but M4 left saturation;
   - with the final restorer and the 12 um clamp it rises at four corners
     (42 ps at ss_hot, 72 ps at tt) and falls by 40 ps at ff_hot with R1 at
     14.5 um and by 63 ps with 16.2 um;
   - M4 at 320 um instead of 240 um left it falling by 52 ps at ff_hot.

   The row stayed in ``signoff/pending`` for ff_hot, until the clamp was
   taken off VDD (next section).

Mirror headroom at 450 fC at ff_hot
   Our row headroom_450fc asks Vds above Vdsat for M4 and a mirror unit
   while 450 fC passes. M4 keeps 0.06 to 0.6 V, but at ff_hot the mirror
   drain falls to 0.363 V, 11 mV short for a mirror unit, because M4's
   gate-source voltage at the peak current takes MD down from VCAS. The
   clamp at 8, 12 and 20 um left MD at 0.360 to 0.365 V, R1 at 14.5, 15.7
   and 16.2 um changed nothing there, and M4 at 320 um gave 5 mV short.
   Raising VCAS took the margin from M4 at ss_hot, which had 0.06 V, while
   the clamp hung from VDD. With the clamp on VCL (next section) it follows
   VCAS, and VCAS is now 19 mV higher.

PRE peak out of its window
   With R1 at 15.5 um the faster shaping lifted the 30 fC peak to 62 mV at
   ss_cold. At 14.5 um, once the sense pair grew to 132 um2, ff_hot gave
   40.9 mV on the schematic (sweep bench), too close to the 40 mV floor for
   the extracted cells. R1 and its copy are now 16.2 um long, which gives
   44.0 mV at ff_hot and 56.9 mV at ss_cold on the schematic.

IVOUT clamp at the 0.8 ns edge
------------------------------

The specification's monotonic width holds for a sensor edge of 0.8 ns too.
With the clamp a diode-connected nfet_01v8 from VDD, the width at tt fell
from 150 to 342 fC at that edge (8.77 and 8.51 ns) while it rose at 2.1 ns.

Figures below come from scratch decks that run the extracted cells of this
change with the board of ``benches/board.spice``, edited for each attempt
and not committed, at tt and the 0.8 ns edge unless a corner is named. The
headroom is Vds less Vdsat on the range bench's probe copies at 450 fC and
the 2.1 ns edge.

Cause
   The clamp conducts from VDD less a threshold, near 1.0 V at tt, so at the
   0.8 ns edge it flattens IVOUT from about 100 fC up. The mirror current
   has a lobe below rest after its peak, about 8% of the peak at this edge
   (M2 and M4 read on the schematic), which comes from the FVF loop and
   grows with the charge. The clamp flattens the main lobe only, so the
   larger the charge, the sooner PRE returns to where the discriminator
   releases: 8.77, 8.87, 8.52 and 6.55 ns at 150, 250, 342 and 450 fC. With
   no clamp the width rises, but M4 leaves saturation from 250 fC.

Attempts
   - Rc at 40 um instead of 63 um damps the lobe and gives 9.05 ns at
     150 fC and 9.57 ns at 342 fC, but takes 7% off the 30 fC peak, which
     our 40 mV floor at ff_hot cannot spare.
   - The clamp's gate on VCAS, standard or low Vt: the clamp starts too
     late, and M4 is 0.10 V out of saturation at 450 fC.
   - A native nfet_03v3_nvt on VCAS conducts at rest and cuts the 30 fC
     width from 4.70 to 4.12 ns.
   - The gate on a PMOS follower from VCAS, fed from VDD through 100 kohm:
     9.49 and 9.74 ns, but at ss the follower runs into VDD and at ff_hot
     the clamp holds IVOUT so low that a mirror unit is 12 mV short.
   - The gate on VCAS plus an ideal step: with 24 um of low Vt a step of
     0.2 to 0.3 V keeps the width rising to 342 fC (434 ps at 0.25 V) and
     M4 saturated at ss_hot with 24 uA (0.038 V at 0.25 V).

Fix
   A leaf cell of its own, ``clamp_bias``, holds VCL at a copy of VCAS plus
   20 uA through 9.7 kohm. Its PMOS source must stay saturated within
   0.2 V of VDD at ss_cold, which the VBP mirrors cannot, so it has a wide
   mirror of its own fed from two VBN units. The bias cell had 138 um2 left
   under its area goal, too little for it. The clamp and its copy are low
   Vt, 24 um, with their gates on VCL, so the clamp holds IVOUT a fixed
   step above M4's edge of saturation at every corner.

   The step alone left three of our pending figures worse. With IVOUT lower
   at the peak, M4's drain-induced barrier lowering took MD down 6 mV more
   at ff_hot, the clamp's gate and junctions lengthened the 30 fC tail, and
   the supply transfer moved with MD. Three trims brought each back below
   its earlier figure, at ss_hot unless named:

   .. list-table::
      :header-rows: 1

      * - Design
        - mirror at ff_hot
        - width step
        - 30 fC tail at 8.33 ns
        - supply transfer
      * - clamp from VDD, as before
        - -5 mV
        - -17 ps
        - -18.60 mV
        - 0.405
      * - step of 0.2 V alone
        - -12 mV
        - -1 ps
        - -18.77 mV
        - 0.403
      * - and VCAS 29 mV higher (RR4 58 um)
        - +6 mV
        - -28 ps
        - -18.90 mV
        - 0.409
      * - and VCAS 19 mV higher, Cmd 15.5 um
        - 0 mV
        - -16 ps
        - -19.14 mV
        - 0.392
      * - and Cmd 14.8 um, R1 19.8 um (built)
        - 0 mV
        - -10 ps
        - -18.38 mV
        - 0.396

   - RR4 raises VCAS, MD and, since VCL follows VCAS, the clamp's level
     alike, so M4 keeps its margin. Each micrometre of RR4 gave 6 mV at
     ff_hot, 12 ps less width step and 0.002 more supply transfer.
   - Cmd lowers the supply transfer at the hot corners and at tt (0.015 at
     ss_hot for 1.9 um) and lengthens the tail a little.
   - R1 2.9% shorter shortens the tail by 0.5 mV and takes 0.2 mV off the
     30 fC peak at ff_hot.

   The built design on ``signoff sim`` of each bench (every cell
   extracted): width from 150 to 342 fC at 0.8 ns and tt up 508 ps, mirror
   at ff_hot 0.3 mV above its Vdsat, width step -10.8 ps at ss_hot, count
   rate shift 538 ps at ss_hot, supply transfer 0.395 at ss_hot.

Benches
-------

Noise summary names
   ngspice names the noise of a kit MOSFET with dots and that of a kit
   resistor with underscores, so the first reading of the noise summary
   found no MOSFET at all. The reader now accepts both and adds the parts
   of each schematic instance in power.

Coarse noise sweeps
   A noise sweep of 3 points per decade read 63 uV where 61 uV was expected,
   because the trapezoidal rule reads high on a falling spectrum. Every
   bench sweeps .noise at 20 points per decade.

Empty measure in a mismatch run
   A discriminator sample whose own trip point lay beyond a 5 mV overdrive
   never fired on that ramp, and the empty measure voided the run. The
   block bench now measures a ramp's delay only where the ramp fired.

Missing vector in a record
   A record without one of the vectors that a bench reads raised a bare
   KeyError, which stopped the post-processing without the message that
   every other bad input gives. Each record now reports the missing vector
   as a measurement error.

Save list before a noise run
   A save list set before a transient left the later .ac and .noise runs of
   the same deck with no data. The decks run .noise first and set the save
   list only before the transient.

Repeated time points in the noisy record
   The 20 ps noise steps meet the corners of the pulses in steps shorter
   than wrdata's ten digits, and the record held the same time twice. The
   noisy bench writes its record on an even 10 ps grid with linearize.

Fault patch behind the schematic
   R1 and its copy grew to 20.4 um for the 40 mV floor of the 30 fC peak,
   but the planted fault r1_length still patched a line reading 18 um, so
   patch refused it and the channel's faults check ended in an error
   (channel sign-off of commit e665b6d). The patch now types R1 8 um long
   where 20.4 um is meant, in the schematic and the layout script alike,
   and the pre_peak_30fc row catches it again (CI run of commit c98f37d).

Stale netlists after a merge
   A ``signoff run`` started straight after the discriminator's schematics
   changed read the old netlists in ``build/cells``, and the hysteresis row
   failed at every corner (0.29 to 1.29 mV, the old stage 2 pair). signoff
   takes the netlists as they are and does not rebuild them. We run
   ``make cells layout`` before any sign-off (``make signoff``, ``make
   crossings`` and ``.ci/run`` do), and the rerun gave 4.0 to 5.0 mV.

Sign-off time with every cell extracted
   Once every cell came from its layout, the channel's runs took about ten
   times as long as on the schematics (range at tt 143 s against 14 s,
   spot runs of commit 0b85ef3), since each finger of a drawn device is a
   device of its own in the extracted netlist. CI of commit be4a353 took
   58 min against the 40 min we allow. Three things held it up. The
   mismatch, sweep, pileup and supply benches stepped at 10 ps where they
   count pulses or read edges that a 50 ps step gives within 3 ps (two
   mismatch samples and one run each at ss_hot). The noisy transient ran
   1.2 us in one run per corner, about 20 minutes, and signoff starts it
   late, as it runs the rows in their order. And the hysteresis fault
   reran the 2 us block bench at five corners. The four benches now step
   at 50 ps, the noisy bench runs five parts of two pulses side by side
   at a 20 ps step that follows its 20 ps noise steps (figures equal to
   0.03 ps at ff_hot), and the hysteresis row reads the trip-point bench,
   which measures the same sweep at 0.05 mV/ns.

Sign-off time on a slower machine
   CI of commit 5c062fe took 41 min 14 s against 40 min, with the same
   layouts as a 31 min run, because every bench ran 20 to 110 % longer.
   The five noisy parts took about 6000 CPU seconds, and disc_block, whose
   rows come last, ran its 2 us transient at five corners from 28 minutes
   in. disc_block now ends at 860 ns; its 1.2 us slow sweep only repeated
   what disc_offset measures (116 s at ss_hot against 330 s in that CI
   run, its rows unchanged). The noisy bench's noise is now held for 50 ps,
   still flat to 0.1 dB at 1 GHz, and the transient steps at 50 ps. Part 0
   at ss_hot took 124 s against 297 s, and its rms at PRE reads 0.96 mV
   against 0.91 mV at 20 ps for a target of 0.85 mV, so the estimate errs
   on the noisy side (one run each, extracted cells).

Sign-off time with the restorer
   The restorer added 84 extracted devices to every run of the channel, and
   the count-rate and walk-sweep benches came with it. A channel sign-off
   of commit e665b6d took 2010 s of spec alone with the tests beside it,
   and the model's tests took 365 s for one fit whose restorer fit never
   converges, the restorer stepped in Python at 10 ps. We changed five
   things, each checked at one corner on copies of that run's decks:

   - disc_offset steps at up to 500 ps instead of 50 ps, 31 s against 5 s
     of CPU at tt, the trip points and the hysteresis within 0.015 mV;
   - mismatch steps at up to 200 ps, 32 s against 16 s on a sample at
     ss_hot, the counts and IVOUT equal and the lead 4 ps off;
   - recovery steps at up to 200 ps, 125 s against 53 s at tt after
     342 fC, the counts equal and the shift at 20 ns 6 ps lower;
   - the seeded noise runs once per corner with ten pulses 100 ns apart
     after 200 ns at rest (1.2 us, 405 s at ss_hot), where five parts of
     480 ns each had repeated the same 200 ns of noise at rest;
   - the restorer's loop is compiled by numba, and the restorer and
     compression fits run from the shaper's output, fixed by then.

   count_rate keeps 50 ps: at 200 ps its shift at tt moved by 4 ps, and
   ss_cold sits at 499 ps against 500 ps. pileup keeps 50 ps, whose shift
   moved 6 ps of its 6 ps at 200 ps. walk_sweep keeps 20 ps. The rows
   that start the single long runs (walk sweep and seeded noise) come first
   among our own, since signoff starts the benches in that order, and the
   cells' configurations run beside the channel's in CI. CI of commit
   c98f37d then took 26 min 44 s on 8 cores, the channel's rows 1453 s, and
   its figures are those of the README. The range and converter rows,
   whose benches had started last and ended that run, now come right after
   the count rate.

A sweep parameter only in a .param line
   The noisy bench first took its part number into ``.param first =
   {200n + 20n * part}``, and signoff refused the deck, saying it never
   uses ``{part}``. The pulse times now carry the expression themselves.

Rows with a statistic in the figure tables
   doc/figures.py stopped on the row trip_point_sigma, whose place in
   signoff's values reads "ss_hot, sigma of 20 samples" and so is no bare
   corner. The text after the comma now joins the row's condition.

Layout of the preamp core
-------------------------

Device generator broken by a helper's name
   A Tcl helper called ``snap`` replaced Magic's own ``snap`` command, which
   the kit's generators call, and every ``magic::gencell`` failed with
   "wrong # args". The helper is now called ``grid``.

Stale cells read back
   ``load preamp_core`` picks up a ``preamp_core.mag`` left in the working
   folder, so a second run drew over the first one. ``make layout`` now
   empties ``build/layout`` before Magic starts.

Gate line on the source and drain metal
   The first script took the top of the tall source and drain rectangles
   as the top of each finger, but the generator adds a short cap above
   them, so the gate line and the guard ring rail touched every column and
   the whole core extracted as one net (YG). The script now folds the caps
   into the columns before it finds the gate pads and the ring strip.

Half of M1's gates on VSS
   For L = 0.25 um the generator puts the gate contacts of alternate fingers
   below the fingers even with ``botc 0``. The substrate rail drawn over the
   ring strip covered those pads, so 20 of M1's 40 fingers and 12 of M4's
   24 had their gates on VSS. Pads below the fingers are now taken as a
   second gate line, joined to the first round the left end of the device.

Contacts of abutting PMOS guard rings
   With the rings of neighbouring PMOS units abutting, the generator's
   contacts on the two ring strips came 0.17 um apart (mcon.2). The units
   now sit 0.6 um apart, and the n-well is drawn over the whole block.

Via enclosure on one side
   Via1 areas drawn to Magic's minimum gave met1 and met2 enclosure errors
   (via.5a, met2.5), which require 0.085 um on one side. Each via is now
   drawn with its metals carried 0.06 um past it vertically (and all round
   for via2 and via3).

Capacitors placed on the cascode units
   The MIM instances C1, C2 and C3 had the names of the first three cascode
   units, so ``select cell`` moved the wrong cells and the capacitors landed
   inside the PMOS rows. The MIM instances are now CAP1 to CAP3.

IB2 drains on VDD
   The first VDD tap for Cbp's bottom plate was a met1 pad on the well rail
   under the current sources, and it reached the foot of an IB2 drain
   column, so P2 and VDD were one net and LVS refused the layout. The tap
   now sits over the shorted dummy at the end of the row.

AC on VSS
   The substrate rail under the right column was drawn from the union of
   M4's and the resistors' ring heights, which reached the feet of R2 and
   Rs, so AC was shorted to VSS. The rail now takes the resistors' ring
   height alone.

PRE peak lost to the IVOUT wiring
   On the extracted core the 30 fC peak fell by about 9% at every corner,
   to 33.7 mV at ff_hot against the 40 mV floor. The extraction puts about
   0.13 pF on IVOUT (M4's drain straps, C1's bottom plate over the current
   sources, the route to R1), in parallel with C2. C2 went from 16 to 12 um
   square so that the total stays near the schematic's, which gives
   50.8 mV at tt and 43.8 mV at ff_hot on the extracted core.

Layout of the other cells
-------------------------

MIM plates shorted in the bias cell
   The kit's generator takes the bottom plate up to metal4 along the
   capacitor's right edge, so a metal4 tab leaving the top plate to the
   right shorted VBPC to VDD and VCAS to VSS. The top plates now leave over
   their top edges, and the bottom plates are tapped on metal3 outside the
   capacitor, which also cleared a via2 under the MIM (capm.8).

Length off the generator's grid
   The generator rounds L to 0.01 um, so an interim disc_stage at
   L = 0.375 um drew as 0.38 um and LVS failed by 1.3%. Schematic lengths
   stay on a 0.01 um grid.

Risers placed from the wrong row
   In disc_stage and disc_input the TAIL riser was placed from the pair's
   unit positions and fell outside a narrower tail, which split the net;
   it now sits at the tail's centre. In the bias cell the reference row
   came out wider than the PMOS slots and the VBPC riser crossed the NR
   strap; the riser's position now follows the widest row.

Crossing tracks in the bias cell
   Wires from above and below crossed in the routing channel (VB1 against
   VBH, and others after a resize). The script orders the tracks from which
   wires would cross, and stops with an error if no order works.

Resized variants
   Redrawing disc_stage and disc_hyst at other sizes found two more faults.
   The clamps overlapped under narrow loads, and a tail wider than the pair
   shorted VBH to VSS. The clamps keep a minimum spacing, and the pair and
   tail are centred in one column.

Drain area of one-finger units
   A pair drawn in one-finger units doubled the drain area against the
   schematic's and cost about 40 ps in disc_block. The units are two
   fingers sharing a drain wherever nf is even.

Signal wiring of the converter
   The converter's first layout ran its nets through shared channels and
   trunks, about 8 fF on each signal node, which doubled its extracted
   delay to 1015 ps. Each signal net now stays in one channel, the pair is
   two devices side by side, and the output inverter's devices share one x,
   which gives 547 ps at tt. Via pads wider than a metal3 track also left
   notches that broke spacing; the track is as tall as the pad.

Stretch jitter at 100 fC
------------------------

The specification's stretch row asks for 20 ps rms at 100 fC; the best
figure is 25.2 ps at ss_hot with the 2.1 ns edge on the extracted core (CI
run of 01e8e20), 23.1 ps at tt. The jitter bench's list of contributors
puts M1, IB1 and M2 first, ahead of every device after the mirror, so a
change after the mirror moves the slope and the noise together. We made
three attempts, each a ``signoff sim signoff/channel.toml jitter --corner
ss_hot --at edge=2.1n --schematic`` on a copy of commit 4325419 with one
change to the preamp core's schematic. The schematic has no wiring on the
core, and reads 26.95 ps where the extracted core reads 25.2 ps; the
attempts are measured against that.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Noise at PRE
     - Slope at 100 fC
     - Jitter at 100 fC
     - Other figure
   * - schematic as drawn
     - 1.27 mV
     - 47.0 mV/ns
     - 26.95 ps
     - PRE peak 56.2 mV at tt
   * - R1 from 18 to 21 um long, more gain
     - 1.34 mV
     - 47.4 mV/ns
     - 28.3 ps
     - PRE peak 60.6 mV at tt, above the 60 mV ceiling
   * - C3 from 8.5 to 6 um and C2 from 12 to 10 um, a faster shaper
     - 1.71 mV
     - 53.3 mV/ns
     - 32.1 ps
     - PRE peak 68.0 mV at tt
   * - IB1 and IB2 1.4 times wider (7 and 39 fingers), more current in M1
     - 1.13 mV
     - 44.9 mV/ns
     - 25.1 ps
     - 10.87 mW at tt, over the 10 mW limit

- The longer R1 slows IVOUT's pole as much as it raises the gain, and
  the input stage's noise follows the signal.
- The faster shaper lets in more noise than it adds slope.
- More current in the input stage is the only change that helps, and 40%
  more gives 7% less jitter for 2.4 mW more. The 26% that 20 ps needs
  would take several times the current, far beyond the 10 mW of the
  specification.

The row stays in ``signoff/pending`` as unmet, with its best figure.

Parallel noise cut without current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The attempts above never touched the parallel noise at IN, which was about
half of the power at PRE. We then cut it at the same current. Figures are
schematic, from ``signoff sim signoff/channel.toml jitter --corner
tt,ss_hot,ss_cold,ff_hot,ff_cold --schematic --at edge=0.8n,2.1n`` on the
commit that adds this section.

- Each finger of IB1 and IB2 has its own 1 kohm source resistor (0.1 V), and
  each 20 uA PMOS on VBP in the bias cell a 5.2 kohm one, so the 5.6 ratio
  holds. RB gives MC1 back the 0.1 V, and both IB1 devices stay saturated at
  ss_hot.
- M1's gate and CB1 sit behind 100 kohm from VB1, which removes the
  replica's noise (0.17 and 0.10 mV before).
- C3 of 0.23 pF slows the second pole and leaves the 30 fC PRE peak at
  42.3 mV at ff_hot, the lowest corner. C1 stays at 1.5 pF, because at
  1.8 pF the width stopped rising from 342 to 400 fC at ss_hot.

.. list-table::
   :header-rows: 1

   * - Corner, 2.1 ns edge
     - Noise at PRE
     - Slope at 100 fC
     - Jitter at 100 fC
     - Jitter at 30 fC
   * - ss_hot, before
     - 1.27 mV
     - 47.0 mV/ns
     - 26.95 ps
     - 49.6 ps
   * - ss_hot, now
     - 0.97 mV
     - 42.4 mV/ns
     - 23.0 ps
     - 45.7 ps
   * - ff_hot, now (worst)
     - 1.03 mV
     - 44.0 mV/ns
     - 23.3 ps
     - 48.5 ps

The parallel share stays near half of the power (0.46 of 0.95 mV2 at
ss_hot) and M1 gives 0.44 mV2. 20 ps at that slope needs 0.72 mV2 in all.
Three further steps reached or neared 20 ps and each broke another row.

- 0.2 V on the source resistors, with the old shaping, gave 24.4 ps against
  25.5 ps at 0.1 V, with MP1 and MC1 both out of saturation at ss_hot and
  M4's current 10% low from the IB1 to IB2 ratio.
- C3 of 0.44 pF gave 19.4 ps, with the 30 fC PRE peak at 33.1 mV at ff_hot,
  under the 40 mV floor.
- M1 600 um wide gave 22.4 ps (with C1 at 1.8 pF), with 37.3 ohm at IN at
  ff_hot, over 35 ohm.

The IB1 stack has about 0.72 V between VDD and Y at ss_hot, and the
source resistors and the two saturation voltages take nearly all of it. The
next cut in parallel noise needs that headroom (a lower Y, which M2's
gm_eff sets) or a smaller mirror current, not more sizing.

Gain on the extracted core
--------------------------

The input stage above was sized on the schematic, where the 30 fC peak at
ff_hot was 42.3 mV with C3 at 0.23 pF. Drawn, the core read 36.8 mV there
(``signoff sim signoff/channel.toml sweep --corner ff_hot --at inject=0``
on commit 081671d), under the 40 mV floor. The extraction puts about
0.2 pF on IVOUT, from M4's straps, C1's bottom plate and the route over the
current sources, and the drawn core loses 4.6 mV at ff_hot against its
schematic, as it did before the change. We tried on the extracted core, at
ff_hot, and with the 100 fC jitter at ss_hot (2.1 ns edge):

.. list-table::
   :header-rows: 1

   * - C2, C3, R2
     - PRE peak at 30 fC, ff_hot
     - Jitter at 100 fC, ss_hot
   * - 0.31 pF, 0.23 pF, 7.6 kohm
     - 36.8 mV
     - 20.9 ps
   * - 0.25 pF, 0.21 pF, 9.1 kohm
     - 40.1 mV
     - 21.7 ps
   * - 0.21 pF, 0.21 pF, 9.1 kohm
     - 40.7 mV
     - 21.8 ps
   * - 0.25 pF, 0.17 pF, 9.1 kohm (kept)
     - 42.7 mV
     - 22.7 ps

- On the schematic, a longer R2 raised the gain cheapest in jitter, but at
  15.2 kohm the width fell from 342 to 400 fC at ss_hot and the pile-up
  shift grew to 358 ps, and at 9.1 kohm the smallest step is 36 ps.
- A longer R1 costs IVOUT's headroom at ss_hot and a larger C1 the width
  step above 342 fC, so neither was used.
- The replica follows every change, since its sizes equal the originals'.

Supply rejection
----------------

The supply bench's own row asks for at most 0.1 from VDD to PRE less
REFERENCE between 1 and 200 MHz. Before the replica the channel gave 0.62 at
27 MHz at tt and 0.65 at 21 MHz at ss_hot (extracted core, commit f1c3d9f).
The replica removes the path through R1, C2 and the coupling network, and
the reference transfer falls below 0.02 at every corner. The supply transfer
is still above 0.1 near 200 MHz at four corners, and the row stays in
``signoff/pending`` with its best figure.

Figures below are schematic, from the supply bench run through a scratch
copy of ``signoff/channel.toml`` on netlists of commit a8ad7d8 edited for
each attempt. The edits were not committed.

.. list-table::
   :header-rows: 1

   * - Attempt
     - tt
     - ss_hot
     - ff_hot
   * - replica alone
     - 0.196
     - 0.368
     - 0.316
   * - replica and 0.4 pF from MD to VDD (Cmd), as built
     - 0.078
     - 0.270
     - 0.217
   * - Cmd of 0.72 pF, with VCAS filtered
     - 0.218
     - 0.225
     - 0.180
   * - both PMOS cascodes half as wide, Cmd 0.18 pF, VCAS filtered
     - 0.096
     - 0.232
     - 0.214
   * - IB1 and IB2 in an n-well fed through 10 kohm and 5 pF
     - 0.579
     - 0.545
     - 0.600

- Cmd trades tt against the hot corners. The sweep over 0.2 to 0.72 pF
  never took ss_hot below 0.22.
- VCAS carried 0.19 of the supply at 10 MHz, through the bias cell's
  26.6 kohm diode, and MD followed it. A 100 kohm and 2 pF filter in the
  core took MD's ripple from 0.14 to 0.015 and the transfer at 10 MHz from
  0.21 to 0.14, but left the peak near 200 MHz where it was. We did not
  keep it, since 2 pF of MIM does not fit the core's area goal for no gain
  on the row.
- A quiet n-well moves the junction current away but adds the body effect
  of a source that follows VDD, which is worse.

We traced the rest by moving groups of devices onto a quiet copy of the
supply. With IB1, IB2 and their source resistors quiet, the transfer falls
to 0.03, so the replica copies the I-V load well. IB1 alone on the noisy
supply gives 9 and IB2 alone 9, and together they cancel to the figures
above. A change in IB1 reaches MD six times over through the mirror, but
only in the part H(f) of its current that the FVF loop passes to M2 rather
than to the sensor's 10 pF, while a change in IB2 reaches MD directly. What
is left is about (5.6 - 6 H(f)) times the change in IB1, which grows as the
loop runs out of gain near its 190 to 250 MHz crossover. The junction and
gate capacitance of the PMOS cascodes carries it at those frequencies. A
passive replica cannot copy a term shaped by the loop. Meeting the row
needs the supply kept off both current sources above 100 MHz, or a faster
loop, and both reach into the input stage's headroom and stability.

Supply paths
   ``make supply-paths`` (commit b2b5c58, schematic) splits the channel so
   that each group of VDD terminals sits on a supply of its own, ripples
   one group at a time with the rest on a clean supply, and checks that
   all groups together give the built channel's transfer (within 5e-6).
   Each share is the transfer from that group alone to PRE less
   REFERENCE. The shares add as vectors, so a large share can cancel
   another.

   .. list-table::
      :header-rows: 1

      * - Path
        - ss_hot, 50 / 200 MHz
        - tt, 50 / 200 MHz
      * - IB1's source resistors
        - 11.3 / 5.03
        - 11.6 / 6.24
      * - IB1's and its cascode's well
        - 1.82 / 1.26
        - 1.80 / 1.36
      * - IB2's source resistors
        - 10.8 / 3.53
        - 11.2 / 4.64
      * - IB2's and its cascode's well
        - 1.71 / 0.42
        - 1.67 / 0.59
      * - IB1 with its well
        - 9.50 / 4.13
        - 9.88 / 5.17
      * - IB2 with its well
        - 9.13 / 3.21
        - 9.59 / 4.29
      * - both current sources
        - 0.60 / 0.93
        - 0.47 / 0.89
      * - Cbp's plate on VDD
        - 0.28 / 0.73
        - 0.28 / 0.75
      * - the bias cell
        - 0.14 / 0.16
        - 0.19 / 0.10
      * - Cbp and the bias cell (VBP and VBPC)
        - 0.37 / 0.89
        - 0.41 / 0.85
      * - Cmd's plate on VDD
        - 0.16 / 0.17
        - 0.13 / 0.17
      * - R1 and C2
        - 0.53 / 0.23
        - 0.55 / 0.25
      * - their replica
        - 0.56 / 0.26
        - 0.58 / 0.28
      * - R1, C2 and the replica together
        - 0.040 / 0.033
        - 0.038 / 0.036
      * - the discriminator
        - 0.0013 / 0.0022
        - 0.0012 / 0.0026
      * - the converter
        - 0.00001 / 0.00003
        - 0.00002 / 0.00003
      * - every path
        - 0.193 / 0.334
        - 0.069 / 0.089

   - The replica works. R1 and C2 alone give 0.23 at 200 MHz at ss_hot,
     and with the replica 0.033.
   - IB1 and IB2 dominate, as we found before. Each gives about 9 alone,
     and the two cancel to 0.6 at 50 MHz and 0.9 at 200 MHz, where the
     loop has lost its gain.
   - VBP follows VDD through Cbp and the bias cell's diode, and these
     gate paths cancel most of what the sources give (0.89 against 0.93
     at 200 MHz at ss_hot, to 0.334 together). VBP carries 0.99 of
     the ripple at 200 MHz at ss_hot and VBPC 0.89. Holding both to VDD
     with an ideal 1 nF each moves the transfer only from 0.334 to 0.327
     at ss_hot and from 0.089 to 0.072 at tt, so the gates are not the
     path either (scratch decks from the same run, edited).
   - What is left with the gates held is the current that the drain
     junctions of MC1 and MC2, in the n-well on VDD, and Cmd put into YD
     and MD. MD takes it directly and YD through the loop and the
     mirror, and only the second is shaped by H(f). 10 to 60 fF from Y
     to VDD makes it worse at both corners (0.364 to 0.524 at ss_hot),
     and to VSS slightly worse (0.335 to 0.340 at ss_hot, 0.092 to 0.105
     at tt). Cmd balances the two at one
     corner only (13.6 um square is best at tt, 20 um at ss_hot, where it
     gives 0.265 but tt 0.233).

Recovery after a large charge
-----------------------------

Our own rows ask that 30 fC arriving 20 ns after 342 or 450 fC fires
once, within 500 ps of a lone 30 fC pulse, at every corner. The recovery
bench (``make recovery`` at tt and ss_hot, every cell extracted) finds no
gap from 7 to 50 ns that fires, and 70 ns as the shortest that does. The
CI run of commit 7e002a2 finds the same at every corner, but for 50 ns
after 342 fC at ff_cold. After
342 fC PRE less REFERENCE rises 66 mV above rest at tt (56 mV at ss_hot),
peaks 15 to 18 ns after the charge and decays with 25 to 31 ns, so it
stands 57 mV above rest at 20 ns, while 30 fC swings it by about 42 mV.

Figures below come from scratch decks. Each is the pileup bench's deck,
taken from signoff's run folder of commit bed6471, with the large charge
and 30 fC 20 or 30 ns later, every cell extracted, and the change edited
into the extracted core's netlist. The edits were not committed. The level
is PRE less REFERENCE above rest when the 30 fC arrives, at ss_hot.

.. list-table::
   :header-rows: 1

   * - Attempt
     - 30 fC swing
     - Level at 20 ns, 342 / 450 fC
     - IVOUT less MD at 450 fC
   * - as built
     - 42.3 mV
     - 54.6 / 67.7 mV
     - 0.03 V
   * - IVOUT clamp, 80/0.15 um
     - 41.3 mV
     - 25.1 / 28.0 mV
     - 0.33 V
   * - clamp, C1 of 0.5 pF
     - 32.0 mV
     - 22.4 / 23.0 mV
     - 0.33 V
   * - clamp, C1 of 0.2 pF
     - 22.7 mV
     - 12.1 / 12.2 mV
     - 0.33 V
   * - clamp, R2 at 40%
     - 33.9 mV
     - 28.1 / 29.5 mV
     - 0.34 V
   * - clamp, C1 of 0.34 pF, R1 1.28 times as long, Rs 5 um long, 2 pF on VCAS
     - 32.0 mV
     - 11.0 / 10.6 mV
     - 0.30 V
   * - clamp and a switch from AC to VTHP for 6 ns after HIT falls
     - 41.2 mV
     - 19.2 / 22.0 mV
     - 0.33 V

- **IVOUT clamp.** A diode-connected standard-Vt NMOS from VDD to IVOUT,
  with a copy on the replica, is off at rest at every corner. It keeps
  M4 and the mirror saturated to 450 fC (0.30 to 0.34 V across M4 at
  ss_hot, 0.51 V and more at ff_hot and ff_cold) and halves the overshoot.
  But the width at 450 fC falls 60 to 380 ps below that at 342 fC at
  the five corners (325 ps at ss_hot), since the larger charge's
  overshoot pulls PRE back sooner. That takes the width step of our own
  row further from met. At 5, 10 and 20 um the clamp keeps 0.10, 0.17 and
  0.24 V across M4 at 450 fC and ss_hot, and the width still falls 330 to
  380 ps.
- **Shorter coupling.** C1 and R2 set the overshoot's decay, C1 times R1
  plus R2, about 18 ns. The discriminator's first pair puts about 0.2 pF on
  PRE behind Rs, so a smaller C1 divides the signal against it, and the
  30 fC swing falls below what the 40 mV floor of the PRE peak allows long
  before the level at 20 ns comes under 10 mV.
- **Baseline switch.** A PMOS switch from AC to VTHP (and its copy from
  the replica's AC to VTHN), driven by an ideal one-shot for 6 or 12 ns
  after HIT falls, resets C1. The overshoot builds again once the switch
  opens.

What feeds it again is a slow tail of IVOUT, 20 mV below rest 8 ns after
the charge and still 5 mV below after 50 ns, with the clamp in place. The
mirror's current stays about 0.5 uA (input-referred) high for tens of
nanoseconds. Holding VB1, VCAS, VBP and VBPC with ideal sources changes
the level at 20 ns by less than 1 mV, and Cc at 40% or 20% of its size
by 1 mV, so neither the bias lines nor the loop's compensation carry it. The
next attempt finds that tail first, then joins the clamp with a switch
driven from HIT, which needs a one-shot cell and a HIT input on the core.
The four rows stay in ``signoff/pending`` with their figures.

Bias current tolerance
----------------------

``make bias-tolerance`` runs IBIAS at 16, 20 and 24 uA at ss_hot and
ff_cold. M4 leaves saturation at the peak of 342 fC at ss_hot at every one
of the three currents (IVOUT falls to within 0.04 to 0.08 V of MD), so
24 uA compresses the 342 fC PRE peak by 8% against 20 uA, and 16 uA is 10%
above it (schematic, commit a8ad7d8). More headroom at ss_hot needs less
drop on R1, which is M4's current times R1. The same drop at ff_cold must
stay above 0.2 V in every mismatch sample, and today it does so by 0.11 V
in the worst of 20. R1 scales with the sheet resistance and M4's current
with IBIAS at both corners, so the drop cannot rise at one corner and fall
at the other without a bias that tracks the resistors. The finding stays
in ``signoff/pending``. At 24 uA and ss_hot IB1's cascode also leaves
saturation (0.13 V across it), and the 30 fC PRE peak falls from 46.4 to
43.3 mV, still above the 40 mV floor.

The attempts on M4's headroom at ss_hot and 20 uA are below. The first two
rows come from the bias tolerance bench on the schematic (commit b2b5c58,
R1 and its replica edited in a scratch clone for the second); the clamp
rows from the scratch recovery decks above, every cell extracted.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Across M4 at 342 / 450 fC
     - What it costs
   * - as built
     - 0.036 / 0.026 V
     -
   * - R1 and its replica 15% shorter
     - 0.054 / 0.034 V
     - 30 fC peak at ff_hot from 48.4 to 44.0 mV, IVOUT at rest at
       ff_cold from 1.607 to 1.658 V
   * - IVOUT clamp, 80/0.15 um
     - 0.33 V at 450 fC
     - width falls 325 ps from 342 to 450 fC
   * - IVOUT clamp, 5, 10 and 20 um
     - 0.10, 0.17 and 0.24 V at 450 fC
     - width falls 330 to 380 ps

- A shorter R1 lifts IVOUT's rest and its lowest point alike, since the
  swing at 342 fC scales with R1 too, so it gains only 18 mV for 9% of the
  gain. On the extracted cells that 9% would take the 30 fC peak at ff_hot
  (42.2 mV) below the 40 mV floor (scaled by hand, not run).
- The clamp gives the headroom but takes the width's rise above 342 fC
  with it, so we did not keep it.

Model
-----

Figures in this section come from ``signoff sim signoff/channel.toml model
--corner tt`` and from the fit code run by hand on the same block runs,
with the extracted preamp core.

Two poles from the follower current
   The first preamp fit drove a transimpedance with two poles and the
   coupling high-pass from the current entering IN. The poles came out
   equal, at 1.56 ns, and the model's PRE crossed 27 mV 130 to 217 ps early
   from 30 to 450 fC, with errors of 18 mV on the rising edges. The real
   pulse starts later and rises faster than any pair of real poles gives.
   A third real pole brought the crossing error to a near constant 55 ps
   early, and four real poles from the sensor current fell back to equal
   poles and 100 ps. The fix treats the FVF as what it is, a feedback loop
   with two poles of its own. The model's input is a resistance that makes
   a pole with the sensor, then the loop as a damped pair (358 MHz, damping
   0.53), then the I-V stage and shaper poles. The crossing errors are now
   within 54 ps at 30 fC and 21 ps from 75 fC up, with 2 mV on the edges.

Input resistance from IN's excursion alone
   The first channel model took the input resistance from IN's excursion
   over the input current (34 ohm). With the follower's pole fitted on the
   input current, the model's input pole with the 10 pF sensor then
   advanced the whole chain, and the Verilog-A channel led the transistors
   by 126 to 163 ps, beyond the 150 ps of the specification. The loop pair
   above is now fitted from the sensor's own current, so the input pole is
   inside the fit, and the leading-edge error at tt is 55 ps.

Synthetic discriminator pulses that outlast the window
   The first synthetic test of the discriminator fit shaped its pulses as
   t squared times a 2 ns exponential. The largest pulse stayed above the
   threshold past the fit's 16 ns window, so no falling edge was found and
   the fit missed by 15 ns. The test pulses now have the shaper's poles of
   2 ns and 1 ns, as the block run does.

**Reference replica.** Once the first pair compared PRE with REFERENCE,
the model bench's delay error at tt rose from 55 ps (extracted core, CI
run of 6bfa7f2) to 134 ps on the schematic of commit a8ad7d8, 30 fC being
the worst charge. REFERENCE comes
from Rs and C3 of the replica, so it follows PRE a little through the
pair's gates, and the transistors cross later than a model that compares
PRE with a fixed VTHN. The preamp block is now fitted to the pair's
differential input, VTHP less PRE less (VTHN less REFERENCE), which took
the delay error to 72 ps on the same schematic. The width error grew from
56 to 174 ps, because
at large charges the saturated pair pulls REFERENCE further than the
model's compression follows. The width error is printed and is no row.
