# alpd-timing-channel

A single-channel leading-edge timing front end for one pixel of a silicon avalanche photodiode array, in SKY130 at 1.8 V. It turns the current pulse of a 10 pF sensor into a CMOS pulse whose rising edge marks the arrival time and whose width grows with the charge, and it feeds the pixel's time-to-digital converter. It follows the front end of "An ultrafast front-end ASIC for APD array detectors in X-ray time-resolved experiments", section 2.

```
            VTHP   VTHN
            |      |
IN ---[ preamp_core ]--- PRE -------[ discriminator ]--- HITP/HITN ---[ d2c ]--- HIT ---> buf_2 (TDC input, in the benches)
  FVF M1/M2, Rc-Cc at Y,  REFERENCE --[               ]
  1:6 mirror M3, cascode M4           disc_input, 3 x disc_stage
  into R1 || C2, C1/R2, Rs/C3         + disc_hyst on stage 3
  replica of R1 to C3 from VTHN
            ^                           ^                                   ^
            +----------- bias (IBIAS 20 uA in) -----------------------------+
```

The input is a flipped voltage follower (common-gate M1, shunt M2) of about 25 ohm, compensated for the sensor's 10 pF by Rc and Cc at its inner node. An NMOS mirror of gain 6 copies M2's current through the cascode M4 into R1, and the pulse is AC-coupled to a baseline at VTHP and shaped by two poles near 1 ns. The discriminator is four resistively loaded NMOS pairs with standard-Vt clamp diodes and a cross-coupled hysteresis pair on the outputs of stage 3 (3.9 to 4.8 mV input-referred at the five corners), and it fires while PRE is below REFERENCE, so the threshold is VTHP minus VTHN (25 mV unless stated). REFERENCE is VTHN carried through a replica of R1, C2, C1, R2, Rs and C3 inside the core, so supply ripple and ripple common to VTHP and VTHN reach both inputs of the first pair alike.

## Results

