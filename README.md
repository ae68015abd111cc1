# alpd-timing-channel

A single-channel leading-edge timing front end for one pixel of a silicon avalanche photodiode array, in SKY130 at 1.8 V. It turns the current pulse of a 10 pF sensor into a CMOS pulse whose rising edge marks the arrival time and whose width grows with the charge, and it feeds the pixel's time-to-digital converter. It follows the front end of "An ultrafast front-end ASIC for APD array detectors in X-ray time-resolved experiments", section 2.

```
IN ---[ preamp_core ]--- PRE -------+-----------[ discriminator ]--- HITP/HITN ---[ d2c ]--- HIT ---> buf_2 (TDC input, in the benches)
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
```

The input is a flipped voltage follower (common-gate M1, shunt M2) of about 25 ohm, compensated for the sensor's 10 pF by Rc and Cc at its inner node. An NMOS mirror of gain 6 copies M2's current through the cascode M4 into R1, where a low-Vt clamp across R1, its gate on VCL a fixed step above VCAS from the clamp_bias cell, keeps M4 saturated on the largest charges, and the pulse is AC-coupled through C1 to AC and shaped by two poles near 1 ns. The baseline at AC is held by the restorer cell: R2 of 2 Mohm to VTHP, and a restorer that senses PRE against VTHP through two gain stages and drives a sink and a small standing source at AC. A lobe above the baseline turns the sink on within about a nanosecond, while the pulse turns both off, so C1 keeps the pulse's charge and the lobe that a linear coupling leaves after every pulse is taken out as it forms. The discriminator is four resistively loaded NMOS pairs with standard-Vt clamp diodes and a cross-coupled hysteresis pair on the outputs of stage 3, and it fires while PRE is below REFERENCE, so the threshold is VTHP minus VTHN (25 mV unless stated). REFERENCE is VTHN carried through a replica of R1, C2, C1, Rs and C3 inside the core and a copy of the restorer, so supply ripple and ripple common to VTHP and VTHN reach both inputs of the first pair alike.

## Results

The figures below come from the bench runs of one `.ci/run` on a clean clone of commit 2917f94, with an empty HOME and only the system's paths (8 cores, every cell extracted, capacitance only), unless the last column names another run. `signoff/pending` lists every row that is not met. The runs use the kit's models at the five corners of the configuration (tt; ss at 1.62 V with high passives at 85 C and 0 C; ff at 1.98 V, 0 C, low passives; ff at 1.62 V, 85 C, low passives).

