Bootstrapped switch
===================

``bootsw`` is the switch of the integrator's sampling capacitor. It is one
``nfet_01v8`` (xsw, W = 8 µm in two fingers, L = 0.15 µm) whose gate is held
near the tracked input plus the supply while the switch is on, so the
on-resistance hardly depends on the signal. A plain transmission gate cannot
be used at 1.8 V, because at 0.9 V neither of its devices is properly on at
the cold corners (finding DR-1 of the design review).

While clk is low the switch is off. The gate g is pulled to vss through xoff1
and xoff2, the bottom plate of the boost capacitor (bot) is held at vss by
xbot, and its top plate (top) is charged to vdd through xcharge, whose gate is
g. When clk rises, pg falls through xpgclk, xconn joins top to g, and xin
then lifts bot to the input a. The capacitor carries top and g to a plus the
boost. pg follows bot through xpgtrack, so xconn sees only the boost between
its gate and its source.

The boost is the supply shared between the boost capacitor (xboost, a
``cap_mim_m3_1`` of 5.2 µm by 5.2 µm, 57.2 fF nominal) and the capacitance of
g and top. It is largest at ss with high capacitance and at the lowest
tracked level, where it must stay at or under 1.5 V, because inside the
integrator a Cs switch can close with 0.4 V across it.

Every pair of device terminals stays under 1.98 V at every instant, with
clock edges of 0.1 ns. Three details hold it there:

- xoff1 has its gate on vdd and xmidup holds its source (mid) at vdd while the
  switch is on, so neither xoff1 nor xoff2 sees the boosted gate against vss.
- xmidcap decouples mid, because the rising clk_b edge otherwise lifts mid
  above 1.98 V through the gate overlap of xoff2 and xmidup.
- xbot is slow (W = 1 µm, L = 0.5 µm), so that g falls before top when the
  switch opens. xpgcas, a pfet with its gate on vss, keeps xpgup's drain out of
  the negative excursion of pg.

The body of xcharge and xconn is top, in an n-well of its own. The other
pfets sit in an n-well on vdd.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - a
     - analog
     - tracked side, the one whose level the boost follows
   * - b
     - analog
     - far side
   * - clk
     - input
     - on while high
   * - clk_b
     - input
     - complement of clk
   * - vdd
     - supply
     - 1.8 V
   * - vss
     - supply
     - ground and substrate

Devices
-------

.. list-table::
   :header-rows: 1

   * - device
     - model
     - W/L (µm)
     - role
   * - xsw
     - nfet_01v8
     - 8/0.15, 2 fingers
     - the switch
   * - xin
     - nfet_01v8
     - 1/0.15
     - joins bot to a while on
   * - xboost
     - cap_mim_m3_1
     - 5.2/5.2
     - boost capacitor, top plate on top
   * - xbot
     - nfet_01v8
     - 1/0.5
     - holds bot at vss while off
   * - xcharge
     - pfet_01v8
     - 1/0.15
     - charges top to vdd while off
   * - xconn
     - pfet_01v8
     - 3/0.35
     - joins top to g while on
   * - xpgup, xpgcas
     - pfet_01v8
     - 0.5/0.15
     - pull pg to vdd while off
   * - xpgclk
     - nfet_01v8
     - 0.42/0.5
     - pulls pg down when clk rises
   * - xpgtrack
     - nfet_01v8
     - 0.5/0.15
     - holds pg at bot while on
   * - xoff1, xoff2
     - nfet_01v8
     - 1/0.15, 0.42/0.5
     - discharge g while off
   * - xmidup
     - pfet_01v8
     - 0.5/0.15
     - holds mid at vdd while on
   * - xmidcap
     - nfet_01v8
     - 1/0.5
     - decouples mid

Benches
-------

``benches/ron.sp`` steps a through 0.4 V to 1.4 V in steps of 0.1 V, one level
a cycle at 10 MHz, with b held 10 mV above a. Each Ron is 10 mV over the
current at 95 ns of its cycle, 45 ns into the on phase, and ron_max_ohm is the
largest. In a last cycle b sits at a, and q_inj_fc is the charge that enters
b's source while the switch opens. A post script (``benches/ron_table.tcl``)
writes the eleven values into ``build/ron/CORNER.csv`` for the settling model,
or ``CORNER.schematic.csv`` for a run on the schematic.

``benches/stress.sp`` switches two instances for two cycles, one with a at
0.4 V and one with a at 1.4 V, each with b on 1 pF. It writes the whole
transient, 10 ps steps at most, to a raw file. ``lib/stress.tcl`` then reads
every MOS device under both instances from the netlist that signoff ran,
takes the largest gate-source, gate-drain or drain-source voltage of any of
them at any time point (stress_max_v), and the largest forward and reverse
bias of any junction (junction_fwd_v, junction_rev_v). A missing node, an
unread netlist line or a short raw file stops it with a message and no
figure. The bench also prints the boost at 195 ns (boost_lo_v and
boost_hi_v), and the charge left on b when the switch opens (q_inj_lo_fc and
q_inj_hi_fc). Both benches print their CPU time as cpu_s.

Layout
------

