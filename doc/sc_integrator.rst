Switched-capacitor integrator
=============================

``sc_integrator`` is a single-ended, non-inverting, stray-insensitive
integrator. The sampling capacitor Cs (two 489.8 fF MiM units) is switched at
both plates and integrates into the summing node (sum) of ``ota_fc``, with
the feedback capacitor Cf (eight units) from sum to vout, so the output moves
by Cs/Cf = 0.25 times vin − vcm each clock cycle. In phase 1 the bottom plate
of Cs (cs_bot) takes vin and its top plate (cs_top) sits on vcm. In phase 2
the bottom plate goes to vcm and the top plate meets sum. The top plate of
each MiM faces the summing side, because it carries the smaller stray.

The switch on the top plate opens on the early phase and the switch on the
bottom plate on the delayed phase, so the charge that the late switch leaves
behind does not depend on the signal. Every Cs switch is a ``bootsw``, whose
boost capacitor takes its charge each cycle from the switch's ref port. The
bottom-plate switches take ref from their tracked side and the top-plate
switches from vcm, so that no boost charge is drawn from cs_top and Cf. The
reset switch across Cf is a plain nfet_01v8 (20 µm, L = 0.15 µm, two fingers)
whose gate is driven to vdd by rst_buf, so it holds from power-up for as long
as rst is high. ``clkgen`` makes the phases and rst_buf from clk and rst.

The schematic is ``design/sc_integrator.spice`` and the layout
``layout/sc_integrator.tcl``, which places the cells from their own GDS.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - vin
     - input
     - signal, full scale vcm ± 0.4 V, from a low-impedance source, which
       must charge Cs (about 1 pF) within phase 1; the benches use an ideal
       source
   * - vcm
     - input
     - analog ground, 0.9 V, on the OTA's non-inverting input and the
       reference side of the switches, from a low-impedance source, ideal in
       the benches
   * - vout
     - output
     - integrator output; drives 1 pF of next stage, the load for which the
       OTA is sized and which compensates it; with no load on vout the OTA
       oscillates in phase 1 and in reset
   * - clk
     - input
     - 10 MHz, 50% duty, phase 1 while high
   * - rst
     - input
     - reset, active high, shorts Cf
   * - ibias
     - input
     - 10 µA into the OTA's diode
   * - vdd
     - supply
     - 1.8 V
   * - vss
     - supply
     - ground and substrate

Layout
------

.. image:: sc_integrator.png

Drawn by ``make pictures`` (``layout/picture.py``) from
``build/gds/sc_integrator.gds``. The block is 314 µm by 108 µm (33,947 µm², stretch row area).

.. list-table::
   :header-rows: 1

   * - part
     - place
   * - cap_array
     - west, its pins on its east edge: cs_bot and vout on metal3, cs_top
       and sum on metal5
   * - xs1d, xs2d, xs1
     - a column east of the array, mirrored so that their plate side (b and
       ref) faces it
   * - channel
     - metal3 tracks east of the column: vin, vcm, the six clocks of the
       column and vdd, with a vss shield between each two clocks
   * - guard ring
     - p+ tap, li1 and metal1 on vss, 0.6 µm wide, round xs2, the reset
       switch and the whole of ota_fc; the column's and the clock row's vss
       join it from outside on metal1, and every wire that crosses it is on
       metal2 or above
   * - xs2, xreset
     - inside the ring west of the OTA; sum runs on metal5 from the array
       over xs2 to a via stack beside the OTA's inverting input, and from
       there on metal2 to xs2 and the reset switch's middle strip
   * - ota_fc
     - inside the ring, its pins on its west edge, inn level with sum
   * - clkgen
     - north of the ring, on the far side of the OTA from the summing
       node's wiring; p1, p1_b, p1d and p1d_b leave its south edge on metal2
       levels with vss shields between them, and p2, p2_b, p2d, p2d_b and
       rst_buf its north edge on metal3 levels

The ports are vin, vcm, ibias and vdd on metal3 at the south edge, clk
(metal3) and rst (metal2) at the north edge, vout on the metal4 run from the
array and vss on the ring. p1, p1d, p2, p2d, rst_buf, sum, cs_top and cs_bot
are labelled on metal in the top cell, so that a bench under a layout fault
can probe them.

``make guard-ring`` runs ``checks/guard_ring.py`` on the block with KLayout's
Python module. It traces net sum from its label through the layers and
their contacts (a via3 over capm reaches the top plate only), and passes
only if every shape of sum on diffusion, tap, poly, li1 and metal1 lies in
the hole of one closed ring of tap, li1 and metal1 together whose net
carries the label vss. On the block it passes with 32 such shapes. A
missing label, a missing layer, an unreadable GDS, a ring with a gap, a ring
on another net and a shape outside the ring each fail with a message of its
own, and each has a test on a small layout that the test draws
(``tests/guard_ring.test``). The fault guard_ring_deleted leaves the ring
out, and the check then prints "no ring of tap, li1 and met1 surrounds net
sum".

