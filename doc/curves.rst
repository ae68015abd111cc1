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

- ``make curves`` on commit fdb7051, which ran ``signoff sim
  benches/curves.toml curves --corner tt --at edge=0.8n`` and the same at
  ``edge=2.1n``, side by side on one core each. The 0.8 ns run took 592 s
  and the 2.1 ns run 554 s.
- The preamp core is its extracted layout (Magic, capacitance only) and the
  other cells are their schematics, where the channel's configuration
  extracts every cell.
- Only tt was run. The other corners and the crossings were not.

Figures
-------

Leading edge is read at the buffer output at VDD/2 from the start of the
charge, and width at the same level. PRE peak is the depth of the pulse
below the baseline just before it. The jitter is an estimate, the rms of
.noise at PRE less REFERENCE from 1 kHz to 10 GHz (0.95 mV at both edges)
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
     - 3.17 ns
     - 3.89 ns
     - 54.2 mV
     - 25.5 ps
     - 4.64 ns
     - 3.88 ns
     - 44.6 mV
     - 49.0 ps
   * - 30 fC
     - 3.01 ns
     - 4.42 ns
     - 65.4 mV
     - 21.4 ps
     - 4.35 ns
     - 4.56 ns
     - 53.8 mV
     - 40.4 ps
   * - 40 fC
     - 2.80 ns
     - 5.27 ns
     - 87.4 mV
     - 17.2 ps
     - 4.00 ns
     - 5.55 ns
     - 71.6 mV
     - 32.4 ps
   * - 50 fC
     - 2.67 ns
     - 6.00 ns
     - 109.1 mV
     - 15.0 ps
     - 3.78 ns
     - 6.33 ns
     - 89.1 mV
     - 28.6 ps
   * - 75 fC
     - 2.48 ns
     - 7.42 ns
     - 163.7 mV
     - 12.0 ps
     - 3.45 ns
     - 7.80 ns
     - 132.9 mV
     - 23.5 ps
   * - 100 fC
     - 2.37 ns
     - 8.41 ns
     - 219.9 mV
     - 10.7 ps
     - 3.25 ns
     - 8.84 ns
     - 177.4 mV
     - 20.6 ps
   * - 150 fC
     - 2.23 ns
     - 9.61 ns
     - 332.4 mV
     - 9.1 ps
     - 3.01 ns
     - 10.24 ns
     - 271.9 mV
     - 17.6 ps
   * - 200 fC
     - 2.14 ns
     - 10.01 ns
     - 393.8 mV
     - 8.4 ps
     - 2.86 ns
     - 11.06 ns
     - 360.8 mV
     - 15.6 ps
   * - 250 fC
     - 2.08 ns
     - 10.14 ns
     - 424.8 mV
     - 7.8 ps
     - 2.75 ns
     - 11.42 ns
     - 408.0 mV
     - 14.5 ps
   * - 342 fC
     - 2.01 ns
     - 10.13 ns
     - 461.4 mV
     - 7.2 ps
     - 2.61 ns
     - 11.73 ns
     - 449.7 mV
     - 12.9 ps
   * - 400 fC
     - 1.97 ns
     - 10.07 ns
     - 479.0 mV
     - 6.8 ps
     - 2.55 ns
     - 11.87 ns
     - 466.9 mV
     - 12.3 ps
   * - 450 fC
     - 1.94 ns
     - 9.97 ns
     - 492.3 mV
     - 6.8 ps
     - 2.50 ns
     - 11.95 ns
     - 479.4 mV
     - 11.8 ps

- At the 2.1 ns edge the 30 fC jitter reads 40.4 ps here against 40.3 ps
  from the jitter bench at tt in the CI run of commit 2917f94, and 100 fC
  reads 20.6 ps against 19.9 ps. The other 30 fC figures differ from that
  run's sweep bench: 4.35 ns lead, 4.56 ns width and 53.8 mV here against
  4.82 ns, 4.72 ns and 50.7 mV there. This bench takes every cell but the
  core from its schematic, and its 30 fC follows 25 fC 100 ns earlier,
  where the sweep's 30 fC is its first pulse, 30 ns after rest. We have
  not checked which of these makes the difference.
- At the 0.8 ns edge the width rises to 10.14 ns at 250 fC and then stays
  within 0.17 ns of it, 10.13 ns at 342 fC and 9.97 ns at 450 fC, as the
  clamp holds IVOUT. From 250 fC up the width no longer tells the charge
  at this edge. At the 2.1 ns edge it rises at every step, by 80 ps from
  400 to 450 fC.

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

``make curves-png`` also draws walk_charge.png, the residual after walk
correction, from the CSV that ``make walk`` leaves in ``build/walk``; its
note names that run and says that the residuals at 12 and 25 mV come from
the model and the transistor points from the extracted core.
