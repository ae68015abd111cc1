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

- ``make curves`` on commit 9b5b815, which ran ``signoff sim
  benches/curves.toml curves --corner tt --at edge=0.8n`` and the same at
  ``edge=2.1n``, side by side on one core each. The 0.8 ns run took 208 s
  and the 2.1 ns run 190 s.
- The preamp core is its extracted layout (Magic, capacitance only) and the
  other cells are their schematics, as in the channel's configuration.
- Only tt was run. The other corners and the crossings were not.

Figures
-------

Leading edge is read at the buffer output at VDD/2 from the start of the
charge, and width at the same level. PRE peak is the depth of the pulse
below the baseline just before it. The jitter is an estimate, the rms of
.noise at PRE less REFERENCE from 1 kHz to 10 GHz (0.91 mV at both edges)
over the slope of that difference where it crosses zero on that pulse, as
in the jitter rows. Each charge gave exactly one output pulse.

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
     - 3.15 ns
     - 2.99 ns
     - 50.4 mV
     - 27.3 ps
     - 4.63 ns
     - 2.91 ns
     - 41.5 mV
     - 49.8 ps
   * - 30 fC
     - 2.97 ns
     - 3.39 ns
     - 60.7 mV
     - 22.8 ps
     - 4.33 ns
     - 3.47 ns
     - 49.9 mV
     - 40.7 ps
   * - 40 fC
     - 2.75 ns
     - 3.94 ns
     - 80.9 mV
     - 18.2 ps
     - 3.97 ns
     - 4.20 ns
     - 66.5 mV
     - 32.5 ps
   * - 50 fC
     - 2.61 ns
     - 4.31 ns
     - 101.2 mV
     - 15.7 ps
     - 3.74 ns
     - 4.68 ns
     - 83.1 mV
     - 28.4 ps
   * - 75 fC
     - 2.41 ns
     - 4.86 ns
     - 152.2 mV
     - 12.7 ps
     - 3.40 ns
     - 5.39 ns
     - 124.8 mV
     - 23.2 ps
   * - 100 fC
     - 2.28 ns
     - 5.18 ns
     - 203.5 mV
     - 11.1 ps
     - 3.20 ns
     - 5.80 ns
     - 166.8 mV
     - 20.4 ps
   * - 150 fC
     - 2.13 ns
     - 5.52 ns
     - 306.4 mV
     - 9.3 ps
     - 2.95 ns
     - 6.26 ns
     - 251.3 mV
     - 17.3 ps
   * - 200 fC
     - 2.04 ns
     - 5.70 ns
     - 408.0 mV
     - 8.4 ps
     - 2.79 ns
     - 6.50 ns
     - 336.0 mV
     - 15.5 ps
   * - 250 fC
     - 1.98 ns
     - 5.81 ns
     - 503.7 mV
     - 7.8 ps
     - 2.68 ns
     - 6.66 ns
     - 419.9 mV
     - 14.3 ps
   * - 342 fC
     - 1.90 ns
     - 5.98 ns
     - 626.1 mV
     - 7.0 ps
     - 2.54 ns
     - 6.84 ns
     - 564.4 mV
     - 12.6 ps
   * - 400 fC
     - 1.86 ns
     - 6.03 ns
     - 667.0 mV
     - 6.6 ps
     - 2.48 ns
     - 6.94 ns
     - 632.5 mV
     - 11.9 ps
   * - 450 fC
     - 1.83 ns
     - 6.06 ns
     - 691.1 mV
     - 6.3 ps
     - 2.43 ns
     - 7.01 ns
     - 671.8 mV
     - 11.4 ps

- The 30 fC figures at the 2.1 ns edge agree with the typical figures of
  the sweep and jitter benches in the CI run of commit 45d64e2 (4.33 ns
  lead, 3.49 ns width, 49.9 mV, 40.8 ps) to within 0.02 ns and 0.1 ps. At
  100 fC and the 2.1 ns edge the jitter reads 20.4 ps against 20.7 ps from
  the jitter bench. The pulse 100 ns ahead differs (75 fC here, 30 fC
  there), and we have not checked that this is the cause.
- At the 0.8 ns edge the width flattens above 342 fC, as PRE nears 700 mV.
  The smallest width step is 25 ps, from 400 to 450 fC; at the 2.1 ns edge
  it is 70 ps over the same step.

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