The clock tracks ran side by side at first, 0.5 µm apart. The reset bench
on that extraction read 2.03 V at tt on the gate-drain of a kick driver of
xs1d, whose gate p1d_b was pulled 0.23 V below ground by p1d falling next to
it (11.2 fF between the two tracks against about 13 fF of the rest of
p1d_b). With a vss shield between each two clocks, the same bench reads
1.887 V (``signoff sim`` of reset at tt).

Switches and phases
-------------------

.. list-table::
   :header-rows: 1

   * - instance
     - a
     - b
     - ref
     - clock pair
     - closes
     - opens
   * - xs1
     - vcm
     - cs_top
     - vcm
     - p1, p1_b
     - phase 1
     - first
   * - xs1d
     - vin
     - cs_bot
     - vin
     - p1d, p1d_b
     - phase 1
     - after p1
   * - xs2
     - cs_top
     - sum
     - vcm
     - p2, p2_b
     - phase 2
     - first
   * - xs2d
     - vcm
     - cs_bot
     - vcm
     - p2d, p2d_b
     - phase 2
     - after p2
   * - xreset
     - sum
     - vout
     -
     - rst_buf
     - while rst is high
     - when rst falls

Benches
-------

The benches take vdd from the corner, drive ibias with 10 µA from vdd, drive
vin and vcm from ideal sources, load vout with 1 pF and run at
reltol = 1e-5 with the full-scale input.

``benches/coeff.sp`` resets the integrator in cycle 0, integrates vcm in
cycle 1 without measuring it, so that the charge released as rst falls lands
in the reference level, then vcm + 0.4 V in cycle 2 and vcm − 0.4 V in
cycle 3. vout is read at the end of each phase 2. The coefficient is the rise
less the fall over 0.8 V, so a constant step cancels, and step_mv is the mean
of the rise and the fall. It prints coeff_dev_pct (signed, against 0.25),
coeff_err_pct (its magnitude), coeff_mag_err_pct (the magnitude of the
coefficient against 0.25, which keeps a one-plate stray visible), step_mv,
idd_ma (−1000 times the mean of i(vdd) over the measured cycles, the 10 µA of
ibias included) and the in-circuit gain of the OTA, −Δvout/Δsum between the
ends of cycles 2 and 3, for information. The bench measured two steps of each
sign until the change that gave the switch its ref port, and one since, which
took its CPU from about 35 s to about 25 s a run.

``benches/settle.sp`` resets, samples vcm + 0.4 V in one phase 1 and holds clk
low so that phase 2 lasts 0.3 µs, then resets again and does the same with
vcm − 0.4 V. Each step starts where p2 rises through half of vdd and ends at
the last time that vout lies more than 0.1 mV (0.1% of the 0.1 V step) from
its final value. settle_ns is the slower of the two signs. The final value is
the straight line through vout over the last 100 ns of the long phase. The
long phase lasted 0.5 µs, with the line through its last 200 ns, until the
extracted block took 54 s to 69 s of CPU a run. At
125 °C the on switches leak about 2 nA into the summing node, and vout drifts
on by 0.1 µV/ns to 0.35 µV/ns after it has settled, which a single final
value would count as 150 ns to 230 ns of settling. The drift is printed. A
window in which vout never leaves the band stops the bench with an error.

``benches/reset.sp`` ramps vdd from 0 V in 100 ns with rst high and vin at
vcm + 0.4 V, holds the reset for four cycles, releases it for a 12-cycle
overload, in which vout saturates and sum drifts away from vcm, and resets
again for two cycles. reset_err_mv is the larger magnitude of vout − vcm at the end of
the two resets. The deck saves only the nodes of the four ``bootsw`` and the
reset switch, and ``lib/stress.tcl`` reads them for stress_max_v and
junction_fwd_v over the whole run, as the stress bench of ``bootsw`` does.

``benches/swing.sp`` walks each end of the output range in a run of its own,
both in one ngspice deck (``alterparam`` and ``reset`` between them), so a
mismatch sample keeps its devices in both. Each run starts from an initial
condition with Cf charged so that vout sits 350 mV below vcm (the first run)
or above it (the second), the summing node at vcm and phase 1 on. Three
cycles at vcm let the switches' boosters rise from the operating point and
the start settle, then three levels follow. A level is a full-scale cycle outward followed by a smaller one
back, −0.4 V and then +0.3 V at the low end, which leaves vout 25 mV further
out. Its coefficient is the step difference over the input difference, so a
constant step cancels, and it is named by the centre of the span of the three
readings. The levels lie 25 mV apart from 0.50 V down to 0.45 V and from
1.30 V up to 1.35 V, 18 cycles in all. The walk had five levels of each end,
to 0.40 V and 1.40 V, in 24 cycles, until the extracted block took 151 s to
199 s of CPU a run; the two outer levels of each end only widened a swing
that was already over the row's 0.8 V. On the schematic, one warm-up cycle
left a start-up error in the first level of each run (0.29% and 0.45% at tt)
and two cycles did not (0.07% and 0.09%). On the extraction, with two
warm-up cycles, the first level of the low run read 0.39% at tt and 0.56% at
ff_cold against 0.19% to 0.21% for the others, because the reading at 224 ns
still moved; a trial with a full-scale pair as warm-up read the same at its
first counted level. With three cycles at vcm the first level reads 0.19% at
ff_cold (``signoff sim`` of swing at ff_cold). The post script ``benches/swing.tcl`` reads both runs from the raw
file and prints each level's centre and error against 0.25 (level_NN_v,
level_NN_err_pct, lowest level first). It then prints swing_vpp, the width of
the widest interval around vcm in which every level is within the 0.5% of
coeff_err. The interval runs between the centres of the last good levels
below and above vcm. When the outermost level of a run is still good,
swing_vpp is the reach of the walk, a lower bound. The levels between 0.5 V
and 1.3 V are not walked. The coeff bench covers vcm to vcm + 0.1 V, and the
38-cycle walk that covered them before, run once at tt on the repaired switch,
read 0.05% to 0.07% at 0.57 V, 0.69 V, 1.09 V, 1.17 V and 1.25 V. In the same pass the post script measures stress_max_v and
junction_fwd_v over the four ``bootsw`` and the reset switch in both runs, as
the reset bench does. It prints nothing when any part fails.

