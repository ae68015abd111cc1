# alpd-timing-channel

A single-channel leading-edge timing front end for one pixel of a silicon avalanche photodiode array, in SKY130 at 1.8 V. It turns the current pulse of a 10 pF sensor into a CMOS pulse whose rising edge marks the arrival time and whose width grows with the charge, and it feeds the pixel's time-to-digital converter. It follows the front end of "An ultrafast front-end ASIC for APD array detectors in X-ray time-resolved experiments", section 2.

```
            VTHP                 VTHN
             |                    |
 IN ---[ preamp_core ]--- PRE ---[ discriminator ]--- HITP/HITN ---[ d2c ]--- HIT ---> buf_2 (TDC input, in the benches)
   FVF M1/M2, Rc-Cc at Y,         4 x disc_stage
   1:6 mirror M3, cascode M4      + disc_hyst on stage 3
   into R1 || C2, C1/R2, Rs/C3
             ^                    ^                                   ^
             +----------- bias (IBIAS 20 uA in) ----------------------+
```

The input is a flipped voltage follower (common-gate M1, shunt M2) of about 25 ohm, compensated for the sensor's 10 pF by Rc and Cc at its inner node. An NMOS mirror of gain 6 copies M2's current through the cascode M4 into R1, and the pulse is AC-coupled to a baseline at VTHP and shaped by two poles near 1 ns. The discriminator is four resistively loaded NMOS pairs with standard-Vt clamp diodes and a cross-coupled hysteresis pair on the outputs of stage 3 (4.0 to 5.5 mV input-referred at every corner and crossing), and it fires while PRE is below VTHN, so the threshold is VTHP minus VTHN (25 mV unless stated).

## Results

Figures from `signoff sim signoff/channel.toml BENCH` runs of each bench on the schematics (no layout is drawn yet), with the kit's models at the five corners of the configuration (tt; ss at 1.62 V, high passives, 85 C or 0 C; ff at 1.98 V, low passives, 0 C; ff at 1.62 V, low passives, 85 C).

| figure | limit | tt | worst | worst corner | from |
|---|---|---|---|---|---|
| input resistance at 10 MHz | at most 80 ohm | 25.3 ohm | 30.5 ohm | ff_hot | schematic |
| FVF loop phase margin, sensor attached | at least 50 deg | 63.4 deg | 62.5 deg | ss_cold | schematic |
| jitter estimate at 100 fC | at most 30 ps rms | 22.3 ps | 24.3 ps | ff_hot, 2.1 ns edge | schematic |
| jitter estimate at 100 fC, stretch | at most 20 ps rms | 22.3 ps | 24.3 ps (missed) | ff_hot, 2.1 ns edge | schematic |
| jitter estimate at 30 fC | at most 80 ps rms | 42.9 ps | 50.0 ps | ff_hot, 2.1 ns edge | schematic |
| rms noise at PRE, 1 kHz to 10 GHz | | 1.03 mV | 1.08 mV | ff_hot | schematic |
| charges of 30, 75, 150, 342 fC firing once | 4 of 4 | 4 | 4 | every corner, sensor and injection | schematic |
| smallest width step from one charge to the next | at least 1 ps | 494 ps | 365 ps | ff_cold, injection | schematic |
| mismatch, one pulse on 30 fC | every sample | | 20 of 20 | ss_cold and ss_hot | schematic |
| mismatch, pulses in 200 ns at rest | none | | 0 | ss_cold and ss_hot | schematic |
| 30 fC 100 ns after 342 fC fires once | yes | yes | yes | every corner | schematic |
| its leading-edge shift | at most 500 ps | 37 ps | 100 ps | ss_hot | schematic |
| power at rest | at most 10 mW | 8.36 mW | | tt only | schematic |
| PRE peak at 30 fC, 2.1 ns edge (own row) | 40 to 60 mV | 49.6 mV | 43.4 mV | ff_hot | schematic |
| smallest width step from 342 to 400 to 450 fC (own row) | at least 1 ps | 60 ps | 42 ps | ff_cold | schematic |
| IVOUT headroom over 20 mismatch samples (own row) | at least 0 V | | 0.07 V | ff_cold | schematic |
| model against transistors, leading edge | at most 150 ps | | | | not built |
| walk residual, stretch | at most 100 ps | | | | not built |

The jitter figures are estimates, the integrated .noise at PRE divided by the slope of PRE where it crosses VTHN, as ngspice's devices are silent in a transient. The jitter bench also prints the jitter read where the discriminator trips (the threshold plus half the hysteresis, found by a copy of the discriminator on a slow ramp in the same run) and at the first pair's differential output (its own rms noise over its own slope at its zero crossing). At ss_hot with the 2.1 ns edge these are 49.7 and 51.8 ps at 30 fC, and 23.1 and 25.5 ps at 100 fC. The noisy bench runs the channel with a seeded white current at IN sized so that PRE carries the rms of .noise; it is an estimate of the same kind.

At typical the channel gives these leading edges (from the start of the charge) and widths, read at the buffer output at VDD/2, with the sensor at the 2.1 ns edge:

| charge | PRE peak | leading edge | width |
|---|---|---|---|
| 30 fC | 49.6 mV | 4.16 ns | 3.32 ns |
| 75 fC | 124 mV | 3.26 ns | 5.02 ns |
| 150 fC | 250 mV | 2.82 ns | 5.83 ns |
| 342 fC | 564 mV | 2.42 ns | 6.41 ns |

## Layout of the preamp core

The preamp core is drawn by `layout/preamp_core.tcl` (`make layout`, a few seconds) from the kit's own Magic generators, and `make layout-png` plots it into `doc/preamp_core_layout.png`. The core measures 17,635 um2 (about 141 x 125 um).

- The mirror row is dummy, M3A to M3C, M2, M3D to M3F, dummy, on one pitch, each unit above its own 200 ohm source resistor. M1 sits right above M2, so IN runs straight up from M2's drain into M1's source strap.
- IB1's 5 fingers of 22 um are spread among IB2's 27 in one PMOS row (slots 3, 9, 16, 22 and 28 of 32) with a dummy at each end, and the cascodes (5 and 27 units of two 20 um fingers) follow the same order in the row below, so the 5.4 ratio shares one gradient.
- Cb1 lies over the mirror row, Cbp and C1 over the current sources, Cc above the transistors, C2 and C3 in the right column with R1, R2 and Rs. Wiring below the capacitors is met1 and met2.
- Cc and Cb1 are four kit-sized units each (25 and 22.5 um squares), since the kit's MIM stops at 30 um.
- Every size is a variable at the top of the script and every position follows from them.

`signoff/preamp_core.toml` holds the drawn core to DRC (KLayout deck and Magic's full rules), LVS and its extraction, with bias and disc_stage taken from their schematics in its bench. `signoff/channel.toml` takes the core from its layout with capacitance extraction, so every channel bench simulates the extracted core. Figures from `signoff sim` on the extracted core, beside the schematic without wire loads:

| figure | corner | extracted core | schematic |
|---|---|---|---|
| input resistance at 10 MHz (zin) | ss_hot | 25.4 ohm | 26.9 ohm |
| FVF loop phase margin (loop) | ss_cold | 65.0 deg | 61.5 deg |
| loop crossover (loop) | ss_cold | 183 MHz | 198 MHz |
| PRE peak at 30 fC, sensor (sweep) | tt | 43.5 mV | 47.8 mV |
| PRE peak at 30 fC, sensor (sweep) | ff_cold | 40.5 mV | |
| PRE peak at 30 fC, sensor (sweep) | ff_hot | 33.7 mV | 37.0 mV |
| input resistance of the core alone (zin_core) | tt, ss_hot, ss_cold, ff_cold, ff_hot | 23.2, 25.4, 20.7, 24.5, 30.4 ohm | |

The extraction puts about 130 fF from IVOUT to the supplies and MD (M4's own straps, C1's bottom plate over the current sources, the route to R1), which takes about 9% off the PRE peak at every corner.

The test injection must only step up during a run: a step that falls back within a few nanoseconds injects the opposite charge and fires the channel a second time.

Every figure that is not met, and every part not built yet, stands in `signoff/pending`, which CI prints.

## Use

Two commands, from the repository's root:

```
make typical    # netlists the cells, draws the core, runs the channel at typical and prints leading edge and width for each charge
make test       # the measurement library's tests
```

`make signoff` runs the whole sign-off, which takes about three minutes on 8 cores. The discriminator's block bench runs with `signoff sim signoff/channel.toml disc_block --corner tt`. The range bench (342, 400 and 450 fC, with the lowest levels of IVOUT and of the mirror drain) runs with `signoff sim signoff/channel.toml range --corner ss_hot`. `make study` reruns the shaping study behind the gain window (ideal shapers, no kit devices).

## Tools

| tool | use |
|---|---|
| signoff | the project's sign-off; only a last line of SIGNOFF PASS is signed off, and SIGNOFF OPEN means that all that failed is listed in `signoff/pending` |
| ngspice | every bench |
| xschem | netlists the leaf cells into `build/cells` |
| Magic | draws the preamp core from the kit's generators into `build/layout` |
| KLayout's Python module (`$PYTHON_EXE`) | plots the layout |
| sky130A under `PDK_ROOT` | devices, models and the standard cell that stands for the TDC input |
| Python 3 with numpy and pytest | the measurement library `alpd_timing` and its tests |

`.ci/run` installs the Python packages from `requirements.txt`, builds the cells and the core's layout, runs `make test` and then `signoff run` on each configuration in `signoff/`.

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | leaf cells: preamp_core, bias, disc_stage, disc_hyst, d2c |
| `spice/` | the levels above them: discriminator, channel |
| `layout/` | the Magic script that draws the preamp core, and the plot script |
| `benches/` | ngspice decks, one per bench, and the board they share |
| `alpd_timing/` | measurement of leading edge, width, pulse count, noise and jitter, and the bench post-processing |
| `signoff/` | the configurations (channel and drawn core), the copies of the locked limits and the pending list |
| `tests/` | the library's tests, their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | the design review, the design failures and the layout plot |
