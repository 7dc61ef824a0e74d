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

The sizer takes each device at the corner that is worst for it, and draws
every device in whole fingers of a width that the gm/ID tables were swept at:
10 µm for the nfets and 20 µm for the pfets (see the gm/ID tables' page). The
models are binned by the width of one finger, so a table describes only
devices drawn at its width.

#. The load follows the integrator in phase 2: 1 pF of next stage, 0.15 pF
   of output wiring, and Cf in series with Cs, the input pair's gate
   capacitance and 0.35 pF of summing-node strays. That gives 2.18 pF and a
   feedback factor of 0.737.
#. The input pair must give the gm that settles to the -settle accuracy in
   the 55% of a half period that the non-overlap, the switch turn-on and
   slewing leave. At 10 MHz that is 0.743 mS at ss_hot. The tail runs at a
   Vds near 0.2 V against about 0.65 V on its diode, so at ss_hot it gives
   less than its 100 µA, and the pair is sized on that current, at a gm/ID
   near 16, then rounded up to whole fingers: 60/0.5 µm in 6. The pair is
   close to weak inversion, and its width grows fast with the clock. The
   sizer stops past 250 µm, which the tests find at about 10.5 MHz with the
   same arguments.
#. The tail mirrors 10 times ibias at L = 1 µm, in 10 fingers for each
   finger of the reference diode xb1, and is sized at ss_cold, so that its
   Vds stays 50 mV over its vdsat at rest and with 75 mV of imbalance on the
   pair. The 80 µm minimum rounds up to 100 µm, which leaves 95 mV at rest
   and 71 mV with the imbalance.
#. The fold sources carry 1.3 times the tail's largest current while slewing
   (the tail node 0.17 V above rest), rounded up to a whole ratio of ibias:
   13 × 10 µA, drawn as 13 fingers for each finger of their gate diode xb3.
   At L = 2 µm they are sized for a vdsat of 0.2 V at the hottest corner,
   and the pfet cascodes, the nfet cascodes and the mirror at L = 1 µm for
   0.15 V, so the pfet stack keeps 0.05 V spare at 1.35 V.
#. The fold source gate diode xb3 and its sink xb4 run at three times ibias.
   Their node carries the gates of both fold sources, 1,040 µm² of gate, and
   at 10 µA it came down from vdd so slowly after power-up that at ss −40 °C
   the output still lay 69 mV from vcm at the end of the first reset of the
   reset bench. At three times ibias a lone OTA in unity gain with 3 pF
   reaches vcm 100 ns after the supply does at ss −40 °C, where at ibias it
   took about 300 ns (a deck run outside the project).
#. The cascode gates come from replicas at 10 µA, each a diode of one finger
   over or under a triode device (xb5, 5/2 µm, and xb10, 1.5/2 µm), whose
   sizes were set in ngspice so that both cascodes keep about 0.1 V over
   vdsat from −40 °C to 125 °C. The triode devices have tables of their own
   width.

.. list-table::
   :header-rows: 1

   * - devices
     - role
     - W/L (µm), fingers
     - current
   * - xm1, xm2
     - input pair
     - 60/0.5, 6
     - 50 µA each
   * - xm5
     - tail
     - 100/1, 10
     - 100 µA
   * - xm6, xm7
     - fold sources
     - 260/2, 13
     - 130 µA each
   * - xm8, xm9
     - pfet cascodes
     - 180/1, 9
     - 80 µA each
   * - xm10, xm11
     - nfet cascodes
     - 60/1, 6
     - 80 µA each
   * - xm12, xm13
     - mirror
     - 50/1, 5
     - 80 µA each
   * - xb1, xb7
     - ibias diode and the pfet cascode gate's sink
     - 10/1, 1
     - 10 µA each
   * - xb4
     - fold source gate's sink
     - 30/1, 3
     - 30 µA
   * - xb3
     - fold source gate
     - 60/2, 3
     - 30 µA
   * - xb8
     - copy of the fold source gate into the nfet cascode gate
     - 20/2, 1
     - 10 µA
   * - xb5, xb6
     - pfet cascode gate
     - 5/2 and 20/1, 1 each
     - 10 µA
   * - xb9, xb10
     - nfet cascode gate
     - 10/1 and 1.5/2, 1 each
     - 10 µA

Operating point
---------------

The prediction works from the drawn widths and finger counts. At each corner
the sizer first solves the bias network: the reference diode at ibias, xb3
on the current that xb4 sinks, the xb5 and xb6 stack on xb7, and xb8 into
the xb9 and xb10 stack, each diode at a drain voltage equal to its gate
voltage. At each output level it then solves the tail node from the pair and
the tail, the fold node from the fold source, half the tail and the pfet
cascode at its own gate-source voltage, density and Vds, and the mirror drain
from the nfet cascode at its own gate-source voltage, with the pair balanced.
The gain is the pair's gm times the two cascoded output resistances in
parallel, each ro + (1 + (gm + gmb) ro) times the resistance below it.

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

The input pair is drawn by project Tcl as six fingers of each device on one
diffusion in the order A B B A A B B A A B B A, with the drains on the even
strips and the tail on the odd ones, and one dummy finger at each end on a
diffusion of its own, with drain, source and gate on vss, which LVS drops as
a shorted dummy. With this order the two centroids coincide. The drops of
inp, fl, tail, fr and inn are mirrored about the pair's centre, and the
extraction gives fl 100.2 fF against fr 98.7 fF of wiring. The cell is
116.6 µm by 59.4 µm (6807.4 µm², ota_fc.area_um2), its extraction holds 103
devices, one a finger, and every port is a metal4 pin on its west edge.

.. image:: ota_fc.png
   :width: 100%
   :alt: layout of ota_fc from make pictures

``signoff run signoff/sc_integrator.toml --only drc,lvs,pex`` on commit
8639bf8 passes drc (the kit's KLayout deck and Magic's full rules), lvs (20
devices and 6 ports) and pex (919.9 fF of wiring) for the cell.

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
0.9 V. The figures below are from commit 8639bf8: the predicted ones from
``design/ota_fc.predict``, the extracted ones from
``signoff sim signoff/sc_integrator.toml ota_dc``.

.. list-table::
   :header-rows: 1

   * - corner
     - gain at 0.45 V, dB (predicted, extracted)
     - at 0.9 V
     - at 1.35 V
     - ugf, MHz
     - phase margin, °
   * - tt
     - 68.0, 67.9
     - 73.2, 73.0
     - 65.4, 65.3
     - 69.1, 60.3
     - 63.0, 59.7
   * - tt_cold
     - 70.4, 70.3
     - 73.5, 73.2
     - 68.7, 68.5
     - 78.4, 68.0
     - 63.0, 58.5
   * - tt_hot
     - 59.9, 60.0
     - 71.8, 71.6
     - 55.6, 55.8
     - 57.3, 50.3
     - 64.1, 61.9
   * - ss_cold
     - 70.7, 70.6
     - 73.8, 73.6
     - 68.8, 68.7
     - 77.5, 67.3
     - 63.2, 58.6
   * - ss_hot
     - 59.1, 59.2
     - 72.2, 72.0
     - 55.4, 55.6
     - 56.9, 49.8
     - 64.2, 61.9
   * - ff_cold
     - 70.1, 69.9
     - 73.0, 72.8
     - 68.5, 68.3
     - 79.1, 68.6
     - 62.9, 58.5
   * - ff_hot
     - 60.6, 60.6
     - 71.4, 71.3
     - 55.8, 56.0
     - 57.8, 50.7
     - 64.0, 62.0

A post script on ota_dc (``benches/gain_predict.tcl``) prints gain_delta_db,
the largest magnitude of the simulated less the predicted gain over the
three levels, and the project row gain_predict holds it to 3 dB. After
extraction it reads 0.18 dB (ss_cold) to 0.23 dB (ff_cold), and on the
schematic (``--schematic``) 0.19 dB (ss_hot) to 0.24 dB (ff_cold).

.. list-table::
   :header-rows: 1

   * - corner
     - largest gain difference, extracted
     - on the schematic
   * - tt
     - 0.19 dB
     - 0.19 dB
   * - tt_cold
     - 0.21 dB
     - 0.21 dB
   * - tt_hot
     - 0.19 dB
     - 0.19 dB
   * - ss_cold
     - 0.18 dB
     - 0.20 dB
   * - ss_hot
     - 0.19 dB
     - 0.19 dB
   * - ff_cold
     - 0.23 dB
     - 0.24 dB
   * - ff_hot
     - 0.19 dB
     - 0.22 dB

The first sizer swept its tables at 5 µm and drew fingers of 21.5 µm to
25 µm, which fall in another bin of the models, and took each cascode's
source from its replica. Its gain missed by 2.5 dB to 7.6 dB, worst at
1.35 V at ss_hot, where the pfet cascode sits near the edge of saturation
and its gds changes fast with Vds. With the tables at the drawn finger
widths, the finer grid near the knee and the fold node solved from the
cascode's own gate-source voltage, the gain at 1.35 V is now predicted
within 0.25 dB.

The ota_gain row (at least 60 dB at 0.9 V) is met after extraction at every
corner, at 71.3 dB at worst (ff_hot), and so is the 70 dB that the budget
asks. The swing ends stay above 55 dB, over the 52 dB that 0.5% per cycle
needs, at every corner.

The unity-gain frequency is predicted 10% to 12% above the schematic's and
14% to 15% above the extracted one. The prediction is the input pair's gm
over 2π × 2.18 pF, without the output node's own junctions, the wiring and
the non-dominant poles.

The phase margin above is that of the open loop into 2.2 pF. The sizer also
predicts the margin in phase 2 (β = 0.737, 2.18 pF), phase 1 (β = 0.9,
1.55 pF) and reset (β = 1, 1.35 pF), from the fold-node and mirror poles:
at least 69.7°, 56.5° and 48.6° over the corners. These three are
predictions for 1 pF of next stage and are not measured on the extracted
block; the ota_dc bench does not measure them.