Results after extraction
------------------------

From the run of ``make signoff`` on a clone of ca3ef19 on 6 cores, on the
extraction of the whole block (``parasitics = "c"``), with 40 mismatch
samples at tt for coeff_mismatch. Every row of the configuration at every
corner, with the least margin to its limit (negative where the row is
missed), is generated by ``python3 doc/rows.py`` from the values of that run,
with settle and settle_predict from ``signoff sim`` of settle on 19c50ec,
where the settling prediction takes the OTA's wiring into its poles:

.. include:: sc_integrator_rows.rst

coeff_mismatch is the mean less and plus three sigma of the signed deviation
over the 40 samples, −0.231% and −0.102%, inside ±0.5%, and area is the
bounding box. ``make mc N=40`` on a fresh clone of 9cfbe5c, the same design,
ran the 40 samples again and printed a mean of −0.1668%, a sigma of 0.0215%
(with N − 1), and −0.2313% and −0.1023% at three sigma, the same figures as
signoff's coeff_mismatch row. ``make sim CORNER=ss`` runs every bench at
ss_cold and ss_hot.

The same run, bench by bench:

.. list-table::
   :header-rows: 1

   * - corner
     - coeff_dev_pct
     - step_mv
     - settle_pos_ns
     - settle_neg_ns
     - idd_ma
     - in-circuit gain
     - cpu_s coeff, settle
   * - tt
     - −0.164
     - 0.189
     - 19.7
     - 20.4
     - 0.330
     - 3389
     - 39, 73
   * - tt_cold
     - −0.161
     - 0.246
     - 18.2
     - 18.7
     - 0.324
     - 3635
     - 42, 75
   * - tt_hot
     - −0.172
     - 0.075
     - 22.3
     - 23.1
     - 0.337
     - 2625
     - 39, 66
   * - ss_cold
     - −0.146
     - 0.188
     - 19.9
     - 20.3
     - 0.324
     - 3572
     - 42, 71
   * - ss_hot
     - −0.158
     - 0.028
     - 23.2
     - 23.1
     - 0.337
     - 2553
     - 38, 72
   * - ff_cold
     - −0.179
     - 0.275
     - 20.2
     - 17.0
     - 0.325
     - 3620
     - 48, 71
   * - ff_hot
     - −0.190
     - 0.141
     - 20.9
     - 21.8
     - 0.338
     - 2672
     - 38, 70

coeff_err (at most 0.5%), coeff_mag_err (at most 0.5%), step (within ±2 mV),
settle (at most 40 ns) and idd (at most 1 mA) are met at every corner, with
coeff_err at 0.190% (ff_hot), settle at 23.2 ns (ss_hot) and idd at
0.338 mA (ff_hot) at worst. The extraction moves the coefficient about 0.1
points lower than the schematic, mostly because the units' own
plate-to-plate capacitance outside the MiM model is 48.0 fF on Cs and
195.9 fF on Cf, which is not quite in the ratio of 0.25 (Checks against a
second calculation).

The settle bench at ss_hot, where settling is slowest, gives the plot below
(drawn by ``doc/settle_plot.tcl``, which ``make plots`` runs, from the
settle run at ss_hot of the same run of ca3ef19). It shows the distance of vout from its final value for both
steps against the time from p2 rising, the 0.1% band and both settling
times. The first 2 ns are the delay to p2d and the closing of the
bottom-plate switch, and the early peak is the kick through Cf.

.. image:: settle_ss_hot.png

