Bootstrapped switch
===================

``bootsw`` is the switch of the integrator's sampling capacitor. It is one
``nfet_01v8`` of 12 µm in three 4 µm fingers (xsw1 to xsw3, L = 0.15 µm)
whose gate is held near the tracked input plus the supply while the switch
is on, so the on-resistance hardly depends on the signal. A plain
transmission gate cannot be used at 1.8 V, because at 0.9 V neither of its
devices is properly on at the cold corners (finding DR-1 of the design
review).

While clk is low the switch is off. The gate g is pulled to vss through xoff1
and xoff2, the bottom plate of the boost capacitor (bot) is held at vss by
xbot, and its top plate (top) is charged to vdd through xcharge. When clk
rises, pg falls through xpgclk, xconn joins top to g, and xin then lifts bot
to the reference ref. The capacitor carries top and g to ref plus the boost.
pg follows bot through xpgtrack, so xconn sees only the boost between its gate
and its source.

ref is a port of its own, because the charge of the boost network flows
through it every cycle: about 61 fC at tt, which is the boost capacitor's
share, bot's decoupling and the junctions on bot. The bottom-plate switches of
the integrator tie ref to their tracked side (vin or vcm), where a source
delivers it. The top-plate switches tie it to vcm. The first cell had no ref
and took that charge from its side a, and in the integrator the side a of xs2
is cs_top, so every cycle xs2 drew it from Cs and Cf and put a constant step of
about 10.7 mV into vout.

The precharge device xcharge is an nfet from vdd to top. Its gate (pump) is
lifted to about 3.3 V while the switch is off by a local clock booster, a
cross-coupled pair xpump and xpump_b with the kick capacitors xkick and
xkick_b, so top charges fully to vdd. While the switch is on, pump sits at
vdd and xcharge is off even with top at 2.9 V. No n-well lies on the
precharge path, and every junction of xcharge is in the substrate and
reverse-biased. The only n-well on the boosted node is that of xconn, whose
body is top.

The first signed-off cell charged top through a pfet in an n-well tied to
top. At every opening top falls to about vdd × C / (C + Cg), below vdd,
because the boost capacitor shared its charge with the gate, and the pfet's
vdd side then forward-biased by 0.27 V to 0.75 V in the integrator. A
cross-coupled pfet well selector was tried in its place and cannot hold the
well, because while the switch is off top sits at vdd and the selector has no
gate drive. On the schematic it read 0.45 V to 0.62 V of forward bias on the
lone cell and 0.63 V in the integrator's reset bench at tt (trial runs of this
change, not kept), so the nfet precharge with a booster was chosen.

The boost is the supply shared between the boost capacitor (xboost, a
``cap_mim_m3_1`` of 6.37 µm by 6.37 µm, 85.0 fF nominal) and the capacitance
of g and top. It is largest at ss with high capacitance and at the lowest
tracked level, where it must stay at or under 1.5 V, because inside the
integrator a Cs switch can close with 0.4 V across it. The capacitor grows
with the switch, so that the on-resistance stays under 400 Ω at 1.62 V
(finding R4-2).

Every pair of device terminals stays under 1.98 V at every instant, with
clock edges of 0.1 ns, from power-up on. The details that hold it there:

- xoff1 has its gate on vdd and xmidup holds its source (mid) at vdd while the
  switch is on, so neither xoff1 nor xoff2 sees the boosted gate against vss.
  xmidcap decouples mid against the clk_b edge.
- xbot is slow (W = 0.42 µm, L = 1 µm), so that g falls before top when the
  switch opens and xconn's drain stays below its well.
- xbotcap (3 µm MiM) decouples bot, because at closing top gives charge to g
  and would pull bot below vss, past 1.98 V on xpgclk's gate.
- The kick capacitors are driven by local inverters (xkickup, xkickdn and the
  same on kick_b) and not by clk and clk_b, because through the pump pair the
  booster coupled one clock line into the other and took the clkgen outputs
  0.19 V below vss, past 1.98 V on xmidup.
- The kick inverter takes kick_b and not clk, so that kick rises only after
  kick_b has fallen. Driven from clk, kick rose about 0.3 ns before kick_b
  fell in the integrator, where clk_b lags clk, and xpump, its gate still on
  the boosted pump_b, clamped pump to vdd. At ss −40 °C with low capacitance
  pump then reached 2.05 V instead of about 3.2 V, top precharged to 1.2 V
  and the bottom-plate switch of phase 2 stayed open (the crossing study,
  section Integrator). At the rising edge of clk, pump_b now rises for one
  inverter delay while pump is still high and keeps less of its kick, which
  only weakens the hold of pump at vdd while the switch is on.
