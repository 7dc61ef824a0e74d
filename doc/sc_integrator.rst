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
behind does not depend on the signal. Every Cs switch is a ``bootsw``. The
reset switch across Cf is a plain nfet_01v8 (20 µm, L = 0.15 µm, two fingers)
whose gate is driven to vdd by rst_buf, so it holds from power-up for as long
as rst is high. ``clkgen`` makes the phases and rst_buf from clk and rst.

The schematic is ``design/sc_integrator.spice``. The layout is not drawn yet.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - vin
     - input
     - signal, full scale vcm ± 0.4 V
   * - vcm
     - input
     - analog ground, 0.9 V, on the OTA's non-inverting input and the
       reference side of the switches
   * - vout
     - output
     - integrator output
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

Switches and phases
-------------------

.. list-table::
   :header-rows: 1

   * - instance
     - tracked side (a)
     - far side (b)
     - clock pair
     - closes
     - opens
   * - xs1
     - vcm
     - cs_top
     - p1, p1_b
     - phase 1
     - first
   * - xs1d
     - vin
     - cs_bot
     - p1d, p1d_b
     - phase 1
     - after p1
   * - xs2
     - cs_top
     - sum
     - p2, p2_b
     - phase 2
     - first
   * - xs2d
     - vcm
     - cs_bot
     - p2d, p2d_b
     - phase 2
     - after p2
   * - xreset
     - sum
     - vout
     - rst_buf
     - while rst is high
     - when rst falls

Benches
-------

The benches take vdd from the corner, drive ibias with 10 µA from vdd, load
vout with 1 pF and run at reltol = 1e-5 with the full-scale input.

``benches/coeff.sp`` resets the integrator in cycle 0, integrates vcm in
cycle 1 without measuring it, then vcm + 0.4 V in cycles 2 and 3 and
vcm − 0.4 V in cycles 4 and 5. vout is read at the end of each phase 2. The
coefficient is the mean rise less the mean fall over 0.8 V, so a constant
injection step cancels. It prints coeff_dev_pct (signed, against 0.25),
coeff_err_pct (its magnitude), coeff_mag_err_pct (the magnitude of the
coefficient against 0.25, which keeps a one-plate stray visible), idd_ma
(−1000 times the mean of i(vdd) over the measured cycles, the 10 µA of ibias
included) and the in-circuit gain of the OTA, −Δvout/Δsum between the ends
of cycles 3 and 5, for information.

``benches/settle.sp`` resets, samples vcm + 0.4 V in one phase 1 and holds clk
low so that phase 2 lasts 0.5 µs, then resets again and does the same with
vcm − 0.4 V. Each step starts where p2 rises through half of vdd and ends at
the last time that vout lies more than 0.1 mV (0.1% of the 0.1 V step) from
its final value. settle_ns is the slower of the two signs. The final value is
the straight line through vout over the last 200 ns of the long phase. At
125 °C the on switches leak about 2 nA into the summing node, and vout drifts
on by 0.1 µV/ns to 0.35 µV/ns after it has settled, which a single final
value would count as 150 ns to 230 ns of settling. The drift is printed. A
window in which vout never leaves the band stops the bench with an error.

``benches/reset.sp`` ramps vdd from 0 V in 100 ns with rst high and vin at
vcm + 0.4 V, holds the reset for four cycles, releases it for a 12-cycle
overload, in which vout saturates and sum drifts away from vcm, and resets
again for two cycles. reset_err_mv is the larger |vout − vcm| at the end of
the two resets. The deck saves only the nodes of the four ``bootsw`` and the
reset switch, and ``lib/stress.tcl`` reads them for stress_max_v and
junction_fwd_v over the whole run, as the stress bench of ``bootsw`` does.

``benches/swing.sp`` walks vout from vcm down to 0.35 V, resets it in
cycle 19, and walks it up to 1.45 V, in 38 cycles with inputs that reach
vcm ± 0.4 V. A level is a full-scale cycle followed by a smaller one of the
opposite sign, such as −0.4 V and then +0.25 V. Its coefficient is the step
difference over the input difference, so a constant injection step cancels,
and it is named by the centre of the span of the three readings. The levels
lie 25 mV apart from 0.40 V to 0.50 V and from 1.30 V to 1.40 V, and two
more on each side lie 100 mV apart, near 0.6 V, 0.7 V, 1.1 V and 1.2 V. The schematic injects about 6 mV each cycle at every
corner, and the input schedule allows for it, or the down walk would stop
110 mV short of 0.35 V. The post script ``benches/swing.tcl`` reads the
inputs and the readings from the raw file and prints each level's centre and
error against 0.25 (level_NN_v, level_NN_err_pct, lowest level first). It
then prints swing_vpp, the width of the widest interval around vcm in which
every level is within the 0.5% of coeff_err. The interval runs between the
centres of the last good levels below and above vcm. In the same pass it measures stress_max_v
and junction_fwd_v over the four ``bootsw`` and the reset switch, as the
reset bench does. It prints nothing when any part fails.