.. list-table::
   :header-rows: 1

   * - corner
     - reset_hold (mV)
     - stress_overload (V)
     - junction_fwd_overload (V)
     - stress_circuit (V)
     - junction_fwd (V)
     - swing (V)
   * - tt
     - 0.44
     - 1.891
     - 0.091
     - 1.891
     - 0.076
     - 0.899
   * - tt_cold
     - 0.28
     - 1.907
     - 0.080
     - 1.907
     - 0.078
     - 0.899
   * - tt_hot
     - 0.20
     - 1.875
     - 0.092
     - 1.875
     - 0.073
     - 0.874
   * - ss_cold
     - 4.11
     - 1.921
     - 0.088
     - 1.920
     - 0.080
     - 0.899
   * - ss_hot
     - 1.23
     - 1.882
     - 0.087
     - 1.882
     - 0.074
     - 0.874
   * - ff_cold
     - 0.01
     - 1.888
     - 0.078
     - 1.888
     - 0.071
     - 0.899
   * - ff_hot
     - 0.37
     - 1.867
     - 0.093
     - 1.868
     - 0.068
     - 0.874

Every row is met at every corner. reset_hold at ss_cold, 4.11 mV against
10 mV, has the least margin of the integrator's rows after extraction, and
stress_overload and stress_circuit read 1.921 V and 1.920 V there. Before
the switches' booster drive was changed (the run of 5d8ec33) reset_hold read
7.98 mV and stress_circuit 1.936 V at ss_cold. The stretch row area reads
33,947 µm² against 30,000 µm².

At the five crossings of the crossing study (slow and cold with low
capacitance, fast and cold with high capacitance, and three at 1.62 V) the
coeff bench on the same layout reads −0.14% to −0.21% (``make crossings`` on
ca3ef19). Before the switches' kick drive was changed it did not integrate
at the two slow and cold crossings.

CPU of a run (cpu_s) in that run, on 6 cores: coeff 32 s to 48 s (47 runs,
1,823 s), settle 66 s to 75 s (7 runs, 498 s), reset 116 s to 171 s
(7 runs, 1,067 s), swing 111 s to 130 s (7 runs, 848 s), clock 21 s to 26 s
(7 runs, 163 s), ron 10 s to 11 s (7 runs, 73 s), stress 14 s to 15 s
(7 runs, 99 s), ota_dc 1 s a run.

Prediction
----------

The post scripts of coeff and settle (``benches/coeff_predict.tcl`` and
``benches/settle_predict.tcl``) and ``tclsh ricstray.tcl predict`` predict
both benches from the netlist and from the sizer's own figures, and the
post scripts print predict_delta_pct for the rows coeff_predict (at most
0.05 points) and settle_predict (at most 10% of the simulated time).

The coefficient comes from the charge model run over the coeff bench's
sequence: a reset at vcm, a cycle at vcm, then vcm + 0.4 V and vcm − 0.4 V.
Its capacitors are read from the netlist. Each MiM is valued from the kit's
area capacitance and width offset at the corner's capacitor level, and every
parasitic capacitor that touches cs_top, cs_bot, sum or vout is kept, with the
other end on vin, on another of these nets or, for every other net, on
ground. A coupling between the plates of Cs thus adds to Cs and one between
sum and vout to Cf. The amplifier holds sum at −∫ dv/A(v) from vcm, with A
at each output level from ``design/ota_fc.gain``. ``ricstray.tcl ota`` writes
that file beside the netlist, with the gain, the input pair's gm and gate
capacitance, the tail and fold currents, both poles and the output junctions
of its own operating point at every 50 mV from 0.45 V to 1.35 V, and
``[[rebuilt]]`` holds it equal to the copy that CI makes. The input
capacitance is added on sum. The in-circuit gain of the run is never used.

The settling comes from the phase-2 network integrated in time
(``lib/settle_model.tcl``): Cs, Cf and the strays of cs_top, cs_bot and sum
from the netlist, 1 pF and the strays of vout and the output junctions on
vout, the pair as a tanh of the summing node's error limited to the tail
current, the fold and mirror poles (half the signal passes the mirror), the
gain, and both Cs switches at the on-resistance that the gm/ID tables give
for a gate 1.45 V above vcm. The top-plate switch closes at p2 and the
bottom-plate switch after the run's own lag from p2 to p2d at half vdd, which
the settle bench prints as lag_ns. Both step signs are integrated and the
slower last exit from the 0.1% band is taken, as in the bench.

The coefficient columns are from the run of ``make signoff`` on a clone of
ca3ef19 on 6 cores, and the settling columns from ``signoff sim
signoff/sc_integrator.toml settle`` on a clone of 19c50ec, the same layout
with the OTA's wiring taken into the poles, both on the extraction of the
whole block:

.. list-table::
   :header-rows: 1

   * - corner
     - coeff_dev_pct
     - predicted
     - coeff_predict
     - settle_ns
     - predicted
     - settle_predict
     - lag_ns
   * - tt
     - −0.164
     - −0.127
     - 0.037
     - 20.44
     - 20.67
     - 1.1%
     - 1.00
   * - tt_cold
     - −0.161
     - −0.126
     - 0.035
     - 18.72
     - 18.93
     - 1.1%
     - 0.99
   * - tt_hot
     - −0.172
     - −0.131
     - 0.041
     - 23.15
     - 23.67
     - 2.3%
     - 1.03
   * - ss_cold
     - −0.146
     - −0.114
     - 0.032
     - 20.32
     - 20.14
     - 0.9%
     - 1.19
   * - ss_hot
     - −0.158
     - −0.119
     - 0.039
     - 23.15
     - 24.86
     - 7.4%
     - 1.23
   * - ff_cold
     - −0.179
     - −0.140
     - 0.038
     - 20.18
     - 17.67
     - 12.4%
     - 0.84
   * - ff_hot
     - −0.190
     - −0.146
     - 0.044
     - 21.82
     - 22.35
     - 2.4%
     - 0.90