- xkickcap and xkickcap_b (2 µm MiMs) decouple the kick nodes. The first edge
  after a stopped clock charges the other pump node through its restore
  device, and without them the kick node rose 0.28 V above vdd.
- xstart holds top, and xstart_pump and xstart_pump_b hold the pump nodes, a
  threshold below vdd at power-up and at the operating point. Without them
  xoff1 lifts g above an uncharged top during the power-up ramp, and the first
  kick takes a pump node below vss.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - a, b
     - analog
     - the switched terminals
   * - ref
     - analog
     - reference of the boost, to which bot is held while on; the gate sits
       near ref plus the boost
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
   * - xsw1 to xsw3
     - nfet_01v8
     - 4/0.15 each
     - the switch, three fingers written apart so that ngspice bins each as
       the extraction does
   * - xin
     - nfet_01v8
     - 1/0.15
     - joins bot to ref while on
   * - xboost
     - cap_mim_m3_1
     - 6.37/6.37
     - boost capacitor, top plate on top
   * - xbotcap
     - cap_mim_m3_1
     - 3/3
     - decouples bot
   * - xbot
     - nfet_01v8
     - 0.42/1
     - holds bot at vss while off
   * - xcharge
     - nfet_01v8
     - 0.5/0.15
     - charges top to vdd while off, gate on pump
   * - xstart
     - nfet_01v8
     - 1/0.15
     - holds top a threshold below vdd
   * - xpump, xpump_b
     - nfet_01v8
     - 1/0.15
     - restore each pump node to vdd while the other is high
   * - xstart_pump, xstart_pump_b
     - nfet_01v8
     - 0.42/0.15
     - hold the pump nodes a threshold below vdd
   * - xkick, xkick_b
     - cap_mim_m3_1
     - 3/3
     - kick the pump nodes
   * - xkickup, xkickdn
     - pfet_01v8, nfet_01v8
     - 1.5/0.15, 1/0.15
     - drive kick from kick_b
   * - xkickup_b, xkickdn_b
     - pfet_01v8, nfet_01v8
     - 1.5/0.15, 1/0.15
     - drive kick_b from clk_b
   * - xkickcap, xkickcap_b
     - cap_mim_m3_1
     - 2/2
     - decouple the kick nodes
   * - xconn1, xconn2
     - pfet_01v8
     - 2.25/0.35 each
     - joins top to g while on, body on top; the two drawn fingers are
       written apart so that ngspice bins each as the extraction does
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
     - 2/0.15, 0.42/0.5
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

The lone-cell benches tie ref to a, as the bottom-plate switches of the
integrator do.

``benches/ron.sp`` runs two cycles at a = 0.4 V, so that the booster rises
from the operating point, and then steps a through 0.4 V to 1.4 V in steps
of 0.1 V, one level a cycle at 10 MHz, with b held 10 mV above a. Each Ron is
10 mV over the current 45 ns into the on phase, and ron_max_ohm is the
largest. In a last cycle b sits at a, and q_inj_fc is the charge that enters
b's source while the switch opens. A post script (``benches/ron_table.tcl``)
writes the eleven values into ``build/ron/CORNER.csv`` for the settling model,
or ``CORNER.schematic.csv`` for a run on the schematic.

``benches/stress.sp`` ramps vdd from 0 V to its corner value in 100 ns while
the clock already runs, its levels following vdd, and then switches two
instances for three more cycles, one with a at 0.4 V and one with a at
1.4 V, each with b on 1 pF. It writes the whole transient, 10 ps steps at
most, to a raw file. ``lib/stress.tcl`` then reads every MOS device under both
instances from the netlist that signoff ran, takes the largest gate-source,
gate-drain or drain-source voltage of any of them at any time point
(stress_max_v), and the largest forward and reverse bias of any junction
(junction_fwd_v, junction_rev_v), with each pfet's n-well against the
substrate. The bench also prints the boost at 395 ns (boost_lo_v and
boost_hi_v), the pump node while off (pump_v), and the charge left on b when
the switch opens (q_inj_lo_fc and q_inj_hi_fc). Both benches print their CPU
time as cpu_s.

