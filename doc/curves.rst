Datasheet curves
================

The datasheet's curves of output width, leading edge and jitter against
charge come from a longer sweep than the channel's benches run. The curves
bench puts twelve charges from 25 to 450 fC on the sensor input, one every
100 ns, and runs a .noise at PRE as the jitter bench does. ``make curves``
runs it outside CI at tt, once for each sensor edge, and ``make
curves-png`` draws the plots from its tables.

What was run
------------

- ``make curves`` on commit 61c647a, which ran ``signoff sim
  benches/curves.toml curves --corner tt --at edge=0.8n`` and the same at
  ``edge=2.1n``, side by side on one core each. The 0.8 ns run took 187 s
  and the 2.1 ns run 176 s.
- The preamp core is its extracted layout (Magic, capacitance only) and the
  other cells are their schematics, as in the channel's configuration.
- Only tt was run. The other corners and the crossings were not.

Figures
-------

Leading edge is read at the buffer output at VDD/2 from the start of the
charge, and width at the same level. PRE peak is the depth of the pulse
below the baseline just before it. The jitter is an estimate, the rms of
.noise at PRE from 1 kHz to 10 GHz (1.06 mV at both edges) over the slope
of PRE where it crosses VTHN on that pulse, as in the jitter rows. Each
charge gave exactly one output pulse.

.. list-table::
   :header-rows: 2

   * - Charge
     - 0.8 ns edge
     -
     -
     -
     - 2.1 ns edge
     -
     -
     -
   * -
     - Lead
     - Width
     - PRE peak
     - Jitter
     - Lead
     - Width
     - PRE peak
     - Jitter
   * - 25 fC
     - 2.97 ns
     - 2.89 ns
     - 52.6 mV
     - 27.8 ps
     - 4.39 ns
     - 2.88 ns
     - 42.4 mV
     - 52.4 ps
   * - 30 fC
     - 2.82 ns
     - 3.22 ns
     - 63.2 mV
     - 23.7 ps
     - 4.13 ns
     - 3.36 ns
     - 50.9 mV
     - 43.8 ps
   * - 40 fC
     - 2.62 ns
     - 3.66 ns
     - 84.3 mV
     - 19.3 ps
     - 3.79 ns
     - 3.99 ns
     - 67.8 mV
     - 35.6 ps
   * - 50 fC
     - 2.50 ns
     - 3.96 ns
     - 105 mV
     - 16.9 ps
     - 3.58 ns
     - 4.39 ns
     - 84.7 mV
     - 31.3 ps
   * - 75 fC
     - 2.30 ns
     - 4.41 ns
     - 159 mV
     - 13.8 ps
     - 3.26 ns
     - 5.00 ns
     - 127 mV
     - 25.8 ps
   * - 100 fC
     - 2.19 ns
     - 4.67 ns
     - 212 mV
     - 12.1 ps
     - 3.07 ns
     - 5.36 ns
     - 170 mV
     - 22.8 ps
   * - 150 fC
     - 2.05 ns
     - 4.96 ns
     - 320 mV
     - 10.5 ps
     - 2.83 ns
     - 5.77 ns
     - 257 mV
     - 19.6 ps
   * - 200 fC
     - 1.97 ns
     - 5.12 ns
     - 426 mV
     - 9.4 ps
     - 2.68 ns
     - 5.99 ns
     - 343 mV
     - 17.5 ps
   * - 250 fC
     - 1.91 ns
     - 5.23 ns
     - 524 mV
     - 8.6 ps
     - 2.58 ns
     - 6.14 ns
     - 429 mV
     - 16.1 ps
   * - 342 fC
     - 1.83 ns
     - 5.37 ns
     - 640 mV
     - 7.9 ps
     - 2.44 ns
     - 6.32 ns
     - 574 mV
     - 14.4 ps
   * - 400 fC
     - 1.79 ns
     - 5.42 ns
     - 677 mV
     - 7.4 ps
     - 2.38 ns
     - 6.41 ns
     - 639 mV
     - 13.4 ps
   * - 450 fC
     - 1.77 ns
     - 5.43 ns
     - 700 mV
     - 7.4 ps
     - 2.34 ns
     - 6.48 ns
     - 676 mV
     - 12.9 ps

- The 30 fC figures at the 2.1 ns edge agree with the typical figures of
  the sweep and jitter benches (4.12 ns lead, 3.37 ns width, 50.9 mV,
  43.9 ps) to within 0.01 ns and 0.1 ps. At 100 fC and the 2.1 ns edge the
  jitter reads 22.8 ps against 23.1 ps from the jitter bench. The pulse 100 ns ahead differs (75 fC here, 30 fC there), and
  we have not checked that this is the cause.
- At the 0.8 ns edge the width flattens above 342 fC, as PRE nears 700 mV.
  The smallest width step is 17 ps, from 400 to 450 fC; at the 2.1 ns edge
  it is 64 ps over the same step.

Plots
-----

``doc/curves.py`` draws width_charge.png, lead_charge.png and
jitter_charge.png in this folder from ``build/curves/curves_tt_0.8n.csv``
and ``curves_tt_2.1n.csv``, each with the commit recorded beside its
table. Each plot's footnote names the run and says that its figures come
from transistors with the extracted core. The jitter plot marks the limit
of 30 ps rms at 100 fC.

.. image:: width_charge.png

.. image:: lead_charge.png

.. image:: jitter_charge.png

The walk residual after correction is not plotted, since no model bench
gives it yet. Once one writes a CSV of charge (fC), threshold (mV) and
residual_ps, ``doc/curves.py`` draws walk_charge.png from it with ``--walk
FILE --walk-note "RUN AND SOURCE"``; the note is required, so the plot
names the run and says that it comes from the model.