coeff_predict is met at every corner, at 0.044 points at worst (ff_hot).
settle_predict is met at every corner but ff_cold, where the positive step
reads 20.18 ns against 16.99 ns for the negative one and the prediction of
17.67 ns is 12.4% short. That row stays on the open list with this figure.

The first run with both post scripts (``make signoff`` on 5d8ec33, before
the switches' booster drive was changed) read coeff_predict 0.027 to 0.062
points, missed at tt, tt_hot and ff_hot, and settle_predict 0.7% to 26%. The
part of the coefficient that the prediction missed was found there with the
coeff bench around an ideal-gain amplifier, on the extraction of that layout
at tt. The OTA was taken out of the netlist and replaced by a
transconductor of 1 mS into 10⁹ Ω (A = 10⁶), and then parts of the rest
were made ideal one at a time:

.. list-table::
   :header-rows: 1

   * - netlist at tt, layout of 5d8ec33
     - coeff_dev_pct
   * - the bench, transistor-level OTA
     - −0.1787
   * - ideal-gain OTA
     - −0.1417
   * - the same, without the couplings cs_top to cs_bot (48.0 fF), sum to vout (195.9 fF) and cs_top to vout (0.3 fF)
     - −0.0437
   * - the same, all four Cs switches ideal (150 Ω)
     - +0.0002
   * - the same, only xs1 ideal
     - −0.0101
   * - the same, only xs1d ideal
     - −0.0048
   * - the same, only xs2 ideal
     - −0.0349
   * - the same, only xs2d ideal
     - −0.0410
   * - the same, only the reset switch ideal
     - −0.0428
   * - the schematic with the ideal-gain OTA
     - −0.0252

The couplings give (979.7 + 48.0)/(3918.7 + 196.2) against 0.25, that is
−0.099 points by hand, and the charge model carries them. The gain term
that the model adds at tt is −0.028 points, against −0.037 between the
first two lines. The rest, −0.044 points, needs both xs1 and xs1d. In the
same run the voltage across Cs just after xs1 opens, while xs1d still holds
cs_bot, is 10.13 mV short of the input at vin = 1.3 V and 10.41 mV short at
0.5 V. That is 0.28 fC of xs1's opening charge that depends on the input,
and the two signs of the bench turn it into −0.034 points. The gate of xs1d
sat 1.04 V above vin at 1.3 V and 1.11 V above it at 0.5 V in that run,
because the switches' boost capacitors were precharged to only part of vdd
(the crossing study, section Integrator), so the resistance through which
that charge reaches vin changed with the input. With the booster drive
changed, the bench at tt reads −0.164% and the gap to the prediction is
0.037 points.

Three attempts were made at the coefficient. The closed form of ``coeff``
with the extracted strays and the run's own gain read −0.133% at tt against
−0.179% (Checks against a second calculation), and a prediction may not use
the run's gain. The charge model over the bench's sequence is the table
above. A charge-injection split of xs1's opening charge between vcm and
cs_top (channel conductance and gate capacitance from the gm/ID tables, the
gate falling at the rate that the cell's pull-down gives into 23 fF, xs1d's
resistance at the two inputs) gave 0.045 fC to 0.065 fC, or −0.006 to
−0.007 points at every corner, a fifth of what the run of 5d8ec33 showed,
so it was not taken into the prediction.

The settling integration takes the sizer's fold and mirror poles, each
lowered by the wiring that the extraction puts on its node (``xota_fl`` and
``xota_fr`` for the fold, ``xota_mir`` for the mirror gate, all of their
parasitic capacitance) against the node capacitance that the sizer counts
(963 fF and 551 fF at tt, written into ``design/ota_fc.gain``). The
extraction of ca3ef19 has about 90 fF to 100 fF on each fold node and
62 fF on the mirror gate, so both poles fall by about 9% to 13%. The time to
the 0.1% band is set by the ringing that these poles leave, so the
prediction moves with them: a fold pole 20% lower alone moves the prediction
at ss_cold from 15.8 ns to 20.6 ns.

Three attempts were made at the settling before the wiring was taken in,
all against the run of 5d8ec33, where settle_predict read 0.7% to 26%: the
model with the sizer's poles; the gate voltage from the charge that the
cell's boost capacitor shares with the gate (MiM from the kit, gate
capacitance from the tables, Ron 87 Ω to 166 Ω), which gave −1.8% to −23%
and was no better; and the closing time of a lone switch with the schematic
clock generator, 0.53 ns after p2d at tt, where the extracted integrator's
switch closes about 1 ns after p2d. With the booster drive changed (ca3ef19)
the sizer's poles read 0.2% to 22%, missed at ss_cold, ff_cold and ss_hot,
and with the wiring (19c50ec) 0.9% to 12.4%, missed at ff_cold only. What is
left at ff_cold is the positive step's tail, 3.2 ns slower than the negative
step in the bench, where the model treats both signs alike apart from the
slew limit.