The rows of the cell are ron (at most 400 Ω), stress (at most 1.98 V) and
junction_fwd_cell (at most 0.3 V), at every corner. The planted fault
well_on_top puts the first cell's pfet precharge, with its n-well on top, back
into the schematic and the layout, and is caught on junction_fwd_cell.

Layout
------

``layout/bootsw.tcl`` draws the cell with the kit's device generators for the
transistors and routes it on li1, metal1 and metal2. It is 11.7 µm by
18.05 µm (211.2 µm², bootsw.area_um2).

.. image:: bootsw.png
   :width: 100%
   :alt: layout of bootsw from make pictures

The nfets of the switch path stand in one row above the vss rail: xoff2,
xoff1, xsw (one device of three fingers), xin, xpgtrack, xpgclk and xbot,
with xmidcap below xoff2. Four metal2 tracks (clk_b, clk, mid and pg) run
above that row. The vdd well holds xpgcas, xpgup and xmidup at the west, and
the well on top holds xconn, drawn as two fingers of 2.25 µm with its gates
joined on li1. The booster row (xpump_b, xpump, xcharge and xstart, with the
two start devices of the pump nodes above it) sits east of xconn, and the
kick drivers stand under a second vdd well at the top rail.

The six MiMs are drawn in place by the script's ``mim`` procedure rather than
by the kit's generator, whose cell adds a 1.66 µm bottom-plate strip on one
side that capm.11 would keep 1.34 µm from every other capacitor. xboost sits
over the nfet row with xbotcap beside it, the kick capacitors over the
booster row, and their decoupling capacitors above them on one vss plate.
Every bottom-plate via lands on a tab clear of the capm edge (capm.8). The
extraction gives 3.2 fF of wiring on pump, 3.1 fF on pump_b, 8.7 fF on top
and 4.8 fF on g.

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - edge
   * - a
     - metal2
     - west
   * - b, ref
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

Results
-------