| figure | limit | tt | worst | worst corner | from |
|---|---|---|---|---|---|
| input resistance at 10 MHz | at most 80 ohm | 24.8 ohm | 30.0 ohm | ff_hot | CI run of 2917f94 |
| FVF loop phase margin, sensor attached | at least 50 deg | 69.0 deg | 68.3 deg | ss_cold | CI run of 2917f94 |
| jitter estimate at 100 fC, 0.8 / 2.1 ns edge | at most 30 ps rms | 10.2 / 19.9 ps | 12.6 / 22.5 ps | ss_hot | CI run of 2917f94 |
| jitter estimate at 100 fC, stretch | at most 20 ps rms | 19.9 ps | 22.5 ps (missed) | ss_hot, 2.1 ns edge | CI run of 2917f94 |
| jitter estimate at 30 fC, 0.8 / 2.1 ns edge | at most 80 ps rms | 21.4 / 40.3 ps | 27.5 (ss_hot) / 47.1 ps (ff_hot) |  | CI run of 2917f94 |
| rms noise at PRE less REFERENCE, 1 kHz to 10 GHz |  | 0.88 mV | 0.94 mV | ss_hot | CI run of 2917f94 |
| charges of 30, 75, 150, 342 fC firing once, 2.1 ns edge and injection | 4 of 4 | 4 | 4 | every corner | CI run of 2917f94 |
| the same from the sensor at the 0.8 ns edge | 4 of 4 | 4 | 4 | every corner | CI run of 2917f94 |
| smallest width step from 30 to 342 fC, 2.1 ns edge, sensor / injection | at least 1 ps | 1531 / 1197 ps | 892 / 545 ps | ss_hot | CI run of 2917f94 |
| smallest width step from 30 to 342 fC, 0.8 ns edge | at least 1 ps | 508 ps | 20 ps | ss_cold | CI run of 2917f94 |
| mismatch, one pulse on 30 fC; pulses in 200 ns at rest | every sample; none |  | 40 of 40; 0 | ss_cold and ss_hot | CI run of 2917f94 |
| 30 fC 100 ns after 342 fC, leading-edge shift | at most 500 ps | 3 ps | 20 ps | ss_hot | CI run of 2917f94 |
| 30 fC 20 ns after 342 / 450 fC fires once (own rows) | yes | yes | yes | every corner | CI run of 2917f94 |
| their leading-edge shifts (own rows) | at most 500 ps | 163 / 207 ps | 217 / 276 ps | ff_hot | CI run of 2917f94 |
| shortest gap after a large charge at which 30 fC fires |  | 20 ns | 20 ns | tt and both slow corners (14 ns at both fast) | CI run of 2917f94 |
| 121 pulses of 30 fC 8.33 ns apart, firing once (own row) | 121 | 121 | 121 | every corner | CI run of 2917f94 |
| their largest shift against a lone pulse (own row) | at most 500 ps | 324 ps | 538 ps (missed) | ss_hot | CI run of 2917f94 |
| level before each of those pulses, against rest, mean over the train's last half |  | -11.5 mV | -19.1 mV | ss_hot | CI run of 2917f94 |
| power at rest | at most 10 mW | 8.97 mW |  | tt only | CI run of 2917f94 |
| PRE peak at 30 fC, 2.1 ns edge (own row) | 40 to 60 mV | 50.7 mV | 42.9 (ff_hot) / 53.6 mV (ss_cold) |  | CI run of 2917f94 |
| IVOUT headroom over 20 mismatch samples (own row) | at least 0 V |  | 0.098 V | ff_cold | CI run of 2917f94 |
| M4 and a mirror unit, Vds less Vdsat at 450 fC (own row) | at least 0 V | 0.080 V | 0.0003 V | ff_hot | CI run of 2917f94 |
| smallest width step from 342 to 400 to 450 fC (own row) | at least 1 ps | 34 ps | -10.8 ps (missed) | ss_hot | CI run of 2917f94 |
| trip point's sigma over 20 mismatch samples, restorer included (own row) | at most 1.5 mV |  | 1.35 mV | ss_hot | CI run of 2917f94 |
| restorer's rest offset, sigma of PRE less REFERENCE over the same samples |  |  | 0.76 mV | ss_hot | same run |
| restorer alone, PRE back within 1 mV after a 22 mV lobe (restorer) | at most 30 ns | 21.8 ns | 26.0 ns | ss_hot | CI run of 2917f94 |
| VDD to PRE less REFERENCE, 1 to 200 MHz (own row) | at most 0.1 | 0.151 | 0.395 (missed) | ss_hot | CI run of 2917f94 |
| VTHP and VTHN together to PRE less REFERENCE (own row) | at most 0.1 | 0.012 | 0.012 | ff_hot | CI run of 2917f94 |
| pulses on a 30 mV, 1 ns step of VDD (own row) | none | 0 | 0 | every corner | CI run of 2917f94 |
| seeded noise: pulses at rest, ten 30 fC pulses firing once (own rows) | none; 10 |  | 0; 10 | ff_hot and ss_hot | CI run of 2917f94 |
| seeded noise, rest level moved |  |  | 0.049 mV | ss_hot | CI run of 2917f94 |
| model against transistors, largest leading-edge difference, 30 to 342 fC | at most 150 ps | 75.9 ps |  | tt only | CI run of 2917f94 |
| walk residual after correction, model, stretch | at most 100 ps | 7.1 ps |  | tt only | CI run of 2917f94 |
| walk residual of the transistors with their own correction, 30 to 450 fC (own row) | at most 50 ps | 29.9 ps |  | tt only | CI run of 2917f94 |

The jitter figures are estimates, the integrated .noise at the first pair's input (PRE less REFERENCE) divided by the slope of that difference where it crosses zero, as ngspice's devices are silent in a transient. The restorer's own share is under 1% of the noise power (datasheet, Noise budget).