On the schematic, where the prediction reads only the MiM and the sizer's
gain, coeff_predict is met at every corner (0.029 to 0.039 points in
``signoff sim ... coeff --schematic`` on 59c9d01). Four survivors of the
random draws fail it there at all 7 corners: the phase-1 bottom-plate switch
on p1 and the phase-1 top-plate switch on p1d (0.27 to 0.36 points), and the
phase-2 bottom-plate switch on p2 and the phase-2 top-plate switch on p2d
(0.056 to 0.099 points). They have left the listed misses. The phase-1
top-plate switch with its sides swapped still moves the row by at most
0.0001 points and stays listed.

CPU of the post scripts: coeff 0.5 s a run, settle 2 s to 3 s a run
(mostly the gm/ID table of the corner).

Results on the schematic
------------------------

From the 2-core run of ``.ci/run`` on commit 2aacfa8, which gave ``bootsw``
its ref port (``make signoff``), on the schematic of every cell, and 40
mismatch samples at tt for coeff_mismatch.

.. list-table::
   :header-rows: 1

   * - corner
     - coeff_dev_pct
     - step_mv
     - idd_ma
     - settle_pos_ns
     - settle_neg_ns
     - gain_in_circuit
   * - tt
     - −0.058
     - −0.356
     - 0.322
     - 19.8
     - 17.1
     - 3608
   * - tt_cold
     - −0.059
     - −0.273
     - 0.316
     - 19.2
     - 15.8
     - 3796
   * - tt_hot
     - −0.064
     - −0.479
     - 0.329
     - 18.4
     - 19.1
     - 2886
   * - ss_cold
     - −0.053
     - −0.274
     - 0.317
     - 16.6
     - 17.1
     - 3782
   * - ss_hot
     - −0.059
     - −0.481
     - 0.330
     - 18.2
     - 16.9
     - 2837
   * - ff_cold
     - −0.065
     - −0.305
     - 0.315
     - 18.7
     - 14.3
     - 3726
   * - ff_hot
     - −0.071
     - −0.472
     - 0.329
     - 17.3
     - 18.1
     - 2893

coeff_err (at most 0.5%), step (within ±2 mV), settle (at most 40 ns), idd
(at most 1 mA) and coeff_mag_err are met at every corner. Over the 40 samples
the signed deviation runs from −0.120% to −0.003%, with a mean of −0.063% and
a sigma of 0.032%, so the mean less and plus three sigma are −0.158% and
+0.032%, inside ±0.5%. The rows stay on the open list until the layout is
extracted.

With the first switch, which drew its boost charge through cs_top, the same
bench read a step of 10.4 mV to 11.0 mV a cycle and a coefficient error of
−0.087% to −0.127% (run of 4c768c5, with two steps of each sign). With ref on
vcm the error is −0.053% to −0.071%, and the step −0.27 mV to −0.48 mV.

A coeff run at a corner took 23 s to 31 s of CPU and a mismatch sample 21 s to
29 s, and a settle run 45 s to 57 s (cpu_s).

Reset and overload on the schematic
-----------------------------------

From the same run.

.. list-table::
   :header-rows: 1

   * - corner
     - reset_err_mv
     - vout, sum at the end of the overload (V)
     - stress_max_v
     - junction_fwd_v
     - cpu_s
   * - tt
     - 0.10
     - 1.767, 0.709
     - 1.897
     - 0.120
     - 83.1
   * - tt_cold
     - 0.05
     - 1.773, 0.709
     - 1.899
     - 0.097
     - 93.8
   * - tt_hot
     - 0.24
     - 1.756, 0.708
     - 1.892
     - 0.095
     - 96.4
   * - ss_cold
     - 1.67
     - 1.772, 0.707
     - 1.912
     - 0.115
     - 98.0
   * - ss_hot
     - 0.16
     - 1.755, 0.708
     - 1.895
     - 0.100
     - 79.8
   * - ff_cold
     - 0.03
     - 1.773, 0.709
     - 1.891
     - 0.095
     - 87.7
   * - ff_hot
     - 0.12
     - 1.757, 0.709
     - 1.881
     - 0.089
     - 102.1

reset_hold (at most 10 mV), stress_overload (at most 1.98 V) and
junction_fwd_overload (at most 0.3 V) are met at every corner. The gate of
xs2 now stands at vcm plus the boost while sum drifts in the overload.
``lib/stress.tcl`` run again on the raw files of this run with the three
fingers of xs2 alone reads 1.603 V at tt, 1.691 V at ss_cold, 1.653 V at
ss_hot and 1.549 V at ff_cold, the gate to the sum side at the end of the
overload, under the 1.89 V to 1.91 V of the switches' own boosters, which set
the row. At the end of the overload sum sits at 0.71 V, against 0.65 V with
the first switch.

Swing and in-circuit stress on the schematic
--------------------------------------------