After extraction, from the run of ``make signoff`` on a clone of ca3ef19, the
first with the kick inverter on kick_b (ron, stress and junction_fwd_cell as
judged; the boost and the pump node from the same runs' logs). Before that
change (the 2-core run of 2aacfa8) ron read 96.5 Ω to 173.0 Ω and stress
1.864 V to 1.874 V.

.. list-table::
   :header-rows: 1

   * - corner
     - ron_max_ohm
     - stress_max_v
     - junction_fwd_v
     - boost_lo_v
     - pump_v
   * - tt
     - 141.3
     - 1.865
     - 0.114
     - 1.389
     - 3.23
   * - tt_cold
     - 127.2
     - 1.873
     - 0.116
     - 1.378
     - 3.23
   * - tt_hot
     - 161.0
     - 1.868
     - 0.162
     - 1.400
     - 3.25
   * - ss_cold
     - 135.1
     - 1.871
     - 0.124
     - 1.414
     - 3.27
   * - ss_hot
     - 178.0
     - 1.871
     - 0.136
     - 1.433
     - 3.29
   * - ff_cold
     - 103.5
     - 1.870
     - 0.112
     - 1.343
     - 3.18
   * - ff_hot
     - 152.3
     - 1.865
     - 0.122
     - 1.363
     - 3.20

ron, stress and junction_fwd_cell are met at every corner. In the run of
2aacfa8 the extracted cell read 13% to 20% more on-resistance than the
schematic, because the junctions and wiring on g and top lower the boost by
0.03 V at a = 0.4 V and by 0.08 V at a = 1.4 V, the worst stress was mostly
xconn's gate-drain voltage as the switch closes, and the worst junction was
xconn's drain against its well at the first opening after the power-up ramp.
In the run of ca3ef19 that junction reads 0.16 V at tt_hot. Against the run of
2aacfa8 the boost at a = 0.4 V is 0.016 V to 0.026 V lower and ron 3% to 7%
higher, and the pump node reaches 3.18 V to 3.29 V (3.12 V to 3.26 V before).
q_inj_lo_fc and q_inj_hi_fc lie between −8.7 fC and −14.2 fC, and
q_inj_fc of the ron bench between −12.8 fC and −13.6 fC, about twice those of
the first cell, which had a switch of 8 µm. A ron run took 9.8 s to 13.1 s of
CPU and a stress run 12.6 s to 16.0 s in the 2-core run of edd7eb9, and
10.1 s to 16.1 s and 13.2 s to 19.2 s in that of 2aacfa8.

With the planted fault well_on_top, the extracted cell reads junction_fwd_v
of 0.437 V at tt and 0.608 V at ss_cold, on the pfet's vdd side against the
well on top.

On the schematic, from ``signoff sim signoff/sc_integrator.toml BENCH
--schematic`` on commit edd7eb9, before the ref port and before xconn was
written as its two drawn fingers. These runs were not repeated.

.. list-table::
   :header-rows: 1

   * - corner
     - ron_max_ohm
     - stress_max_v
     - junction_fwd_v
     - boost_lo_v
     - pump_v
   * - tt
     - 115.5
     - 1.875
     - 0.086
     - 1.437
     - 3.35
   * - tt_cold
     - 99.3
     - 1.881
     - 0.103
     - 1.433
     - 3.37
   * - tt_hot
     - 137.6
     - 1.874
     - 0.155
     - 1.439
     - 3.32
   * - ss_cold
     - 107.4
     - 1.960
     - 0.114
     - 1.467
     - 3.41
   * - ss_hot
     - 152.9
     - 1.883
     - 0.130
     - 1.474
     - 3.37
   * - ff_cold
     - 80.4
     - 1.868
     - 0.092
     - 1.396
     - 3.32
   * - ff_hot
     - 129.3
     - 1.866
     - 0.129
     - 1.399
     - 3.27

The largest on-resistance is always at a = 1.4 V.

Boost against a hand calculation
--------------------------------

At the end of the last on phase (395 ns of the stress bench) g minus a is the
boost. By hand it is vdd × Cb / (Cb + Cg), with Cb = 2 fF/µm² × 6.52² µm² =
85.0 fF at tt. Cg counts the gates that sit on g, in inversion:
Cox = 8.32 fF/µm² (toxe = 4.148 nm) on W × L, and two overlaps of
0.245 fF/µm on W. That is 20.9 fF for the three fingers of xsw, 1.74 fF for
xin and 0.87 fF for xpgtrack, 23.5 fF in all, and it leaves out the junctions
on g and top. The boost by hand is then 1.8 × 85.0 / 108.5 = 1.410 V.

On the schematic at tt the stress bench reads 1.437 V at a = 0.4 V and
1.356 V at a = 1.4 V, where the gate capacitance of xsw is larger. The hand
figure lies between the two and 2% below the first.

The on-resistance was held against a second simulation: an operating point of
the three fingers of xsw alone at tt, with their source at 0.9 V, their drain
at 0.91 V and their gate 1.397 V above the source (the mean of the two
boosts), gives 101.5 Ω, against ron_0p9 = 101.6 Ω of the ron bench on the
schematic.

Charge a cycle
--------------

``benches/switch_charge.sp`` holds a, b and ref of the lone switch at 0.9 V on
separate sources, clocks it at 10 MHz with two cycles to start, and
integrates each source's current over one whole later cycle. From
``signoff sim signoff/study.toml switch_charge --corner tt`` on the extracted
cell (commit 2aacfa8), with ref on its own source as the top-plate switches
of the integrator have it:

.. list-table::
   :header-rows: 1

   * - ref
     - charge through a and b (q_signal_fc)
     - charge through ref (q_ref_fc)
   * - on its own 0.9 V source
     - 0.003 fC
     - 60.92 fC
   * - tied to a, as in the first cell (a copy of the deck)
     - 60.92 fC
     - none

The 61 fC is the charge of the boost network. While the switch is on, bot
rises from vss to 0.9 V and top rises with it from 1.80 V to 2.24 V, so the
boost capacitor's voltage falls by only 0.46 V: 85.0 fF × 0.46 V = 38.9 fC,
and xbotcap (19.8 fF at 0.9 V) adds 17.9 fC, 56.8 fC by hand. The remaining
4 fC, on the 11.8 fF of extracted wiring on bot and its junctions, was not
split up.

In the integrator at tt that charge from cs_top gave a constant step of
10.7 mV in vout each cycle. With ref on vcm the coeff bench reads step_mv =
−0.356 mV on the schematic at tt, and the step_fit bench, which fits vout by
least squares over eight cycles at vcm − 0.2 V and eight at vcm + 0.2 V,
reads −0.347 mV and a coefficient of 0.24989 (``signoff sim
signoff/study.toml step_fit --corner tt --schematic``, commit 2aacfa8). The
remaining step was not broken down by its sources.