All figures below come from one run of `.ci/run` on a clean clone of commit 7e002a2, with an empty HOME and only the system's paths, which took 25 min 9 s on 8 cores. pytest passed 217 tests. The channel's sign-off ended SIGNOFF OPEN, on the seven rows of `signoff/pending` that its specification part holds (supply rejection, the converter's release change, the width step above 342 fC and the four recovery rows), and the drawn core's and the discriminator's ended SIGNOFF PASS. Both planted faults of the channel were caught. Every row figure that the run of 97584fc also made is equal to it. The runs use the kit's models at the five corners of the configuration (tt; ss at 1.62 V with high passives at 85 C and 0 C; ff at 1.98 V, 0 C, low passives; ff at 1.62 V, 85 C, low passives). Every cell is its extracted layout (Magic, capacitance only), joined with route estimates; only the buffer standing in for the load is the kit's netlist, so signoff's table calls every row "met on the schematic", and we write "extracted".

| figure | limit | tt | worst | worst corner | from |
|---|---|---|---|---|---|
| input resistance at 10 MHz | at most 80 ohm | 24.6 ohm | 29.9 ohm | ff_hot | extracted |
| FVF loop phase margin, sensor attached | at least 50 deg | 70.2 deg | 69.2 deg | ss_cold | extracted |
| jitter estimate at 100 fC, 0.8 / 2.1 ns edge | at most 30 ps rms | 10.1 / 18.9 ps | 12.5 / 21.3 ps | ss_hot | extracted |
| jitter estimate at 100 fC, stretch | at most 20 ps rms | 18.9 ps | 21.3 ps (missed) | ss_hot, 2.1 ns edge | extracted |
| jitter estimate at 30 fC, 0.8 / 2.1 ns edge | at most 80 ps rms | 22.7 / 40.9 ps | 29.8 (ss_hot) / 50.3 ps (ff_hot) | | extracted |
| rms noise at PRE less REFERENCE, 1 kHz to 10 GHz | | 0.80 mV | 0.85 mV | ss_hot | extracted |
| charges of 30, 75, 150, 342 fC firing once | 4 of 4 | 4 | 4 | every corner, sensor and injection | extracted |
| smallest width step from one charge to the next | at least 1 ps | 394 ps | 292 ps | tt, injection | extracted |
| mismatch, one pulse on 30 fC | every sample | | 20 of 20 | ss_cold and ss_hot | extracted |
| mismatch, pulses in 200 ns at rest | none | | 0 | ss_cold and ss_hot | extracted |
| 30 fC 100 ns after 342 fC fires once | yes | yes | yes | every corner | extracted |
| its leading-edge shift | at most 500 ps | 113 ps | 249 ps | ss_hot | extracted |
| 30 fC 20 ns after 342 fC fires once (own row) | yes | no (missed) | no (missed) | every corner | extracted |
| 30 fC 20 ns after 450 fC fires once (own row) | yes | no (missed) | no (missed) | every corner | extracted |
| their leading-edge shifts (own rows) | at most 500 ps | not measured | not measured | every corner | extracted |
| shortest gap after 342 / 450 fC at which 30 fC fires | | 70 / 70 ns | 70 / 70 ns | every corner but ff_cold after 342 fC (50 ns) | extracted |
| power at rest | at most 10 mW | 8.71 mW | | tt only | extracted |
| PRE peak at 30 fC, 2.1 ns edge (own row) | 40 to 60 mV | 50.3 mV | 42.2 mV | ff_hot | extracted |
| hysteresis, input-referred (own row) | 3 to 8 mV | 4.46 mV | 3.89 mV | ss_cold | extracted |
| trip point's sigma over 20 mismatch samples (own row) | at most 1.5 mV | | 1.11 mV | ss_hot | extracted |
| pulses at rest with seeded noise (own row) | none | | 0 | ff_hot and ss_hot, five parts | extracted |
| 30 fC pulses firing once in seeded noise (own row) | 2 of 2 in each of five parts | | 2 | ff_hot and ss_hot | extracted |
| IVOUT headroom over 20 mismatch samples (own row) | at least 0 V | | 0.13 V | ff_cold, sample 8 | extracted |
| smallest width step from 342 to 400 to 450 fC (own row) | at least 1 ps | -1.9 ps (missed) | -14.4 ps (missed) | ss_hot | extracted |
| pulses on a 30 mV, 1 ns step of VDD, no charge (own row) | none | 0 | 0 | every corner | extracted |
| VDD to PRE less REFERENCE, 1 to 200 MHz (own row) | at most 0.1 | 0.136 | 0.343 (missed) | ss_hot | extracted |
| VTHP and VTHN together to PRE less REFERENCE, 1 to 200 MHz (own row) | at most 0.1 | 0.012 | 0.014 | ff_hot | extracted |
| converter's smallest Vds less Vdsat (own row) | at least 0 V | 0.22 V | 0.054 V | ss_hot | extracted |
| change of release less fire, 45 to 600 mV (own row) | at most 150 ps | 302 ps (missed) | 364 ps (missed) | ss_hot | extracted |
| the same for the converter alone (own row) | at most 50 ps | 11.8 ps | 17.4 ps | ss_cold | extracted |
| input resistance of the core with its bias (preamp_core) | at most 80 ohm | 24.6 ohm | 29.9 ohm | ff_hot | extracted |
| model against transistors, largest leading-edge difference, 30 to 342 fC | at most 150 ps | 36.4 ps | | tt only | model and extracted |
| model against transistors, largest width difference, 30 to 342 fC | | 361 ps | | tt only | model and extracted |
| walk residual after correction, 25 to 450 fC at 12 and 25 mV, stretch | at most 100 ps | 27.1 ps | | tt only | model |
| walk residual on the transistors at 25 mV with the model's correction, 30 to 342 fC | | 300 ps | | tt only | extracted, not fitted |

The jitter figures are estimates, the integrated .noise at the first pair's input (PRE less REFERENCE) divided by the slope of that difference where it crosses zero, as ngspice's devices are silent in a transient. The jitter bench also prints the jitter read where the discriminator trips (the threshold plus half the hysteresis, found by a copy of the discriminator on a slow ramp in the same run) and at the first pair's differential output (its own rms noise over its own slope at its zero crossing):

| corner, 2.1 ns edge | 30 fC at threshold | at trip point | at first pair | 100 fC at threshold | at trip point | at first pair |
|---|---|---|---|---|---|---|
| tt | 40.9 ps | 41.7 ps | 42.4 ps | 18.9 ps | 18.0 ps | 19.6 ps |
| ss_hot | 46.7 ps | 47.7 ps | 49.0 ps | 21.3 ps | 20.2 ps | 22.2 ps |
| ff_hot | 50.3 ps | 54.4 ps | 52.8 ps | 20.2 ps | 19.1 ps | 20.9 ps |

The noise budget behind these figures, split into series and parallel noise with the shaping that minimises the jitter and what 20 ps would need, is in the datasheet, section Noise budget (`make noise-budget`, schematic).

The noisy bench is an estimate too. One seeded white current at IN, shaped by the channel, stands in for the noise of every device, and its density is sized in the run from .noise so that PRE carries the integrated .noise figure. It runs in five parts of two pulses, side by side; the seed is the run's, so every part draws the same noise, and each part starts its pulses 20 ns after the one before so that the ten pulses meet other stretches of it. Its transient rms at PRE (0.84 mV at ff_hot, 0.91 mV at ss_hot, against 0.79 and 0.85 mV from .noise) is read over 180 ns at rest. The two leading edges of a part differ by 15 to 125 ps at ff_hot and 10 to 112 ps at ss_hot (standard deviation of each pair), too few pulses for a jitter figure.

At typical the channel gives these leading edges (from the start of the charge) and widths, read at the buffer output at VDD/2, with the sensor at the 2.1 ns edge:

| charge | PRE peak | leading edge | width |
|---|---|---|---|
| 30 fC | 50.3 mV | 5.11 ns | 4.13 ns |
| 75 fC | 131 mV | 4.03 ns | 6.45 ns |
| 150 fC | 255 mV | 3.54 ns | 7.43 ns |
| 342 fC | 613 mV | 3.11 ns | 7.83 ns |
| 400 fC | | | 7.84 ns |
| 450 fC | | | 7.88 ns |

The 400 and 450 fC widths come from the range bench, whose own 342 fC pulse is 7.85 ns wide. Above 342 fC M4 leaves saturation (IVOUT falls to 0.39 V at tt and 0.38 V at ss_hot at 450 fC), and since the discriminator's first pair grew its gates pull REFERENCE along, so the width no longer rises with charge there: from 342 to 400 fC it falls by 1.9 ps at tt and by 14.4 ps at ss_hot (Design failures, section Width above 342 fC).

The recovery bench fires 30 fC at gaps of 100 down to 7 ns after 342 and 450 fC. The lobe that follows a large charge stands 44 to 58 mV above rest 20 ns after 342 fC and 55 to 72 mV after 450 fC, against the 42 mV that 30 fC swings, so no 30 fC pulse closer than 70 ns fires, but for 50 ns after 342 fC at ff_cold. Our four rows at 20 ns stay in `signoff/pending` with these figures (datasheet, section Recovery after a large charge; Design failures, section Recovery after a large charge).

The supply bench steps VDD by 30 mV with no charge and takes the transfers from VDD and from ripple common to VTHP and VTHN to the first pair's input. No step fires HIT at any corner, and the reference transfer is 0.014 at most. The supply transfer misses our own 0.1 at four corners (0.136 at tt, 0.343 at ss_hot, 0.194 at ss_cold, 0.259 at ff_hot; 0.098 at ff_cold), largest near 200 MHz, because the change of IB1 and IB2 with VDD cancels at MD only where the FVF loop has gain (datasheet, section Supply and reference rejection, and `doc/rejection.png`). IBIAS is characterised from 16 to 24 uA (datasheet, section Bias current tolerance).

The converter is saturated at every corner, at rest and while firing. Its own change of release less fire from 45 to 600 mV is 6 to 17 ps, but the discriminator's fire delay falls with overdrive while its release holds, so the chain's change is 271 to 364 ps against 150 ps (Design failures, section Converter).

The test injection must only step up during a run: a step that falls back within a few nanoseconds injects the opposite charge and fires the channel a second time.

The crossings of the specification's ranges that the five corners leave out are run by `make crossings`, outside CI, and recorded in `doc/crossings.rst` (commit 04f81b3). Every figure there is met; the lowest 30 fC PRE peak is 42.4 mV, at ss_hot_low.

The datasheet's curves (width, leading edge and jitter estimate from 25 to 450 fC at both sensor edges, tt, extracted core) are run by `make curves`, outside CI, drawn by `make curves-png` and recorded in `doc/curves.rst`.

The model and walk rows come from the model and walk benches, which fit the Verilog-A model's parameters from block runs on transistors in the same run (see Use). The datasheet, `doc/datasheet.rst`, gives every row's minimum, typical and maximum over the corners, the fitted parameters and the curves.

Every figure that is not met, and every part not built yet, stands in `signoff/pending`, which CI prints.

## Layout

![preamp core layout](doc/preamp_core_layout.png)

![bias, disc_input, disc_stage, disc_hyst and d2c](doc/cells_layout.png)

Every cell is drawn by its own Magic script under `layout/` from the kit's own generators, and `make layout` builds each in its own folder under `build/layout`. The scripts share the helpers in `layout/devices.tcl` that place a kit device and read its terminals back, and draw vias, straps and pins. Every size is a variable at the top of its script and every position follows from them. The plots are generated by `layout/plot.py` (`make layout-png`) from the built GDS.

| cell | size | area |
|---|---|---|
| preamp_core | 171.0 x 125.5 um | 21,458 um2 |
| bias | 34.8 x 74.3 um | 2,582 um2 |
| disc_input | 86.0 x 34.5 um | 2,968 um2 |
| disc_stage | 32.0 x 29.5 um | 944 um2 |
| disc_hyst | 21.4 x 14.0 um | 301 um2 |
| d2c | 25.5 x 37.0 um | 943 um2 |

In the preamp core:

- The mirror row is dummy, M3A to M3C, M2, M3D to M3F, dummy, on one pitch, each unit above its own 200 ohm source resistor. M1 sits right above M2, so IN runs straight up from M2's drain into M1's source strap.
- IB1's 5 fingers of 22 um are spread among IB2's 28 in one PMOS row with a dummy at each end, and the cascodes (fingers of 20 um) follow the same order in the row below, so the 5.6 ratio that sets M4's current shares one gradient.
- Each of those 33 fingers stands on its own 1 kohm source resistor (W 1.41, L 3.41), drawn in one row above its finger in the same order, with a dummy unit at each end.
- M1's gate line runs through RFB1, a 100 kohm bar up the left edge, into Cb1.
- Cb1 lies over the mirror row, Cbp and C1 over the current sources, Cc above the transistors, C2 and C3 in the right column with R1, R2 and Rs. Wiring below the capacitors is met1 and met2.
- The reference replica is a second column right of the first, the same devices in the same orientation, with M4's copy held off below it and Cmd above it.
- Cc and Cb1 are four kit-sized units each (25 and 22.5 um squares), since the kit's MIM stops at 30 um.

In the other cells, the input pair of disc_input is common-centroid with a dummy at each end and its two loads side by side in one orientation; disc_stage's pair is drawn ABBA with end dummies; disc_hyst's cross pair is symmetric; the bias cell's PMOS mirror units, its NMOS reference pairs and its diodes are interleaved with dummies; d2c's pair and mirrors stand side by side in one orientation.

`signoff/channel.toml` takes every cell from its layout with capacitance extraction, so every channel bench simulates the extracted cells, joined by `spice/discriminator.spice` and `spice/channel.spice` with route estimates on the nets between them. `signoff/preamp_core.toml` holds the drawn core to DRC (KLayout deck and Magic's full rules), LVS, its extraction, its area and its one row, the input resistance of the core with the drawn bias and disc_stage. `signoff/discriminator.toml` holds bias, disc_input, disc_stage, disc_hyst and d2c to the same checks, to an area goal each, and to one row on the discriminator alone, its hysteresis at the five corners.

## Use

Two commands, from the repository's root. Each first makes a virtual environment under `build/venv` and installs `requirements.txt` into it, because a system's own python3 may refuse pip installs; on Debian that needs the python3-venv package.

```
make typical    # netlists the cells, draws every cell, runs the channel at typical and ends with a table of leading edge, width and PRE peak for each charge and input
make test       # the measurement library's tests and the channel symbol's netlist
```

`make signoff` runs the channel's sign-off, about 22 minutes on 8 cores with every cell extracted (its rows took 20 min 37 s and its faults 84 s in the CI run of commit 7e002a2, whose whole `.ci/run` took 25 min 9 s), and `signoff run signoff/preamp_core.toml` and `signoff run signoff/discriminator.toml` the drawn core's and the discriminator's, each under a minute. The discriminator's block bench runs with `signoff sim signoff/channel.toml disc_block --corner tt`. `make offset` runs the discriminator's trip point over 100 mismatch samples at ss_hot and ss_cold, outside CI (`doc/offset.rst`). The range bench (342, 400 and 450 fC, with the lowest levels of IVOUT and of the mirror drain) runs with `signoff sim signoff/channel.toml range --corner ss_hot`. `make study` reruns the shaping study behind the gain window (ideal shapers, no kit devices). `make noise-budget` runs the jitter bench at tt and ss_hot on the schematic and splits the noise by kind with the shaper model (datasheet, section Noise budget). `make rejection` runs the supply bench at the five corners and draws `doc/rejection.png`. `make supply-paths` ripples one group of VDD terminals at a time on a copy of the channel split by `alpd_timing/supply_split.py` from the schematic netlists, at ss_hot and tt, and fails unless all groups together give the built channel's transfer (Design failures, section Supply rejection). `make recovery` runs the recovery bench (30 fC at gaps of 100 down to 7 ns after 342 and 450 fC) at tt and ss_hot and draws `doc/recovery.png`. `make bias-tolerance` runs 30, 342 and 450 fC at 16, 20 and 24 uA of IBIAS at ss_hot and ff_cold.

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
| `xschem/` | leaf cells: preamp_core, bias, disc_input, disc_stage, disc_hyst, d2c; the channel's symbol |
| `spice/` | the levels above them: discriminator, channel |
| `layout/` | one Magic script a cell, the helpers they share, and the plot script |
| `benches/` | ngspice decks, one per bench, and the board they share; in `benches/model/` the block and channel decks that the model and walk benches run |
| `model/` | the Verilog-A model of the channel |
| `alpd_timing/` | measurement of leading edge, width, pulse count, noise and jitter, the bench post-processing, the model fit and the walk correction |
| `signoff/` | the configurations (channel, drawn core, discriminator), the copies of the locked limits and the pending list |
| `tests/` | the library's tests, their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | the datasheet, the design review, the design failures, the offset, crossings and curves records, the layout plots and the curves' plot script and plots |
