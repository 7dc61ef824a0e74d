Crossing study
==============

The specification's corners pair each process with its own resistor and
capacitor corner at 1.8 V. Before the corners count as closed, the shortest
bench of each block is run once outside CI at the crossings that the
specification's ranges allow: slow and cold, fast and hot at a low supply,
and the passives against the transistors. ``make crossings`` runs ron,
stress, stress_lag, clock and the integrator's coeff at the five corners of
``signoff/crossings.toml``, which adds them to the specification's seven. The supply is taken 10% low, at 1.62 V.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - temperature
     - supply
     - res and cap
   * - ss_cold_caplow
     - ss
     - −40 °C
     - 1.8 V
     - low
   * - ff_cold_caphigh
     - ff
     - −40 °C
     - 1.8 V
     - high
   * - ss_hot_lowvdd
     - ss
     - 125 °C
     - 1.62 V
     - high
   * - ff_hot_lowvdd
     - ff
     - 125 °C
     - 1.62 V
     - low
   * - ss_cold_lowvdd
     - ss
     - −40 °C
     - 1.62 V
     - high

Results
-------

Both cells on their extracted netlists, from ``make crossings`` on a clone of
ca3ef19, the change that drives the switch's kick inverter from kick_b,
which runs ``signoff sim signoff/crossings.toml BENCH --corner CORNER``.

.. list-table::
   :header-rows: 1

   * - corner
     - ron_max_ohm
     - stress_max_v
     - boost_lo_v
     - junction_fwd_v
     - gap_ns
     - delay_ns
     - phase2_ns
   * - ss_cold_caplow
     - 189.1
     - 1.884
     - 1.339
     - 0.125
     - 3.241
     - 1.325
     - 45.47
   * - ff_cold_caphigh
     - 81.4
     - 1.861
     - 1.420
     - 0.109
     - 2.305
     - 0.944
     - 46.77
   * - ss_hot_lowvdd
     - 250.2
     - 1.767
     - 1.293
     - 0.113
     - 4.102
     - 1.659
     - 44.30
   * - ff_hot_lowvdd
     - 216.4
     - 1.685
     - 1.229
     - 0.125
     - 2.908
     - 1.185
     - 45.95
   * - ss_cold_lowvdd
     - 224.4
     - 1.841
     - 1.278
     - 0.121
     - 4.715
     - 1.930
     - 43.40

The clock generator holds its three rows at every crossing, with the least
margin on phase 2 at ss −40 °C and 1.62 V (43.40 ns against 43 ns). The switch
keeps its stress under 1.98 V and every junction under 0.3 V of forward bias
everywhere. Its on-resistance is largest at ss 125 °C and 1.62 V, 250.2 Ω
against the 400 Ω of the ron row (240.5 Ω before the kick drive was changed,
and 441 Ω with the first cell). The boost at 1.8 V is largest at ff −40 °C
with high capacitance, 1.420 V, under the 1.5 V of the architecture.

The OTA was run on its extracted netlist with
``signoff sim signoff/crossings.toml ota_dc --corner CORNER``, whose post
script stops at these corners because the sizer predicts none of them, so
the figures below are read from each run's log. ``make crossings`` leaves
ota_dc out for that reason. The figures are those of the OTA redrawn at the
tables' finger widths, run on commit 381acc7.

.. list-table::
   :header-rows: 1

   * - corner
     - gain at 0.45 V, dB
     - at 0.9 V
     - at 1.35 V
     - ugf, MHz
     - phase margin, °
   * - ss_cold_caplow
     - 70.6
     - 73.6
     - 68.7
     - 67.3
     - 58.6
   * - ff_cold_caphigh
     - 69.9
     - 72.8
     - 68.3
     - 68.6
     - 58.5
   * - ss_hot_lowvdd
     - 59.7
     - 70.5
     - 24.3
     - 49.6
     - 61.5
   * - ff_hot_lowvdd
     - 61.0
     - 69.9
     - 24.6
     - 50.5
     - 61.6
   * - ss_cold_lowvdd
     - 70.6
     - 72.8
     - 39.0
     - 67.0
     - 57.8

The ota_gain row at 0.9 V holds at every crossing. At 1.62 V the pfet stack
has only 0.27 V above 1.35 V, so the gain there falls to 24 dB at 125 °C,
and the output range at a low supply ends well below 1.35 V. The
specification's swing row is set at 1.8 V, and the crossings were run before
the swing bench was built.

Clock complement lagging the phase
----------------------------------

A trial deck of the lone switch, started from the operating point with clk_b
0.15 ns behind clk, once read 2.02 V to 2.07 V on xpgclk's gate-source at tt,
tt −40 °C and ss −40 °C. ``benches/stress_lag.sp`` keeps that case as a
crossing bench. It is the stress bench, with its power-up ramp and both
instances, with both edges of clk_b 0.15 ns behind those of clk, so that both
clocks are high for 0.15 ns as the switch closes and both low as it opens.
``make crossings`` runs it at the five crossings. The figures below are from
``signoff sim signoff/crossings.toml stress_lag`` on the extracted cell with
ref, at the seven corners of the specification and the five crossings, on
commit 2aacfa8 with the bench added.