From the same run. The low and high ends are the centres of the last good
levels.

.. list-table::
   :header-rows: 1

   * - corner
     - low end (V)
     - high end (V)
     - swing_vpp
     - stress_max_v
     - junction_fwd_v
     - cpu_s
   * - tt
     - 0.393
     - 1.392
     - 0.999
     - 1.894
     - 0.094
     - 109
   * - tt_cold
     - 0.394
     - 1.393
     - 0.999
     - 1.899
     - 0.094
     - 126
   * - tt_hot
     - 0.418
     - 1.343
     - 0.925
     - 1.890
     - 0.090
     - 125
   * - ss_cold
     - 0.395
     - 1.394
     - 0.999
     - 1.912
     - 0.118
     - 124
   * - ss_hot
     - 0.419
     - 1.343
     - 0.925
     - 1.892
     - 0.092
     - 110
   * - ff_cold
     - 0.393
     - 1.392
     - 0.999
     - 1.892
     - 0.092
     - 119
   * - ff_hot
     - 0.392
     - 1.342
     - 0.950
     - 1.883
     - 0.083
     - 100

swing (at least 0.8 V) is met at every corner, with 0.925 V at ss_hot. At the
hot corners the high end, about 1.34 V, sets the width, and the low end is
found at 0.42 V except at ff_hot. Where the outermost level of a run is still
good (both ends at tt and the cold corners, the low end at ff_hot), the end is
the reach of the walk and the true end lies further out, which the open list
keeps as a study. stress_circuit (at most 1.98 V) and junction_fwd (at most
0.3 V) are met at every corner, with 1.912 V and 0.118 V at ss_cold.

A swing run takes 100 s to 126 s of CPU, where the 38-cycle walk took 172 s
to 244 s.

At tt the swing is also held against the gain of the OTA alone. The closed
form gives a per-cycle
error of (1 + (Cx + Cs + Cp)/Cf)/A, and with the schematic's
1 + (80 + 979.6 + 4.2)/3918 = 1.27 an error of 0.5% needs A ≥ 254 (48.1 dB).
A copy of ``benches/ota_dc.sp`` with the output held at 0.30 V to 1.50 V in
10 mV steps, run at tt outside the configuration, reads 72.4 dB at vcm and
crosses 48.1 dB at 0.324 V and 1.446 V. The 47.7 dB of the architecture's
budget (A = 242) moves these to 0.322 V and 1.448 V. By its DC gain alone
the OTA would hold the coefficient over 1.12 V. With the first switch, whose
walk reached both ends, the swing bench read 1.00 V at tt, with 0.19% at the
0.40 V level and 0.38% at the 1.40 V level. The closed form with the DC gain
at the end of each of a level's two steps, weighted by their inputs, with the
0.08% that the levels near vcm read added, gave 0.26% and 0.45% for these
two. With ref on vcm the walk's 0.39 V level reads 0.14% and its 1.39 V level
0.26% at tt.

Checks against a second calculation
-----------------------------------

Coefficient at tt. The closed form of the two-plate gain error is
(1 + (Cx + Cs + Cp)/Cf)/A. With the in-circuit gain A = 3608, Cs = 979.6 fF,
Cf = 3918 fF, about 81 fF on sum (half of the input device's 145 fF of cgg,
as the sizer counts it, and the overlaps of xs2 and xreset) and about 6.1 fF
of overlap on cs_top (the 12 µm switches of xs1 and xs2), it gives 0.035%.
The bench reads −0.058%. The remaining 0.023% is not in the closed form. With
the first switch the bench read −0.098% against 0.033% by hand, and most of
the difference was the boost charge that xs2 drew from cs_top.

Settling at tt. With no wiring on the schematic, β is
3918 / (3918 + 979.6 + 81 + 6.1) = 0.786 and the load 1 pF plus Cf in series
with Cs + Cx + Cp, 1.84 pF. ota_dc gives 63.6 MHz into 2.2 pF, so about
76 MHz into 1.84 pF, βfu = 60 MHz and τ = 2.66 ns. 0.1% takes 6.9τ =
18.4 ns, and the 1.1 ns from p2 to p2d before charge moves brings it to
19.5 ns, against 20.5 ns for the positive step.