Results on the schematic
------------------------

From ``make signoff``, on the schematic of every cell and 40 mismatch
samples at tt for coeff_mismatch. The whole run took 7 min 53 s of wall time
on 8 cores (54 min of CPU), the faults 132 s of it.

.. list-table::
   :header-rows: 1

   * - corner
     - coeff_dev_pct
     - idd_ma
     - settle_pos_ns
     - settle_neg_ns
     - gain_in_circuit
   * - tt
     - −0.080
     - 0.296
     - 19.6
     - 16.1
     - 3871
   * - tt_cold
     - −0.078
     - 0.290
     - 18.8
     - 15.0
     - 4081
   * - tt_hot
     - −0.092
     - 0.302
     - 16.3
     - 15.0
     - 3127
   * - ss_cold
     - −0.068
     - 0.289
     - 15.9
     - 16.0
     - 4327
   * - ss_hot
     - −0.078
     - 0.302
     - 20.4
     - 18.7
     - 3273
   * - ff_cold
     - −0.090
     - 0.290
     - 18.4
     - 13.8
     - 3820
   * - ff_hot
     - −0.114
     - 0.302
     - 26.1
     - 17.8
     - 2959

coeff_err (at most 0.5%), settle (at most 40 ns), idd (at most 1 mA) and
coeff_mag_err are met at every corner. Over the 40 samples the signed
deviation runs from −0.181% to +0.011%, a three sigma of 0.096% against
0.5%. The rows stay on the open list until the layout is extracted.

A coeff run took 41 s of CPU at tt and a settle run 41 s (cpu_s). The
architecture's budget, which is for the extracted netlist, is 30 s for coeff
and 45 s for settle, so coeff is already over its line on the schematic and
will need fewer time steps or a split once the layout exists.

Reset and overload on the schematic
-----------------------------------

From ``signoff sim signoff/sc_integrator.toml reset --schematic``.

.. list-table::
   :header-rows: 1

   * - corner
     - reset_err_mv
     - vout, sum at the end of the overload (V)
     - stress_max_v
     - junction_fwd_v
     - cpu_s
   * - tt
     - 0.16
     - 1.769, 0.672
     - 1.921
     - 0.753
     - 102.5
   * - tt_cold
     - 0.75
     - 1.774, 0.671
     - 1.943
     - 0.639
     - 108.3
   * - tt_hot
     - 0.21
     - 1.760, 0.672
     - 1.916
     - 0.526
     - 100.8
   * - ss_cold
     - 2.07
     - 1.774, 0.673
     - 1.961
     - 0.615
     - 110.3
   * - ss_hot
     - 0.23
     - 1.760, 0.672
     - 1.920
     - 0.604
     - 99.4
   * - ff_cold
     - 0.39
     - 1.773, 0.669
     - 1.910
     - 0.625
     - 119.2
   * - ff_hot
     - 0.14
     - 1.760, 0.672
     - 1.898
     - 0.532
     - 96.7

reset_hold (at most 10 mV) and stress_overload (at most 1.98 V) are met at
every corner. junction_fwd_overload (at most 0.3 V) is missed at every
corner: while vdd ramps up, the vdd side of xcharge in each ``bootsw``
forward-biases into the n-well that it shares with the boost node, which
lags behind vdd. The well of xcharge and xconn would have to follow the
higher of vdd and top, which ``bootsw`` does not do yet, and the row stands
on the open list. A reset run takes 97 s to 119 s of CPU, over the 80 s that
the architecture's budget gives it.

Swing and in-circuit stress on the schematic
--------------------------------------------

From ``signoff sim signoff/sc_integrator.toml swing --schematic``. The low
and high ends are the centres of the last good levels. The worst level
column gives the largest error at or inside the ends, with its centre. The last column is
junction_fwd_v over the run after the reset cycle, read again from the same
raw file, for information.

.. list-table::
   :header-rows: 1

   * - corner
     - low end (V)
     - high end (V)
     - swing_vpp
     - worst level (%)
     - stress_max_v
     - junction_fwd_v
     - after cycle 0
     - cpu_s
   * - tt
     - 0.401
     - 1.402
     - 1.001
     - 0.384 (1.402 V)
     - 1.921
     - 0.731
     - 0.337
     - 188
   * - tt_cold
     - 0.401
     - 1.402
     - 1.001
     - 0.193 (1.402 V)
     - 1.944
     - 0.665
     - 0.378
     - 205
   * - tt_hot
     - 0.427
     - 1.329
     - 0.902
     - 0.383 (0.427 V)
     - 1.916
     - 0.625
     - 0.275
     - 193
   * - ss_cold
     - 0.393
     - 1.394
     - 1.001
     - 0.164 (1.394 V)
     - 1.963
     - 0.662
     - 0.363
     - 218
   * - ss_hot
     - 0.423
     - 1.350
     - 0.927
     - 0.500 (1.350 V)
     - 1.920
     - 0.658
     - 0.271
     - 201
   * - ff_cold
     - 0.409
     - 1.410
     - 1.001
     - 0.230 (1.410 V)
     - 1.911
     - 0.664
     - 0.393
     - 219
   * - ff_hot
     - 0.432
     - 1.332
     - 0.900
     - 0.401 (1.332 V)
     - 1.898
     - 0.592
     - 0.288
     - 189

