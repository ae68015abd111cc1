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
   brought it to 36 to 40 mV. The window of 40 to 60 mV is still open.

M4 in triode at ss_hot
   R1 of 1.93 kohm left IVOUT at 0.55 V at ss_hot, and the peak fell there.
   We set R1 to 1.85 kohm and grew the mirror units from 20/0.3 to 28/0.42,
   which cut the sigma of M4's current from 34 to about 26 uA.

IVOUT floor under mismatch
   In 20 samples at ss_hot the lowest IVOUT was 0.46 V, where M4 leaves
   saturation. The spread comes from M2's mismatch copied six times into
   M4's current. Open; the row ``ivout_window`` covers it.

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