Stray at cs_bot. ``tclsh ricstray.tcl strays`` on the extraction of the
layout of 4da22da reads cs_bot_stray_ff = 21.98 (18.55 fF to vss, 3.39 fF
to vcm, 0.05 fF to vdd). By hand from the drawn net (areas and perimeters
measured on the GDS with KLayout) and the area and perimeter capacitances to
substrate of Magic's sky130A tech file: metal3 664.2 µm² and 266.6 µm at
12.37 aF/µm² and 40.99 aF/µm, 19.14 fF; metal2 21.9 µm² and 58.3 µm,
2.58 fF; metal1 3.8 µm² and 34.2 µm, 1.49 fF; li1 2.8 µm² and 33.7 µm,
1.47 fF; 24.7 fF in all, 12% over the tool's figure, inside the 20% that
the requirements allow. The hand figure takes every edge to substrate, where
the extraction gives part of it to neighbouring nets (3.97 fF to vout,
3.04 fF to vin, 48.0 fF to cs_top through the capacitor's own plates).

Coefficient at tt after extraction. The extraction puts 48.0 fF between
cs_top and cs_bot and 195.9 fF between sum and vout beside the MiM devices
(``signoff extract`` of the layout of 4da22da), the units' own plate-to-plate capacitance
outside the model's area, about 24 fF a unit on both sides. They scale Cs
and Cf by 4.9% and 5.0%, so the ratio reads (979.6 + 48.0) / (3918.4 +
195.9) = 0.24977, −0.093%. With about 1.1 pF on the summing side (Cs, its
parallel part, 24 fF to vss, 9 fF to vcm and the OTA's input) β is 0.78, and
1/(βA) with the in-circuit A = 3360 is 0.038%, so −0.13% by hand against
−0.179% from the bench. The rest, 0.05%, is as on the schematic not in the
closed form.

The sizing tool with the extracted strays at tt:
``tclsh ricstray.tcl coeff -cs 1027.6f -cf 4114.3f -cp 22.0f -cx 106f -gain 3360``
(Cs and Cf with their plate parts, cp the cs_bot stray from ``strays``, cx
the 33.3 fF sum stray from ``strays`` and half the input pair's cgg as the
sizer counts it, A the in-circuit gain) prints coeff = 0.249668, −0.133%
against 0.25, beside −0.179% from the coeff bench at tt in the run above.
Under one_plate_bottom, ``-plates one`` with cp = 39.0 fF (26.6 fF from
``strays`` on the faulted extraction without the plate part, 9.4 fF of
junction by hand and 3.04 fF to vin) and the fault's in-circuit gain of
3514 prints coeff = −0.259147, a magnitude 3.66% over 0.25, beside 4.63%
from the bench on the faulted block.

one_plate_bottom. The fault puts the top plate of Cs on vcm and switches the
bottom plate, so every capacitance of cs_bot to a quiet node joins Cs. On the
extraction of the faulted layout (``signoff extract`` of 4da22da with the
patch) cs_bot has 50.82 fF to vcm (48.0 fF of it the units' plate-to-plate
part that the unfaulted block has between cs_top and cs_bot), 23.66 fF to
vss, 3.04 fF to vin, 0.13 fF to vdd and 3.1 fF to inner nodes of xs1d and
xs2. The six 4 µm fingers on cs_bot add 5.12 µm² of junction and 24 µm of
gate edge, 9.4 fF at 0.9 V by hand from the tt model's cjs, cjsws and
cjswgs. With Cf and its 195.9 fF beside it, (979.6 + 90.2) / (3918.4 +
195.9) = 0.2600, +4.0%, and +3.8% with the two-plate error of −0.18% taken
in. ``tclsh ricstray.tcl strays`` on the faulted extraction, with the nets
cs_bot and sum, reads cs_bot_stray_ff = 74.61 (vss, vdd and vcm, so the
48.0 fF plate part with it) and 3.04 fF to vin apart; without the plate part
that is 26.6 fF of stray, 2.6% of Cs and its plate part, before the
junctions, which the extraction leaves to the models. The coeff bench on the
faulted block reads coeff_mag_err_pct = 4.63% at tt (``signoff sim`` of
coeff at tt). The 0.8 points between them, about
8 fF, are not found by hand; the charge that xs1d leaves on the bottom plate
as it opens, with no top-plate switch open before it, is not estimated. In
the faults run of the 2-core run of 4da22da the fault reads 4.19% to 5.09%
over the corners, caught on coeff_mag_err and on coeff_err (204.2% to
205.1%). On the schematic, where cs_bot has only the switches' overlap, it
read 0.502% to 0.595%.
cf_halved draws Cf as four units and doubles the coefficient, which
coeff_err catches at 99.37% to 99.55% on the extracted block, and
tail_quarter reads settle_ns of 79.7 ns to 128.4 ns against 40 ns, both at
every corner (faults run of the 2-core run of 4da22da). cs_plate_open fails
lvs of cap_array, where the cut plate leaves a third MiM and a sixth net.

Known limits
------------

settle_predict is missed at ff_cold, 12.4% against 10%, on the positive
step's tail (section Prediction).

reset_hold has the least margin of the rows after extraction, 4.11 mV
against 10 mV at ss_cold. The swing figure is the reach of the walk, a lower
bound, wherever the outermost measured level is still within 0.5%. The
constant step a cycle changes sign after extraction and stays under 0.3 mV.
The stretch row area is missed (33,947 µm² against 30,000 µm²).

At 1.62 V and 125 °C the OTA's gain at 1.35 V falls to about 24 dB (the
crossing study), so the output range at a low supply is narrower than the
0.45 V to 1.35 V of the specification's corners.

The OTA is compensated by its load alone, the 1 pF of next stage on vout:
with no load on vout it oscillates in phase 1 and in reset.

At 1.62 V on slow devices the reset does not hold vout within the 10 mV of
reset_hold when the input is away from vcm during reset, because the reset
switch's gate is only at vdd.
