Capacitor array
===============

``cap_array`` holds the sampling capacitor Cs and the feedback capacitor Cf of
the integrator. Both are built from one unit, a ``sky130_fd_pr__cap_mim_m3_1``
of W = L = 15.5 µm, which the model gives as 2 fF/µm² × (15.5 + 0.15)² µm² =
489.8 fF. Cs is 2 units and Cf is 8 units, so the drawn ratio is exactly 0.25.

The units sit on a grid of 7 columns at 18 µm and 4 rows at 20 µm. The pattern
comes from ``cap_pattern::place`` in ``lib/cap_pattern.tcl``, which puts Cs on
the centre column and mirrors Cf about it, so both centroids fall on the array
centre. A ring of 18 dummies gives every active unit a unit on each side.

::

   D D D D D D D
   D F F S F F D
   D F F S F F D
   D D D D D D D

Each active column is one metal3 bottom plate under its two units, and one
metal4 bar joins the two top plates across the row gap. Every column is drawn
the same way, so the wiring that each column adds between its own plates
scales with the unit count of Cs and of Cf alike. The Cf bottom plates reach a
metal3 strip in the upper gap (vout), and the Cs bottom plate reaches a
metal3 strip in the lower gap (cs_bot). The top plates are joined on metal5
over the middle row gap, where sum and cs_top run side by side. Over the Cs
column the sum strip lies above the cs_top bar, which is wider than the Cs
bottom plate below it, so sum does not see cs_bot through the gap. Every
strip keeps at least 1.65 µm from a MiM it does not belong to, because
Magic's full rules ask 1.34 µm from unrelated metal3 (capm.11).

The dummies have both plates on vss. Each one reaches outwards over a p+ tap
ring, which is stacked up to metal2 and tied to the dummy plates, so the
substrate under the array is vss. LVS drops the dummies as shorted devices,
and the schematic ``design/cap_array.spice`` lists only the ten active units.
``layout/cap_array.tcl`` draws the cell with Magic and writes
``build/gds/cap_array.gds`` under ``make layout``.

.. image:: cap_array.png
   :width: 100%
   :alt: layout of cap_array from make pictures


Ports
-----

Every port leaves the array on its right-hand edge and is labelled on metal in
the top cell.

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - connects
   * - cs_top
     - metal5
     - Cs top plates
   * - cs_bot
     - metal3
     - Cs bottom plates
   * - sum
     - metal5
     - Cf top plates, the summing node
   * - vout
     - metal3
     - Cf bottom plates
   * - vss
     - metal2
     - dummies and the tap ring

Sign-off
--------

``signoff run signoff/sc_integrator.toml`` passes drc (the kit's KLayout deck
and Magic's full rules, no violation), lvs (10 devices and 5 ports) and pex
for the cell. It gives an area of 10,673 µm² (cap_array.area_um2) and
344.3 fF of wiring capacitance. The fault ``cs_plate_open`` cuts the metal3
bridge to the upper Cs unit's bottom plate, and lvs catches it with 3 MiM
groups in the layout against 2 in the schematic.

Extracted capacitances
----------------------

The bench ``array`` (``benches/array.sp``) drives one net at a time with 1 V
of AC at 1 MHz, holds every other net at AC ground through its own source and
reads each capacitance from the current into that source. The figures below
come from ``signoff sim signoff/sc_integrator.toml array`` at all seven
corners, on the netlist that signoff extracted. Cs and Cf include every
capacitance between their two plates, and a stray is the capacitance of one
net to vss.

.. list-table::
   :header-rows: 1

   * - figure
     - tt, tt_cold, tt_hot
     - ss_cold, ss_hot
     - ff_cold, ff_hot
   * - Cs (cs_ff), fF
     - 1027.7
     - 1153.7
     - 909.38
   * - Cf (cf_ff), fF
     - 4111.1
     - 4615.0
     - 3637.8
   * - Cs/Cf against 0.25 (ratio_dev_pct), %
     - −0.0073
     - −0.0063
     - −0.0084

The wiring capacitances come from one extraction and do not change with the
corner.

.. list-table::
   :header-rows: 1

   * - net pair
     - figure
     - fF
   * - cs_bot to vss
     - cs_bot_vss_ff
     - 14.77
   * - cs_top to vss
     - cs_top_vss_ff
     - 5.66
   * - sum to vss
     - sum_vss_ff
     - 13.42
   * - vout to vss
     - vout_vss_ff
     - 45.86
   * - cs_bot to sum
     - cs_bot_sum_ff
     - 0.28
   * - cs_bot to vout
     - cs_bot_vout_ff
     - 3.97
   * - cs_top to sum
     - cs_top_sum_ff
     - 19.67
   * - cs_top to vout
     - cs_top_vout_ff
     - 0.29

The couplings to signal nets are listed apart from the strays to vss. Only
cs_bot to sum and cs_top to vout enter the coefficient through 1/Cf. The first
adds about 0.28/1027.7 = 0.03% to the coefficient and the second about
0.29/4111.1 = 0.007%. cs_top and sum are at nearly the same voltage in both
phases, so their 19.7 fF carries almost no charge, and cs_bot to vout only
loads driven nets.

Magic reports a metal4 to metal3 overlap capacitance across each MiM unit, at
84.03 aF/µm² under the whole top plate, because the kit's extraction rules
give the MiM layer no shield between metal3 and metal4. This adds 48.0 fF to
Cs and 192.3 fF to Cf (4.9% of each, a metal4 bar included), and it is the
same for every column, so the ratio stays within 0.01% of 0.25.

Hand calculation
----------------

Cs and the cs_bot stray at tt were worked by hand from the drawn shapes, the
model's 2 fF/µm² on (W + 0.15)(L + 0.15) and the nominal capacitances of
Magic's tech file (metal3 to substrate 12.37 aF/µm² and 40.99 aF/µm, metal4
over metal3 84.03 aF/µm²).

.. list-table::
   :header-rows: 1

   * - figure
     - by hand
     - extracted
   * - Cs, two MiM units
     - 2 × 489.85 = 979.7 fF
     -
   * - Cs, metal4 over the Cs bottom plate (534.4 µm²)
     - 44.9 fF
     -
   * - Cs in all
     - 1024.6 fF
     - 1027.7 fF
   * - cs_bot area to substrate (653.8 µm²)
     - 8.09 fF
     -
   * - cs_bot perimeter to substrate (226.1 µm)
     - 9.27 fF
     -
   * - cs_bot stray in all
     - 17.4 fF
     - 14.8 fF to vss, 19.0 fF with its couplings to vout and sum

The hand figure of Cs is 0.3% below the extracted one and the stray is 17%
above it. The hand calculation leaves out the fringe of the metal4 edges over
the bottom plate margin (at most 6.4 fF at 70.52 aF/µm on 90.7 µm of edge),
the shielding of the plate's fringe by its neighbours within Magic's halo,
which moves part of the perimeter term into sidewall coupling to the vout
plates beside it, and the overlap of the cs_bot strip with the metal2 ring.
It also leaves out the corner spread of the MiM model, which the table of
extracted capacitances shows.
