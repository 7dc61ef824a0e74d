Folded-cascode OTA
==================

``ota_fc`` is the integrator's amplifier, a single-ended folded cascode with an
nfet_01v8 input pair, pfet_01v8 fold sources and cascodes, and a wide-swing
nfet_01v8 cascode mirror at the bottom. vcm sits on the non-inverting input
(inp), and the output range is 0.45 V to 1.35 V. A pmos input pair cannot be
used, because the pfet_01v8 threshold is near 1.1 V at −40 °C and the input
common mode is 0.9 V.

``tclsh ricstray.tcl ota -fclk 10meg -settle 1e-3 -cload from_coeff`` sizes
the cell from the gm/ID tables and writes ``design/ota_fc.spice`` and
``design/ota_fc.predict``, which are committed. ``make ota`` writes both again
into ``build/ota/`` and compares them with the committed copies, and
``make signoff`` holds them equal through its rebuilt check.

Sizing
------

The sizer takes each device at the corner that is worst for it.

#. The load follows the integrator in phase 2: 1 pF of next stage, 0.15 pF
   of output wiring, and Cf in series with Cs, the input pair's gate
   capacitance and 0.35 pF of summing-node strays. That gives 2.18 pF and a
   feedback factor of 0.737.
#. The input pair must give the gm that settles to the -settle accuracy in
   the 55% of a half period that the non-overlap, the switch turn-on and
   slewing leave. At 10 MHz that is 0.744 mS at ss_hot. The tail runs at a
   Vds near 0.2 V against about 0.65 V on its diode, so at ss_hot it gives
   about 92 µA rather than 100 µA, and the pair is sized on that current, at
   a gm/ID near 16: 64.5 µm at L = 0.5 µm. The pair is then close to weak
   inversion, and its width grows fast with the clock. The sizer stops past
   250 µm, which the tests find at about 10.5 MHz with the same arguments.
#. The tail mirrors 10 times ibias at L = 1 µm and is sized at ss_cold, so
   that its Vds stays 50 mV over its vdsat at rest and with 75 mV of
   imbalance on the pair. The 80 µm minimum meets this.
#. The fold sources carry 1.3 times the tail's largest current while slewing
   (the tail node 0.17 V above rest), rounded up to a whole ratio of ibias:
   13 × 10 µA. At L = 2 µm they are sized for a vdsat of 0.2 V at the hottest
   corner, and the pfet cascodes, the nfet cascodes and the mirror at
   L = 1 µm for 0.15 V, so the pfet stack keeps 0.05 V spare at 1.35 V.
#. The cascode gates come from replicas at 10 µA, each a diode at the
   cascode's own current density over or under a triode device (xb5,
   5/2 µm, and xb10, 1.5/2 µm), whose sizes were set in ngspice so that both
   cascodes keep about 0.1 V over vdsat from −40 °C to 125 °C.

.. list-table::
   :header-rows: 1

   * - devices
     - role
     - W/L (µm), fingers
     - current
   * - xm1, xm2
     - input pair
     - 64.5/0.5, 3
     - 50 µA each
   * - xm5
     - tail
     - 80/1, 4
     - 100 µA
   * - xm6, xm7
     - fold sources
     - 230/2, 10
     - 130 µA each
   * - xm8, xm9
     - pfet cascodes
     - 175/1, 7
     - 80 µA each
   * - xm10, xm11
     - nfet cascodes
     - 48/1, 2
     - 80 µA each
   * - xm12, xm13
     - mirror
     - 44/1, 2
     - 80 µA each
   * - xb1, xb4, xb7
     - ibias diode and its sinks
     - 8/1
     - 10 µA each
   * - xb3, xb8
     - fold source gate and its copy
     - 17.7/2
     - 10 µA each
   * - xb5, xb6
     - pfet cascode gate
     - 5/2, 21.9/1
     - 10 µA
   * - xb9, xb10
     - nfet cascode gate
     - 6/1, 1.5/2
     - 10 µA

Layout
------

``layout/ota_fc.tcl`` reads every device of ``design/ota_fc.spice`` with
``netlist::devices`` (``lib/netlist.tcl``) and draws each with the width,
length and finger count that the netlist gives, so a resize or a fault
planted in the netlist reaches the extraction. No size is typed into the
script. The nfets stand in one row (xb1, xb4, xb7, xb10, xb9, xm5, xm12,
xm10, the input pair, xm11, xm13) with substrate taps along both sides, and
the pfets in one n-well above them (xb3, xb8, xb5, xb6, xm6, xm8, xm9, xm7)
with n-tap strips along both sides. Each device's terminals run on metal2
across it and drop on metal3 to one metal4 track per net between the rows.

The input pair is drawn by project Tcl as three fingers of each device on one
diffusion in the order A B B A A B, with the drains on the even strips and the
tail on the odd ones, and one dummy finger at each end on a diffusion of its
own, with drain, source and gate on vss, which LVS drops as a shorted dummy.
With three fingers each the two centroids lie 0.26 µm apart. The drops of
inp, fl, tail, fr and inn are mirrored about the pair's centre, and the
extraction gives fl 93.5 fF against fr 92.8 fF of wiring. The cell is
93.1 µm by 77.5 µm (7083.9 µm², ota_fc.area_um2), and every port is a
metal4 pin on its west edge.

.. image:: ota_fc.png
   :width: 100%
   :alt: layout of ota_fc from make pictures