.. list-table::
   :header-rows: 1

   * - corner
     - stress_max_v
     - worst pair
     - junction_fwd_v
     - stress_max_v without the lag
   * - tt
     - 1.917
     - xpgcas gate-source
     - 0.117
     - 1.864 to 1.874 over the seven
   * - tt_cold
     - 1.910
     - xpgcas gate-source
     - 0.110
     -
   * - tt_hot
     - 1.918
     - xpgcas gate-source
     - 0.154
     -
   * - ss_cold
     - 1.920
     - xconn g to top
     - 0.114
     -
   * - ss_hot
     - 1.928
     - xpgcas gate-source
     - 0.128
     -
   * - ff_cold
     - 1.908
     - xpgcas gate-source
     - 0.108
     -
   * - ff_hot
     - 1.906
     - xpgcas gate-source
     - 0.121
     -
   * - ss_cold_caplow
     - 1.918
     - xpgcas gate-source
     - 0.118
     - 1.683 to 1.878 over the five
   * - ff_cold_caphigh
     - 1.911
     - xconn g to top
     - 0.106
     -
   * - ss_hot_lowvdd
     - 1.755
     - xoff1 g to mid
     - 0.125
     -
   * - ff_hot_lowvdd
     - 1.729
     - xpgcas gate-source
     - 0.123
     -
   * - ss_cold_lowvdd
     - 1.839
     - xoff1 g to mid
     - 0.106
     -

After the kick inverter was moved onto kick_b, ``make crossings`` on ca3ef19
read stress_max_v of 1.909 V, 1.921 V, 1.747 V, 1.726 V and 1.860 V at the
five crossings in the order above, and junction_fwd_v of at most 0.119 V.
The seven corners of the specification were not run again with the lag.

The lag adds about 0.05 V at 1.8 V, and every device stays under 1.98 V, with
0.05 V to spare at ss 125 °C. xpgclk itself reads 1.852 V to 1.869 V at the
seven corners. The bench starts from its power-up ramp, and the trial deck
started from the operating point, which this study did not repeat, so the
2.02 V to 2.07 V of the trial is not explained here.

The extracted ``clkgen``, loaded by four switches in ``benches/clock.sp``,
gives every complement a lag behind its phase, largest where the phase falls:
0.087 ns (ff 125 °C) to 0.125 ns (p2_b behind p2 at ss −40 °C), and 0.062 ns
to 0.098 ns where the phase rises. The lag that the bench applies is 0.025 ns
more than the largest that the integrator's own clocks give. The clock bench
was not run at the crossings for this figure.

Integrator
----------

The integrator's shortest bench, coeff, runs on the extracted block at the
five crossings as the bench ``coeff_crossing`` of ``signoff/crossings.toml``,
which is ``benches/coeff.sp`` without the prediction's post script, because
the sizer predicts no gain at these corners. The figures are from
``signoff sim signoff/crossings.toml coeff_crossing --corner CORNER``, first
on the layout of 5d8ec33 and then, after the repair below, from
``make crossings`` on a clone of ca3ef19.

.. list-table::
   :header-rows: 1

   * - corner
     - coeff_dev_pct, 5d8ec33
     - coeff_dev_pct, ca3ef19
     - step_mv, ca3ef19
     - idd_ma, ca3ef19
     - in-circuit gain, ca3ef19
   * - ss_cold_caplow
     - −96.5
     - −0.183
     - 0.376
     - 0.323
     - 3781
   * - ff_cold_caphigh
     - −0.155
     - −0.143
     - 0.078
     - 0.326
     - 3477
   * - ss_hot_lowvdd
     - −0.184
     - −0.175
     - 0.200
     - 0.330
     - 2102
   * - ff_hot_lowvdd
     - −0.218
     - −0.208
     - 0.303
     - 0.331
     - 2191
   * - ss_cold_lowvdd
     - −101.6
     - −0.156
     - 0.311
     - 0.314
     - 3150

On the layout of 5d8ec33 the block stopped integrating at ss −40 °C with low
capacitance and at ss −40 °C with 1.62 V: the output barely moved with the
input. Probing the same decks gave the cause. Each ``bootsw`` precharges its
boost capacitor through xcharge, whose gate is the pump node that the kick
capacitor lifts above vdd when clk falls. In the integrator, where clk_b
lags clk, the other side (kick_b, from clk_b) fell about 0.3 ns after kick
rose, so the cross-coupled xpump, its gate still on the boosted pump_b,
clamped pump to vdd while it rose. At ss_cold_caplow the pump of xs2d
reached only 2.05 V where its other side reached 3.23 V, the boost
capacitor's top precharged to 1.2 V instead of vdd, and in phase 2 of the
cycle at vcm + 0.4 V the gate of xs2d stayed between 1.3 V and 1.6 V while
cs_bot sat at 1.3 V, so the bottom-plate switch never closed. At
ss_cold_lowvdd the pump reached 2.01 V and the gate 1.05 V. Widening xin,
the device that ties the boost capacitor's bottom plate to ref, from 1 µm
to 4 µm in all four switches made no difference (−102.7%). At the
specification's ss_cold corner the block worked, with the pump of xs2d at
2.28 V and the gate of the closed switch at 1.97 V, about 1.07 V over vcm
where the lone cell is boosted by 1.36 V or more.

The repair drives the kick inverter from kick_b instead of clk, so that
kick rises only after kick_b has fallen (the ``bootsw`` datasheet). The same
edit of the flat extraction at ss_cold_caplow took pump to 3.17 V, the boost
capacitor's top to 1.79 V and the gate of xs2d to 2.13 V, and the block
integrated again. Both crossings are now within the specification's rows
of the coeff bench, and at the specification's corners every row is still
met (the integrator's datasheet), with stress_circuit at 1.920 V and
reset_hold at 4.11 mV at ss_cold, where they were 1.936 V and 7.98 mV.

At 1.62 V on slow devices the reset does not hold vout within the 10 mV of
reset_hold when the input is away from vcm during reset, because the reset
switch's gate is only at vdd. The coeff bench resets with vin at vcm, so the
crossing run does not show it, and the reset bench is not run at the
crossings. The miss at ss_cold_lowvdd and ss_hot_lowvdd is on the open list.