The baseline restorer takes out the lobe that the AC coupling left after every pulse, so 30 fC fires 20 ns after 342 and 450 fC at every corner and a train of 30 fC at 1.2e8/s fires every pulse. At ss_hot the train's pulses pile up below rest and fire up to 538 ps early, which misses our own 500 ps (datasheet, Count rate). The IVOUT clamp's gate sits on VCL, a fixed step above VCAS, so it holds IVOUT clear of M4's edge of saturation at every corner without flattening PRE early at the 0.8 ns edge: the width rises from 30 to 342 fC at both edges and every corner. Above 250 fC at the 0.8 ns edge it stops growing (10.14 ns at 250 fC, 9.97 ns at 450 fC at tt, `make curves` of commit fdb7051), and at ss_hot the width falls by 10.8 ps from 400 to 450 fC at the 2.1 ns edge; that row stays in `signoff/pending` with its attempts (Design failures, sections Baseline restorer and IVOUT clamp at the 0.8 ns edge).

The test injection must only step up during a run: a step that falls back within a few nanoseconds injects the opposite charge and fires the channel a second time.

The crossings of the specification's ranges that the five corners leave out are run by `make crossings`, outside CI, and recorded in `doc/crossings.rst` (commit 04f81b3, before the restorer and the clamp on VCL; not rerun since). The datasheet's curves are run by `make curves` and recorded in `doc/curves.rst` (commit fdb7051).

Every figure that is not met, and every part not built yet, stands in `signoff/pending`, which CI prints.

## Layout

![preamp core layout](doc/preamp_core_layout.png)

![bias, clamp_bias, disc_input, disc_stage, disc_hyst, d2c and restorer](doc/cells_layout.png)

Every cell is drawn by its own Magic script under `layout/` from the kit's own generators, and `make layout` builds each in its own folder under `build/layout`. The scripts share the helpers in `layout/devices.tcl` that place a kit device and read its terminals back, and draw vias, straps and pins. Every size is a variable at the top of its script and every position follows from them. The plots are generated by `layout/plot.py` (`make layout-png`) from the built GDS.

| cell | size | area |
|---|---|---|
| preamp_core | 169.3 x 125.5 um | 21,235 um2 |
| bias | 34.8 x 76.3 um | 2,651 um2 |
| clamp_bias | 63.3 x 20.4 um | 1,291 um2 |
| disc_input | 86.0 x 34.5 um | 2,968 um2 |
| disc_stage | 32.0 x 29.5 um | 944 um2 |
| disc_hyst | 21.4 x 14.0 um | 301 um2 |
| d2c | 25.5 x 37.0 um | 943 um2 |
| restorer | 123.8 x 125.7 um | 15,560 um2 |

In the preamp core:

- The mirror row is dummy, M3A to M3C, M2, M3D to M3F, dummy, on one pitch, each unit above its own 200 ohm source resistor. M1 sits right above M2, so IN runs straight up from M2's drain into M1's source strap.
- IB1's 5 fingers of 22 um are spread among IB2's 28 in one PMOS row with a dummy at each end, and the cascodes (fingers of 20 um) follow the same order in the row below, so the 5.6 ratio that sets M4's current shares one gradient.
- Each of those 33 fingers stands on its own 1 kohm source resistor (W 1.41, L 3.41), drawn in one row above its finger in the same order, with a dummy unit at each end.
- M1's gate line runs through RFB1, a 100 kohm bar up the left edge, into Cb1.
- Cb1 lies over the mirror row, Cbp and C1 over the current sources, Cc above the transistors, CVCAS over M4, C2 and C3 in the right column with R1 and Rs. Wiring below the capacitors is met1 and met2.
- The IVOUT clamp and its copy stand right of their R1, above Rs, in one orientation. Their drains reach R1's head on metal2 over its right edge and their sources come down to its foot; one metal3 line, VCL, joins their gates. AC and AC_REPLICA leave the right edge as pins for the restorer.
- The reference replica is a second column right of the first, the same devices in the same orientation, with M4's copy held off below it and Cmd above it.
- Cc and Cb1 are four kit-sized units each (25 and 22.5 um squares), since the kit's MIM stops at 30 um.

