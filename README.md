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

Figures from one `signoff run signoff/channel.toml` on the schematics (no layout is drawn yet), with the kit's models at the four corners of the specification (tt; ss at 1.62 V and 85 C or 0 C; ff at 1.98 V and 0 C).

| figure | limit | tt | worst | worst corner | from |
|---|---|---|---|---|---|
| input resistance at 10 MHz | at most 80 ohm | 24.8 ohm | 27.2 ohm | ss_hot | schematic |
| FVF loop phase margin, sensor attached | at least 50 deg | 62.7 deg | 61.8 deg | ss_cold | schematic |
| jitter estimate at 100 fC | at most 30 ps rms | 22.6 ps | 24.4 ps | ss_hot, 2.1 ns edge | schematic |
| jitter estimate at 100 fC, stretch | at most 20 ps rms | 22.6 ps | 24.4 ps (missed) | ss_hot, 2.1 ns edge | schematic |
| jitter estimate at 30 fC | at most 80 ps rms | 43.8 ps | 48.9 ps | ss_hot, 2.1 ns edge | schematic |
| rms noise at PRE, 1 kHz to 10 GHz | | 0.99 mV | 0.98 mV | ss_hot | schematic |
| charges of 30, 75, 150, 342 fC firing once | 4 of 4 | 4 | 4 | every corner, sensor and injection | schematic |
| smallest width step from one charge to the next | at least 1 ps | 453 ps | 371 ps | ff_cold, injection | schematic |
| mismatch, one pulse on 30 fC | every sample | | 20 of 20 | ss_cold and ss_hot | schematic |
| mismatch, pulses in 200 ns at rest | none | | 0 | ss_cold and ss_hot | schematic |
| 30 fC 100 ns after 342 fC fires once | yes | yes | yes | every corner | schematic |
| its leading-edge shift | at most 500 ps | 40 ps | 99 ps | ss_hot | schematic |
| power at rest | at most 10 mW | 8.37 mW | | tt only | schematic |
| PRE peak at 30 fC, 2.1 ns edge (own row) | 40 to 60 mV | 46.6 mV | 43.3 mV | ff_cold | schematic |
| IVOUT headroom over 20 mismatch samples (own row) | at least 0 V | | 0.25 V | ff_cold | schematic |
| model against transistors, leading edge | at most 150 ps | | | | not built |
| walk residual, stretch | at most 100 ps | | | | not built |

The jitter figures are estimates, the integrated .noise at PRE divided by the slope of PRE where it crosses VTHN, as ngspice's devices are silent in a transient. The jitter bench also prints the jitter read where the discriminator trips (the threshold plus half the hysteresis, found by a copy of the discriminator on a slow ramp in the same run) and at the first pair's differential output (its own rms noise over its own slope at its zero crossing). At ss_hot with the 2.1 ns edge these are 49.7 and 51.8 ps at 30 fC, and 23.1 and 25.5 ps at 100 fC. The noisy bench runs the channel with a seeded white current at IN sized so that PRE carries the rms of .noise; it is an estimate of the same kind.

At typical the channel gives these leading edges (from the start of the charge) and widths, read at the buffer output at VDD/2, with the sensor at the 2.1 ns edge:

| charge | PRE peak | leading edge | width |
|---|---|---|---|
| 30 fC | 46.6 mV | 4.23 ns | 3.11 ns |
| 75 fC | 114 mV | 3.30 ns | 4.85 ns |
| 150 fC | 222 mV | 2.85 ns | 5.66 ns |
| 342 fC | 448 mV | 2.44 ns | 6.23 ns |

The test injection must only step up during a run: a step that falls back within a few nanoseconds injects the opposite charge and fires the channel a second time.

Every figure that is not met, and every part not built yet, stands in `signoff/pending`, which CI prints.

## Use

Two commands, from the repository's root:

```
make typical    # netlists the cells, runs the channel at typical and prints leading edge and width for each charge
make test       # the measurement library's tests
```

`make signoff` runs the whole sign-off, which takes about three minutes on 8 cores. The discriminator's block bench runs with `signoff sim signoff/channel.toml disc_block --corner tt`. `make study` reruns the shaping study behind the gain window (ideal shapers, no kit devices).

## Tools

| tool | use |
|---|---|
| signoff | the project's sign-off; only a last line of SIGNOFF PASS is signed off, and SIGNOFF OPEN means that all that failed is listed in `signoff/pending` |
| ngspice | every bench |
| xschem | netlists the leaf cells into `build/cells` |
| sky130A under `PDK_ROOT` | devices, models and the standard cell that stands for the TDC input |
| Python 3 with numpy and pytest | the measurement library `alpd_timing` and its tests |

`.ci/run` installs the Python packages from `requirements.txt`, builds the cells, runs `make test` and then `signoff run` on each configuration in `signoff/`.

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | leaf cells: preamp_core, bias, disc_stage, disc_hyst, d2c |
| `spice/` | the levels above them: discriminator, channel |
| `benches/` | ngspice decks, one per bench, and the board they share |
| `alpd_timing/` | measurement of leading edge, width, pulse count, noise and jitter, and the bench post-processing |
| `signoff/` | the configuration, the copy of the locked limits and the pending list |
| `tests/` | the library's tests and their inputs in `tests/cases/` |
| `doc/` | the design review and the design failures |