``make signoff`` passes drc (the kit's KLayout deck and Magic's full rules),
lvs (20 devices and 6 ports) and pex (819.4 fF of wiring) for the cell.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - inp
     - input
     - non-inverting input, vcm
   * - inn
     - input
     - inverting input, the summing node
   * - out
     - output
     - integrator output, 0.45 V to 1.35 V
   * - vdd
     - supply
     - 1.8 V
   * - vss
     - supply
     - ground
   * - ibias
     - input
     - 10 µA into the diode xb1

Prediction against simulation
-----------------------------

The sizer predicts each corner from the tables, with gmb taken as the slope
of the drain current against VSB, and writes the figures into
``design/ota_fc.predict``. ``benches/ota_dc.sp`` holds the output at 0.45 V,
0.9 V and 1.35 V through an ideal DC loop, with 2.2 pF on out, and reads the
open-loop gain at 10 Hz, the unity-gain frequency and the phase margin at
0.9 V. The simulated columns come from
``signoff sim signoff/sc_integrator.toml ota_dc --schematic``. The cell has no
layout yet.

.. list-table::
   :header-rows: 1

   * - corner
     - gain at 0.9 V, dB (predicted, simulated)
     - at 0.45 V
     - at 1.35 V
     - ugf, MHz
     - phase margin, °
   * - tt
     - 70.9, 72.4
     - 65.6, 66.9
     - 60.0, 64.6
     - 66.9, 63.6
     - 64.9, 61.1
   * - tt_cold
     - 70.5, 72.7
     - 66.8, 69.6
     - 65.0, 67.8
     - 76.3, 71.9
     - 65.1, 59.7
   * - tt_hot
     - 70.0, 70.9
     - 57.0, 58.1
     - 47.8, 55.1
     - 54.6, 52.9
     - 66.1, 63.5
   * - ss_cold
     - 70.6, 73.3
     - 66.8, 70.1
     - 64.9, 68.1
     - 75.9, 72.0
     - 65.1, 59.4
   * - ss_hot
     - 70.1, 71.4
     - 56.8, 57.4
     - 47.5, 55.0
     - 54.4, 52.9
     - 66.1, 63.2
   * - ff_cold
     - 70.3, 72.1
     - 66.7, 69.1
     - 65.0, 67.5
     - 76.6, 71.8
     - 65.2, 60.0
   * - ff_hot
     - 69.8, 70.4
     - 57.2, 58.6
     - 48.1, 55.2
     - 54.8, 52.8
     - 66.2, 63.9

On the extracted cell, from ``make signoff``:

.. list-table::
   :header-rows: 1

   * - corner
     - gain at 0.45 V, 0.9 V, 1.35 V (dB)
     - ugf, MHz
     - phase margin, °
   * - tt
     - 66.9, 72.4, 64.6
     - 61.6
     - 59.6
   * - tt_cold
     - 69.6, 72.7, 67.8
     - 69.6
     - 58.4
   * - tt_hot
     - 58.1, 70.9, 55.1
     - 51.2
     - 62.0
   * - ss_cold
     - 70.1, 73.3, 68.1
     - 69.5
     - 58.1
   * - ss_hot
     - 57.4, 71.4, 55.0
     - 51.2
     - 61.8
   * - ff_cold
     - 69.1, 72.1, 67.5
     - 69.6
     - 58.6
   * - ff_hot
     - 58.7, 70.4, 55.2
     - 51.3
     - 62.3

The extraction leaves the gain within 0.1 dB of the schematic's and lowers
the unity-gain frequency by about 3% and the phase margin by about 1.5°, from
the 819 fF of wiring, of which about 10 fF couples the two fold nodes. The
ota_gain row is met after extraction at every corner, at 70.4 dB at worst
(ff_hot).

The ota_gain row (at least 60 dB at 0.9 V) is met on the schematic at every
corner, at 70.4 dB at worst (ff_hot), and so is the 70 dB that the budget
asks. The swing ends stay above 55 dB, over the 52 dB that 0.5% per cycle
needs, at every corner. The unity-gain frequency at ss_hot, 52.9 MHz into
2.2 pF, is a gm of 0.731 mS.

The unity-gain frequency is predicted within 7% at every corner, always a
little high. The gain at 0.9 V is predicted within 20% (in V/V) at five
corners and misses at two, tt_cold by 23% and ss_cold by 27%, both too low.
At the swing ends the prediction is too low by more than 20% at 1.35 V at
every corner, by up to 7.6 dB (ss_hot), and at 0.45 V at tt_cold, ss_cold
and ff_cold. At 1.35 V the pfet cascode sits near the edge of saturation,
where its gds changes fast with Vds. The tables hold one width (5 µm), scaled
per micron, and the 21.9 µm replica diode of the pfet cascode gate does not
scale exactly: at tt its Vsg reads 1.150 V from the tables against 1.161 V in
an ngspice operating point of the cell,
so the sizer's fold node lies 12 mV below the simulated 1.575 V, and that
moves the predicted gain at 1.35 V by decibels.

A post script on ota_dc (``benches/gain_predict.tcl``) prints gain_delta_db,
the largest magnitude of the simulated less the predicted gain over the
three levels, and the project row gain_predict holds it to 3 dB. On the
schematic it reads 2.5 dB (ff_cold) to 7.6 dB (ss_hot), met at ff_cold and
tt_cold only, and the row stands on the open list.

The phase margin above is that of the open loop into 2.2 pF. The sizer also
predicts the margin in phase 2 (β = 0.741, 2.17 pF), phase 1 (β = 0.9,
1.55 pF) and reset (β = 1, 1.35 pF), from the fold-node and mirror poles:
at least 71.2°, 58.8° and 51.4° over the corners. The ota_dc bench does not
measure these three.

The sizer's tail check at ss_cold gives 90 mV of Vds over vdsat at rest and
64 mV with 75 mV of imbalance, from the tables.