``layout/bootsw.tcl`` draws the cell with the kit's device generators and
routes it on li1, metal1 and metal2. It is 15.0 µm by 13.35 µm
(200.25 µm², bootsw.area_um2).
.. image:: bootsw.png
   :width: 100%
   :alt: layout of bootsw from make pictures
 The nfets stand in one row above the vss rail,
with a p+ tap strip under the rail. Four metal2 tracks (clk_b, clk, mid and
pg) run between that row and the two n-wells. The well on vdd holds xpgcas,
xpgup and xmidup, the well on top holds xconn and xcharge with an n+ tap of
its own, and the two wells are 1.3 µm apart. The MiM sits at the upper right.
top reaches its plate by a short strap and one via stack, and carries 6.4 fF
of wiring capacitance, of which 3.0 fF is to bot and 2.0 fF to vss. xsw is
one device of two fingers, which the extraction gives as two devices of
4 µm.

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - edge
   * - a
     - metal2
     - west
   * - b
     - metal2
     - east
   * - clk, clk_b
     - metal2
     - west
   * - vdd
     - metal1
     - top rail
   * - vss
     - metal1
     - bottom rail

``make signoff`` passes drc (the kit's KLayout deck and Magic's full rules),
lvs (14 devices and 6 ports) and pex (27.0 fF of wiring) for the cell.

Results
-------

From ``make signoff`` on the extracted cell, with the same benches on the
schematic beside it.

.. list-table::
   :header-rows: 1

   * - corner
     - ron_max_ohm
     - stress_max_v
     - junction_fwd_v
     - boost_lo_v
     - q_inj_fc (ron)
   * - tt
     - 235.0
     - 1.905
     - 0.388
     - 1.354
     - −6.94
   * - tt_cold
     - 210.8
     - 1.898
     - 0.445
     - 1.350
     - −6.76
   * - tt_hot
     - 272.3
     - 1.910
     - 0.320
     - 1.358
     - −7.16
   * - ss_cold
     - 221.9
     - 1.901
     - 0.422
     - 1.387
     - −6.74
   * - ss_hot
     - 293.1
     - 1.917
     - 0.308
     - 1.395
     - −7.18
   * - ff_cold
     - 175.6
     - 1.895
     - 0.467
     - 1.311
     - −6.77
   * - ff_hot
     - 270.6
     - 1.905
     - 0.340
     - 1.326
     - −7.11

.. list-table::
   :header-rows: 1

   * - corner
     - ron_max_ohm, schematic
     - stress_max_v, schematic
   * - tt
     - 179.6
     - 1.894
   * - tt_cold
     - 154.1
     - 1.888
   * - tt_hot
     - 216.7
     - 1.900
   * - ss_cold
     - 164.1
     - 1.937
   * - ss_hot
     - 236.0
     - 1.907
   * - ff_cold
     - 127.0
     - 1.886
   * - ff_hot
     - 212.3
     - 1.894

The largest on-resistance is always at a = 1.4 V. The extracted cell reads
about 25% more than the schematic, because the junctions and wiring on g and
top lower the boost by 0.06 V at a = 0.4 V and by 0.12 V at a = 1.4 V.
q_inj_lo_fc and q_inj_hi_fc of the stress bench lie between −5.5 fC and
−7.4 fC at every corner. A ron run took 4.1 s to 6.8 s of CPU and a stress
run 3.5 s to 4.7 s (cpu_s), model loading included.

On the extracted cell the worst stress is xpgtrack's drain-source voltage as
the switch closes. On the schematic it is xpgclk's gate-source voltage at
ss_cold, while bot is pulled below vss by the charge that top gives to g.

The lone cell forward-biases a junction by up to 0.47 V (ff_cold). The worst
is xcharge's vdd side as the switch opens, where top falls below vdd for less
than a nanosecond before xcharge pulls it back. The integrator's own junction
rows judge this inside the block, and they are still open.

Boost against a hand calculation
--------------------------------

At the end of the on phase (195 ns of the stress bench) g minus a is the
boost. By hand it is vdd × Cb / (Cb + Cg), with Cb = 2 fF/µm² × 5.35² µm² =
57.2 fF at tt. Cg counts the gates that sit on g, in inversion:
Cox = 8.32 fF/µm² (toxe = 4.148 nm) on W × L, and two overlaps of
0.245 fF/µm on W. That is 13.9 fF for xsw, 1.74 fF for xin, 0.87 fF for
xpgtrack and 0.49 fF of overlap for xcharge, 17.0 fF in all, and it leaves out
the junctions on g and top. The boost by hand is then 1.8 × 57.2 / 74.2 =
1.387 V.

The stress bench prints the boost at 195 ns as boost_lo_v and boost_hi_v, and
the same values read from its raw file by ``lib/rawfile.tcl`` agree to
1e-4 V. On the schematic at tt they are 1.416 V at a = 0.4 V and 1.336 V at
a = 1.4 V, where the gate capacitance of xsw is larger. The hand figure lies
between the two and 2% below the first.

The on-resistance was held against a second simulation: an operating point of
xsw alone at tt, with its source at 0.9 V, its drain at 0.91 V and its gate
1.376 V above the source (the mean of the two boosts), gives 151.3 Ω, against
ron_0p9 = 157.0 Ω of the ron bench on the schematic.