swing (at least 0.8 V) is met at every corner, with 0.900 V at ff_hot. At the
cold corners every level is good, and the width is that of the walk, about
1.00 V. At the hot corners the high end comes nearer vcm than the low one.
At ss_hot the level at 1.350 V reads 0.4998% and counts as good, and the next
at 1.373 V reads 0.81%. The low end is 0.42 V to 0.43 V at the hot corners, where the lowest
level, near 0.40 V, reads 0.53% to 0.65%.

stress_circuit (at most 1.98 V) is met at every corner, with 1.963 V at
ss_cold on xmidup in xs2. junction_fwd (at most 0.3 V) is missed at every
corner. Its worst case is the first opening of xs2d at
26 ns, when the vdd side of xcharge forward-biases into the n-well that it
shares with the boost node, because the run starts from an operating point
in which no boost capacitor is charged. After the reset cycle the same
junction still reaches 0.27 V to 0.39 V each time xs2d opens, above the
limit at the cold and tt corners. This is the fault that the reset bench
shows at power-up, and the row stays on the open list until ``bootsw`` ties
the well of xcharge and xconn to the higher of vdd and top.

A swing run takes 188 s to 219 s of CPU.

At tt the swing is also held against the gain of the OTA alone. The closed
form gives a per-cycle
error of (1 + (Cx + Cs + Cp)/Cf)/A, and with the schematic's
1 + (80 + 979.6 + 4.2)/3918 = 1.27 an error of 0.5% needs A ≥ 254 (48.1 dB).
A copy of ``benches/ota_dc.sp`` with the output held at 0.30 V to 1.50 V in
10 mV steps, run at tt outside the configuration, reads 72.4 dB at vcm and
crosses 48.1 dB at 0.324 V and 1.446 V. The 47.7 dB of the architecture's
budget (A = 242) moves these to 0.322 V and 1.448 V. By its DC gain alone
the OTA would hold the coefficient over 1.12 V, and the swing bench reads
1.00 V at tt because its walk ends there, with 0.19% at the 0.40 V level and
0.38% at the 1.40 V level. The closed form with the DC gain at the end of
each of a level's two steps, weighted by their inputs, with the 0.08% that
the levels near vcm read added, gives 0.26% and 0.45% for these two.

Checks against a second calculation
-----------------------------------

Coefficient at tt. The closed form of the two-plate gain error is
(1 + (Cx + Cs + Cp)/Cf)/A. With the in-circuit gain A = 3871, Cs = 979.6 fF,
Cf = 3918 fF, about 80 fF on sum (half of the input device's 145 fF of cgg,
as the sizer counts it, and the overlaps of xs2 and xreset) and about 4.2 fF
of overlap on cs_top, it gives 0.033%. The bench reads −0.080%. The remaining
0.047% is not in the closed form: the switches' charge left on Cs that
depends on the signal, and what is left of settling.

Settling at tt. With no wiring on the schematic, β is
3918 / (3918 + 979.6 + 80 + 4.2) = 0.786 and the load 1 pF plus Cf in series
with Cs + Cx + Cp, 1.84 pF. ota_dc gives 63.6 MHz into 2.2 pF, so about
76 MHz into 1.84 pF, βfu = 60 MHz and τ = 2.66 ns. 0.1% takes 6.9τ =
18.4 ns, and the 1.1 ns from p2 to p2d before charge moves brings it to
19.5 ns, against 19.6 ns for the positive step.

one_plate_bottom. The fault puts the top plate of Cs on vcm and switches the
bottom plate, so the stray on cs_bot joins Cs. On the schematic that stray is
only the gate overlap of xsw in xs1d and of xsw and xin in xs2 (the models
give no junction without drawn areas), about 4.2 fF by hand, or 0.43% of Cs.
The coeff bench reads coeff_mag_err_pct = 0.245% at tt, which with the
two-plate error of −0.080% taken out is a stray of 0.33% of Cs (3.2 fF). The
fault is caught on coeff_err (200.2%, the sign) but not yet on coeff_mag_err,
which needs the bottom plate's own stray of the layout (14.8 fF to vss in the
extracted capacitor array) and stands on the open list until then.
cf_halved draws Cf as four units and doubles the coefficient, which
coeff_err catches at 99.8% at tt.
