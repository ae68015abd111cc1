# alpd-timing-channel

A single-channel leading-edge timing front end for one pixel of a silicon avalanche photodiode array, in SKY130 at 1.8 V. It turns the current pulse of a 10 pF sensor into a CMOS pulse whose rising edge marks the arrival time and whose width grows with the charge, and it feeds the pixel's time-to-digital converter. It follows the front end of "An ultrafast front-end ASIC for APD array detectors in X-ray time-resolved experiments", section 2.

```
            VTHP                 VTHN
             |                    |
 IN ---[ preamp_core ]--- PRE ---[ discriminator ]--- HITP/HITN ---[ d2c ]--- HIT ---> buf_2 (TDC input, in the benches)
   FVF M1/M2, Rc-Cc at Y,         4 x disc_stage
   1:6 mirror M3, cascode M4      + disc_hyst on stage 2
   into R1 || C2, C1/R2, Rs/C3
             ^                    ^                                   ^
             +----------- bias (IBIAS 20 uA in) ----------------------+
```

The input is a flipped voltage follower (common-gate M1, shunt M2) of about 14 ohm, compensated for the sensor's 10 pF by Rc and Cc at its inner node. An NMOS mirror of gain 6 copies M2's current through the cascode M4 into R1, and the pulse is AC-coupled to a baseline at VTHP and shaped by poles near 1 ns. The discriminator is four resistively loaded NMOS pairs with clamp diodes and a cross-coupled hysteresis pair, and it fires while PRE is below VTHN, so the threshold is VTHP minus VTHN (25 mV unless stated).

## Results

Figures from `signoff run signoff/channel.toml` on the schematics (no layout yet), with the kit's models at the corners of the specification. A dash marks a figure that has no bench yet.

RESULTS_TABLE

Every figure that is not met, and every part not built yet, stands in `signoff/pending`, which CI prints.

## Use

Two commands, from the repository's root:

```
make typical    # netlists the cells, runs the channel at typical and prints leading edge and width for each charge
make test       # the measurement library's tests
```

`make signoff` runs the whole sign-off, which takes several minutes. `make study` reruns the shaping study behind the gain window (ideal shapers, no kit devices).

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