In the other cells, the input pair of disc_input is common-centroid with a dummy at each end and its two loads side by side in one orientation; disc_stage's pair is drawn ABBA with end dummies; disc_hyst's cross pair is symmetric; the bias cell's PMOS mirror units, its NMOS reference pairs and its diodes are interleaved with dummies; d2c's pair and mirrors stand side by side in one orientation; clamp_bias's two reference units stand side by side, its PMOS mirror's halves share one n-well, and its copies of MR4 and RR4 are drawn at their sizes so that VCL follows VCAS.

In the restorer, whose two copies' offsets add to the threshold:

- The four sense devices (M1A, M1B and the copy's) stand in one row of 16 units of two fingers, A B B' A' A' B' B A twice, with a dummy at each end, so that every device's centroid is the row's centre. Their gate lines run over the row, VTHP, PRE, REFERENCE and VTHN from the bottom, all four as long as the longest.
- The forty R2 bars stand over the sense row right of the column, interleaved A B B A from the column outwards, so that the two chains share one centroid. The loads and the second loads stand in two groups over the column's devices, in the order A B B' A'. Every bar is in its own ring and in one orientation, with a dummy bar at each end of each group, and each is drawn by the kit's generator for its own width.
- The other devices stand in a column left of R2, the main copy left of the column's centre line and the copy mirrored to the right. From the bottom, its rows hold M3A and M3B with a dummy at the outer end and MT3, then M2B, M2A, MT2 and MT1, then MUP beside MPB, then M4B beside M4A in one orientation with MT4.
- The drains of the sense pairs and of the second pairs rise through the column to a channel of tracks under the loads, where the loads' feet come down. The gates of M2A, M2B, M4A and M4B hang on the second pairs' risers.
- AC and AC_REPLICA leave the first two R2 bars on neighbouring tracks and rise side by side at the centre line to M2B and MUP, so that the two routes nearly mirror each other. The extraction of `signoff run signoff/restorer.toml` (Magic, capacitance only) gives them 7.8 and 7.5 fF of wiring.

`signoff/channel.toml` takes every cell from its layout with capacitance extraction, so every channel bench simulates the extracted cells, joined by `spice/discriminator.spice` and `spice/channel.spice` with route estimates on the nets between them. `signoff/preamp_core.toml` holds the drawn core to DRC (KLayout deck and Magic's full rules), LVS, its extraction, its area and its one row, the input resistance of the core with the drawn bias, disc_stage and restorer. `signoff/discriminator.toml` holds bias, clamp_bias, disc_input, disc_stage, disc_hyst, d2c and restorer to the same checks, the first six to an area goal each, and to one row on the discriminator alone, its hysteresis at the five corners. `signoff/restorer.toml` holds the restorer to the same checks, to its area goal and to one row on the two copies alone, the time the main copy's PRE takes to settle within 1 mV after a 22 mV lobe above the baseline, at the five corners.

## Use

Two commands, from the repository's root. Each first makes a virtual environment under `build/venv` and installs `requirements.txt` into it, because a system's own python3 may refuse pip installs; on Debian that needs the python3-venv package.

```
make typical    # netlists the cells, draws every cell, runs the channel at typical and ends with a table of leading edge, width and PRE peak for each charge and input
make test       # the measurement library's tests and the channel symbol's netlist
```

`make signoff` runs the channel's sign-off, about an hour on 8 cores with every cell extracted (its rows took 54 min 4 s and its faults 220 s in the CI run of commit 2917f94, with the tests and the cells' sign-offs beside it; that whole `.ci/run` took 58 min 54 s and 436 minutes of CPU), and `signoff run signoff/preamp_core.toml` and `signoff run signoff/discriminator.toml` the drawn core's and the discriminator's, each within about two minutes. The discriminator's block bench runs with `signoff sim signoff/channel.toml disc_block --corner tt`. `make offset` runs the discriminator's trip point over 100 mismatch samples at ss_hot and ss_cold, outside CI (`doc/offset.rst`). The range bench (342, 400 and 450 fC, with the lowest levels of IVOUT and of the mirror drain) runs with `signoff sim signoff/channel.toml range --corner ss_hot`. `make study` reruns the shaping study behind the gain window (ideal shapers, no kit devices). `make noise-budget` runs the jitter bench at tt and ss_hot on the schematic and splits the noise by kind with the shaper model (datasheet, section Noise budget). `make rejection` runs the supply bench at the five corners and draws `doc/rejection.png`. `make supply-paths` ripples one group of VDD terminals at a time on a copy of the channel split by `alpd_timing/supply_split.py` from the schematic netlists, at ss_hot and tt, and fails unless all groups together give the built channel's transfer (Design failures, section Supply rejection). `make recovery` runs the recovery bench (30 fC at gaps of 100 down to 7 ns after 342 and 450 fC) at tt and ss_hot and draws `doc/recovery.png`. `make bias-tolerance` runs 30, 342 and 450 fC at 16, 20 and 24 uA of IBIAS at ss_hot and ff_cold. `make count-rate` runs 30 fC trains at 1e7, 3e7, 6e7, 1.2e8 and 2e8 per second at tt and ss_hot and draws the shift and the share of pulses that fire against the rate in `doc/count_rate.png`. `signoff run signoff/restorer.toml` holds the restorer cell alone.

`make model` compiles the Verilog-A model of the channel, `model/channel.va`, with OpenVAF into `build/model/channel.osdi`. The model bench, `signoff sim signoff/channel.toml model --corner tt`, runs the preamp and discriminator blocks on transistors, fits the model's parameters to them, and compares the model's leading edge and width with the transistor channel's over 30 to 342 fC. `make walk` runs the walk bench, which fits the walk correction on the model over 25 to 450 fC at 12 and 25 mV and applies it to the transistors at 25 mV; its residuals feed the datasheet's walk plot. The datasheet, `doc/datasheet.rst`, describes the model and the correction.

To place the channel in an xschem schematic, add the repository's `xschem` folder to `XSCHEM_LIBRARY_PATH` and place `channel.sym`. Its netlist includes the hand-written channel and discriminator and the cell netlists of `make cells`, as the datasheet describes under "Placing the channel in xschem".

## Tools

| tool | use |
|---|---|
| signoff | the project's sign-off; only a last line of SIGNOFF PASS is signed off, and SIGNOFF OPEN means that all that failed is listed in `signoff/pending` |
| ngspice | every bench |
| xschem | netlists the leaf cells into `build/cells`, and the test schematic that places the channel's symbol |
| Magic | draws every cell from the kit's generators into `build/layout` |
| OpenVAF | compiles the Verilog-A model into `build/model` |
| KLayout's Python module (`$PYTHON_EXE`) | plots the layout |
| sky130A under `PDK_ROOT` | devices, models and the standard cell that stands for the TDC input |
| Python 3 with venv, and numpy, scipy and pytest in `build/venv` | the measurement library `alpd_timing`, the model and walk fits, and their tests |
| matplotlib | the datasheet's curves, `doc/curves.py` |

`.ci/run` installs make and python3-venv where they are missing, makes `build/venv` with the packages of `requirements.txt`, builds the cells, the model and every layout, runs `make test` and then `signoff run` on each configuration in `signoff/`.

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | leaf cells: preamp_core, restorer, bias, clamp_bias, disc_input, disc_stage, disc_hyst, d2c; the channel's symbol |
| `spice/` | the levels above them: discriminator, channel |
| `layout/` | one Magic script a cell, the helpers they share, and the plot script |
| `benches/` | ngspice decks, one per bench, and the board they share; in `benches/model/` the block and channel decks that the model and walk benches run |
| `model/` | the Verilog-A model of the channel |
| `alpd_timing/` | measurement of leading edge, width, pulse count, noise and jitter, the bench post-processing, the model fit and the walk correction |
| `signoff/` | the configurations (channel, drawn core, discriminator, restorer), the copies of the locked limits and the pending list |
| `tests/` | the library's tests, their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | the datasheet, the design review, the design failures, the offset, crossings and curves records, the layout plots and the curves' plot script and plots |
