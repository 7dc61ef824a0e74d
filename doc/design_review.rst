Design review
=============

The architecture of the stray-insensitive integrator was given, together with
*Integrator and brown-out detector requirements*, to reviewers who had no part in
it, as the paragraph "Design review" of the requirements asks. Each pass hunted
one kind of failure across the whole design (ordinary operation, limits, errors
and mode changes, and the budgets). The work was done by reading, by hand
calculation, with ngspice operating points of kit devices and with behavioural
decks, and nothing was built. The architecture was then fixed as the rows
DR-1 to DR-11 below give, and no limit of the specification was eased.

A second reading of the architecture and of the specification found four more
cases, R2-1 to R2-4. They were read and not simulated, and the figures in their
rows come from hand calculation only.

At this stage the capacitor array (``cap_array``), the bootstrapped switch
(``bootsw``, redrawn for R4-1 and R4-2) and the clock generator (``clkgen``)
are built and signed off,
and the OTA (``ota_fc``) and the integrator (``sc_integrator``) are simulated
at the schematic. The test of every other finding comes with a later part,
as the last column states.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - id
     - severity
     - failing case
     - fix or reason for none
     - test or run that covers it
   * - DR-1
     - high
     - The planned transmission gate (nfet 2 µm, pfet 4 µm, L 0.15 µm)
       measured 4.1 kΩ at 0.9 V at tt 27 °C, 16.9 kΩ at ss −40 °C and about
       70 kΩ at 1.0 V and ss −40 °C, and it sampled only 54% of a 1.1 V
       input in phase 1 at ss −40 °C, for a coefficient error of −52% there.
     - Every switch is a bootstrapped nfet_01v8 (cell ``bootsw``) with Ron of
       at most 400 Ω from 0.4 V to 1.4 V at every corner and no device
       terminal pair above 1.98 V. R2-3 narrows which pairs count.
     - The project rows ron (ron.ron_max_ohm) and stress
       (stress.stress_max_v) of the extracted ``bootsw`` at all 7 corners in
       ``make signoff``: at most 293 Ω (ss_hot) and 1.917 V (ss_hot). coeff
       and settle at tt_cold and ss_cold come with the integrator.
   * - DR-2
     - high
     - With 0.5 kΩ per switch the settling moved from 29.8 ns to 33.9 ns
       (+14%), outside the 10% band of settle_predict, because the budget and
       the tool had no switch term, the gm/ID tables stopped at VSB 0.4 V and
       the bench timed from p2 although charge moves only once p2d closes.
     - Switch resistance enters the settling budget. The gm/ID tables reach
       VSB 1.3 V, and the delay from p2 to p2d is part of the prediction.
     - tests/settle_model.test holds the settling integration within 5% of
       behavioural ngspice decks of a two-pole OTA with the non-dominant
       poles at 2.5, 4 and 10 times β fu and 0.5 kΩ switches (0.02% at
       worst), with the bottom-plate switch closing 1 ns after the top one.
       settle_predict has figures at every corner in ``signoff sim`` of
       settle on 19c50ec, with the extracted wiring of the OTA's fold nodes
       and mirror gate in the poles: 0.9% to 12.4%, missed at ff_cold
       (the integrator's datasheet, section Prediction).
   * - DR-3
     - high
     - With L = 0.5 µm in the output branch the OTA reached 57 dB at ss 125 °C
       and ff 125 °C, below the 60 dB row, and 41 dB to 46 dB at the swing ends
       at ss 125 °C, where 0.5% per cycle needs 47.7 dB.
     - The output branch is sized for Vdsat ≤ 0.15 V at 125 °C, with L 2 µm
       fold sources and L 1 µm cascodes and mirror. The sizer checks the gain
       at both swing ends at every corner and rechecks both non-dominant
       poles.
     - ota_dc on the schematic of ``ota_fc`` as ``ricstray.tcl ota`` sized
       it: 57.4 dB at 0.45 V and 55.0 dB at 1.35 V at ss_hot, 58.6 dB and
       55.2 dB at ff_hot, and at least 70.4 dB at 0.9 V at every corner. On the extracted
       cell the figures stay within 0.1 dB of these. Swing at ss_hot comes
       with the integrator.
   * - DR-4
     - medium
     - At gm/ID 16 and ss −40 °C the input pair left the tail node at 0.10 V,
       and at 0.056 V when phase 2 steers the current to one side, where the
       tail lost a fifth of its current, while at 125 °C the same pair gave
       0.58 mS against 0.75 mS.
     - The pair is sized for gm ≥ 0.75 mS at ss 125 °C (W ≈ 40 µm,
       L 0.5 µm), which runs it at gm/ID ≈ 21 at ss −40 °C with the tail node
       near 0.15 V. The tail is at least 80 µm wide at L 1 µm. The fallback to
       vcm = 1.0 V is removed, because it put the switches at their worst
       point.
     - The sizer's check of the tail at ss_cold from the gm/ID tables, 90 mV
       at rest and 64 mV with 75 mV of imbalance, with tests just inside and
       just past 50 mV. The sizer aims at 0.744 mS at ss_hot, and ota_dc on
       the schematic gives 0.731 mS there (52.9 MHz into 2.2 pF), under the
       0.75 mS of the budget, which the settle row will judge. The ss_cold
       operating point of the extracted cell comes with the OTA layout.
   * - DR-5
     - high
     - The OTA sizes lived only in the generated netlist, so tail_quarter
       would have left the extracted tail at full width and passed settle,
       and any resize would have broken LVS.
     - ``layout/ota_fc.tcl`` reads every W, L and finger count from
       ``design/ota_fc.spice``. The tail_quarter fault patches that file and
       is built with ``make layout``.
     - ``layout/ota_fc.tcl`` reads every size from ``design/ota_fc.spice``
       through ``lib/netlist.tcl``, whose test draws a copy with a changed
       tail width and reads it back from the extraction. tail_quarter is
       caught by settle on the schematic of the integrator (104 ns at ss_hot
       in a trial run), and its faulted copy passed lvs in
       ``signoff run --only lvs``.
   * - DR-6
     - medium
     - The benches read p2, p2d and sum, which were not labelled, and under a
       layout fault a bench can probe only labelled nets, so each spec fault
       would have ended in a void run, which is no catch.
     - p1, p1d, p2, p2d, sum, cs_top and cs_bot are labelled on metal in the
       top cell of ``sc_integrator``.
     - The faults run of the 2-core run of 4da22da, on the extracted block:
       one_plate_bottom fails coeff_mag_err with 4.19% to 5.09% and
       coeff_err with 204.2% to 205.1%, cf_halved fails coeff_err with
       99.37% to 99.55% and tail_quarter fails settle with 79.7 ns to
       128.4 ns, each at all seven corners, and cs_plate_open fails lvs.
   * - DR-7
     - medium
     - The one_plate_bottom fault inverts the coefficient, so coeff_err reads
       about 202% even with no stray and shows nothing of the (Cs + Cp)/Cf
       error that the fault is meant to expose.
     - coeff also prints coeff_mag_err_pct, a project row at 0.5% that
       one_plate_bottom targets. spec:coeff_err stays as a second entry.
     - The coeff bench prints coeff_mag_err_pct, and one_plate_bottom is a
       fault on it and on coeff_err, in the schematic and the layout. On the
       extracted block it reads 4.63% at tt against 3.8% by hand from the
       faulted extraction's capacitances (the integrator's datasheet, section
       Checks against a second calculation), and 4.19% to 5.09% over the
       corners. ``strays`` on the faulted extraction gives cs_bot 74.61 fF
       to vss, vdd and vcm, of which 48.0 fF are the capacitor's own plates
       and the rest, with the junctions by hand, makes up the 3.8%.
   * - DR-8
     - medium
     - ngspice reports i(vdd) = −1 mA for a 1.8 kΩ load on 1.8 V, so an
       idd_ma taken as the mean of i(vdd) would be negative and would meet its
       lone maximum by its sign alone.
     - idd_ma is −1000 times the mean of i(vdd).
     - A test of the coeff bench on a stand-in with 1.8 kΩ from vdd to vss,
       which prints idd_ma = 1.01 with the bench's 10 µA of ibias, as the
       hand figure gives.
   * - DR-9
     - high
     - At about 46 s of CPU per simulated µs for 110 transistors at
       reltol 1e-6, coeff took about 43 s and swing 230 s to 450 s per corner,
       which brought CI to about 66 minutes on 2 cores, over its time limit.
     - The coefficient benches use reltol 1e-5 with inputs of ±0.4 V. coeff
       runs six cycles and swing at most 40, and each run prints its CPU
       seconds. The budget table is set again from the first timed run of the
       extracted netlist.
     - The whole ``.ci/run`` on a fresh clone with an empty HOME, under
       ``taskset -c 0,1``, after the switch was redrawn (integrator still at
       the schematic): 2,901 s (48.4 min), of which make test 77 s and
       make signoff 2,819 s (spec 2,265 s, faults 519 s, drc 44 s, lvs 38 s,
       pex 37 s). CPU per run from cpu_s: coeff 32 s to 38 s, settle 37 s to
       55 s, reset 74 s to 104 s, swing 176 s to 209 s, ron 10 s to 13 s and
       stress 13 s to 16 s. coeff, reset and swing take time steps of up to
       1 ns between edges since that change, which saved 40% of their CPU.
       After ``bootsw`` got its ref port (R4-10), the coeff bench measures
       one step of each sign and the swing bench walks each end from an
       initial condition on Cf in 24 cycles. The whole ``.ci/run`` of
       2aacfa8, on a fresh clone with an empty HOME under
       ``taskset -c 0,1``, took 2,488 s (41.5 min): make test 110 s and
       make signoff 2,375 s (spec 1,837 s, faults 513 s, drc 12 s, lvs 32 s,
       pex 31 s). CPU per run: coeff 23 s to 31 s, a mismatch sample 21 s to
       29 s, settle 45 s to 57 s, reset 80 s to 102 s, swing 100 s to 126 s,
       clock 36 s to 44 s, ron 10 s to 16 s, stress 13 s to 19 s and ota_dc
       under 1 s. The same run of 8c88965, which differs only in the open
       list, passed in 2,553 s (42.6 min): make test 122 s and make signoff
       2,428 s (spec 1,932 s, faults 470 s). With the integrator extracted
       whole, and the swing walk cut to three levels of each end: the run of
       4da22da took 2,730 s (45.5 min; make test 91 s, make signoff 2,637 s,
       of which spec 1,955 s and faults 662 s), with coeff 26 s to 37 s,
       settle 54 s to 68 s, reset 102 s to 131 s, swing 85 s to 106 s, clock
       32 s to 35 s, ron 10 s to 11 s and stress 12 s to 14 s a run. The run
       of 3d316ee, with one warm-up cycle more in the swing walk, took
       3,216 s (53.6 min; make test 103 s, make signoff 3,109 s, spec
       2,330 s, faults 759 s), with every bench 10% to 30% slower a run on
       the same machine (reset 125 s to 171 s, swing 115 s to 141 s). The
       run of 50d02d7, with the clock bench's steps of up to 50 ps, a
       0.3 µs settle window and KLU, took 3,322 s (55.4 min; make test
       133 s, make signoff 3,186 s, spec 2,309 s, faults 846 s with
       guard_ring_deleted), and KLU cost 204 s on one stress run; b193fa9
       takes KLU out. The run of eb70870, with the prediction post scripts
       on coeff and settle and the sizer's table of output levels, took
       3,070 s (51.2 min; make test 135 s, make signoff 2,932 s, spec
       2,348 s, faults 550 s), with coeff 29 s to 56 s, settle 59 s to
       71 s, reset 110 s to 146 s, swing 112 s to 139 s, clock 20 s to
       22 s, ron 10 s to 13 s, stress 12 s to 17 s and ota_dc 1 s a run.
       The 50-minute line is held on the faster figure only, and stands on
       the open list.
   * - DR-10
     - medium
     - The swing bench named each level by its start and swept 150 mV upward
       from it, so an OTA good from 0.45 V to 1.35 V would have read 0.75 Vpp
       against the 0.8 V row.
     - Each level is one pair of unequal opposite steps that straddles it and
       is named by its centre. The levels are taken in one walk of at most 40
       cycles, with 25 mV spacing only near the ends.
     - The swing bench's tests run it on stand-ins whose coefficient edges
       are known, equally and unequally far from vcm, and read each end and
       swing_vpp within 25 mV. At tt the bench is held against a DC sweep of
       the OTA in the integrator's datasheet.
   * - DR-11
     - medium
     - The difference method cancels only injection that repeats every cycle,
       and the leak over unequal starting levels (0.007% to 0.034%) and the
       release of reset (0.014% to 0.035%) together took most of the 0.05%
       band of coeff_predict.
     - One unmeasured cycle follows reset. The prediction runs the charge
       model over the bench's input sequence with the extracted strays,
       instead of the closed form alone. The in-circuit gain that this fix
       first used is replaced under R2-2.
     - The coeff bench runs one unmeasured cycle after reset. The charge
       model over the bench's sequence is held within 0.005 points of an
       ngspice deck with ideal switches and an ideal-gain OTA at A = 398
       and 1000 (tests/prediction.test, 0.00006 points at worst).
       coeff_predict is met at every corner in the run of
       ``make signoff`` on ca3ef19, at 0.032 to 0.044 points. On 5d8ec33,
       before the switches' kick drive was changed, it read 0.027 to 0.062
       points, missed at tt, tt_hot and ff_hot by charge that the top-plate
       switch left on Cs as it opened (the integrator's datasheet, section
       Prediction).
   * - R2-1
     - high
     - The boost capacitor of a ``bootsw`` is charged only while the switch
       is off, so with rst high from power-up the reset switch is never
       boosted and Cf is not shorted, and a gate boosted once loses 0.5 V in
       100 µs (200 fF at 1 nA, 125 °C) and opens during a long reset.
     - vout must stay at vcm for as long as rst is high, from power-up on.
       Two reset switches clocked on alternate phases were suggested here,
       and R3-1 replaces them with one plain nfet_01v8 on rst_buf.
     - The reset bench ramps vdd with rst high and holds the reset for four
       cycles: vout stays within 2.07 mV of vcm at every corner on the
       schematic (reset_hold, at most 10 mV).
   * - R2-2
     - high
     - The coeff post script feeds coeff_predict with the in-circuit gain of
       the run that it predicts, so a sizer prediction of 70 dB against an
       extracted 60 dB (0.043% against 0.137% at 1/β = 1.37) reads about zero
       instead of the 0.094% that should fail the 0.05% limit.
     - The prediction must use the gain that the sizer predicted for the
       corner, fixed before the bench runs. The in-circuit gain is printed for
       information only, because incomplete settling also shows up as a lower
       gain.
     - The coeff post script takes the gain of each output level from
       ``design/ota_fc.gain``, which the sizer writes. The test
       prediction-r2-2-gain-70db feeds it a 70 dB gain file against a run
       of the ideal-gain deck at 60 dB: predict_delta_pct reads 0.080 and
       fails the 0.05 row. With that deck's capacitors the gain term
       falls by 0.089 points from 60 dB to 70 dB, and the leak of the
       integrator's pole over the bench's sequence takes 0.009 of it back.
       The 0.094% above is the gain term alone at 1/β = 1.37.
   * - R2-3
     - medium
     - The stress bench runs a lone ``bootsw`` whose output follows its input,
       while inside the integrator the p1d gate reaches up to 2.2 V above
       cs_bot at turn-on (vin = 1.3 V) and the reset gate 2.25 V above sum
       (rst rising at vout = 1.35 V), both above 1.98 V.
     - No switch inside ``sc_integrator`` may see more than 1.98 V from gate
       to source, gate to drain or drain to source, including turn-on and
       reset. The junctions are checked apart, because the bulk of
       any such switch sees about 3.2 V. Measuring in circuit, as the next
       column gives, is the suggested way.
     - The swing bench measures all five switches inside ``sc_integrator``
       with vin at both ends of its range and a reset from the low end of
       the walk, and the reset bench covers the reset from an overload above
       the high end. With the redrawn switch (R4-1), stress_circuit reads at
       most 1.911 V and junction_fwd at most 0.118 V on the schematic
       (ss_cold). The first switch missed junction_fwd at every corner.
   * - R2-4
     - medium
     - The settle bench applies only vcm + 0.4 V, while vcm − 0.4 V raises sum
       by 0.17 V and drives more than 100 µA of tail current through the
       output-side input device, whose 100 µA fold source lets the fold node
       collapse, so a negative step taking 42 ns would pass settle and coeff.
     - The slower of the two input signs must settle within the settle row,
       in the bench and in the tool's prediction. Timing both signs and
       sizing the fold sources above the largest tail current during slewing
       is the suggested way.
     - The settle bench times both signs in one run and reports the slower.
       On the schematic the negative step takes 13.8 ns to 18.7 ns and the
       positive 15.9 ns to 26.1 ns over the corners. The prediction of both
       signs comes with the settling model.

The architecture as changed for R2-1 to R2-4 was read once more, together
with the specification, hunting faults between the parts. That pass used
reading, hand calculation, a few ngspice operating points and one small
charge-sharing transient, and gave R3-1 to R3-5. R3-1 replaces the reset
scheme that R2-1 proposed.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - id
     - severity
     - failing case
     - fix or reason for none
     - test or run that covers it
   * - R3-1
     - high
     - An overload (vin held at vcm + 0.4 V) saturates vout at 1.6 V within
       7 cycles, and sum then drifts to about 0.55 V, falling by a factor of
       0.82 a cycle. A bootstrapped reset switch closing across the 1.05 V
       between them puts about 2.6 V from its gate to its far side.
     - The reset switch is one plain nfet_01v8 of about 20 µm whose gate is
       driven to vdd by rst_buf, a buffered copy of rst with no clock in its
       path. No pair of its terminals can then exceed 1.8 V, and nothing needs
       recharging during a long reset.
     - The clock part: ``clkgen`` takes rst_buf from rst through one buf_2,
       and the clock bench, with the 20 µm gate on rst_buf, prints
       rst_delay_ns of 0.136 ns to 0.188 ns over the corners on the
       extracted cell in ``make signoff``. The reset bench
       (12-cycle overload, then a reset) on the schematic meets reset_hold
       (1.86 mV at worst), stress_overload (1.912 V) and, with the redrawn
       switch (R4-1), junction_fwd_overload (0.141 V).
   * - R3-2
     - medium
     - A MiM boost capacitor tuned for a 1.497 V boost at tt gave 1.541 V at
       ss −40 °C with high capacitance, and 29 mV more at a tracked level of
       0.4 V, since the MiM grows by about 16% there and the gate load does
       not. Closing across 0.45 V that is 1.99 V.
     - The boost is held at or under 1.5 V at ss with high capacitance and
       the lowest tracked level. With the plain reset switch, no bootstrapped
       switch closes across more than 0.4 V.
     - The stress bench of ``bootsw`` prints the boost: at most 1.449 V
       (ss_hot, a = 0.4 V) on the redrawn extracted cell in
       ``make signoff``, and 1.438 V at ff −40 °C with high capacitance in
       the crossing study. stress_circuit on the schematic reads at most
       1.911 V.
   * - R3-3
     - medium
     - At 70 dB the whole gain term of the coefficient is 1.365/3162, or
       0.043%, which fits inside the 0.05% band of coeff_predict. Any
       predicted gain from 63.3 dB up then passes, and a gain predicted twice
       too high moves the row by only 0.022%.
     - A post script on ota_dc prints gain_delta_db, the largest difference
       between the simulated and the predicted gain at vcm and at both swing
       ends, and the project row gain_predict holds it to 3 dB.
     - ota_dc's post script prints gain_delta_db against
       ``design/ota_fc.predict``, with tests just inside and just past 3 dB
       of either sign. On the extracted OTA it read 2.5 dB to 7.6 dB with
       the first tables, and reads 0.18 dB to 0.23 dB since R4-3.
   * - R3-4
     - low
     - In reset the loop closes at a feedback factor of 1 with about 1.35 pF
       to 1.6 pF on vout, and in phase 1 at about 0.9 with a lighter load, so
       the crossover is up to 1.75 times that of phase 2. With both
       non-dominant poles at 2.5 times β·fu the phase margin falls from 51° to
       between 23° and 29°.
     - The sizer checks the phase margin in phase 2, in phase 1 and in reset
       at every corner, at least 45° in each, and prints all three.
     - ``ricstray.tcl ota`` prints the three margins at every corner: at
       least 71.2° in phase 2, 58.8° in phase 1 and 51.4° in reset, from its
       pole estimates. ota_dc measures the open-loop margin only (58.1° at
       worst after extraction).
   * - R3-5
     - low
     - With two phase-gated reset switches and rst high for one cycle, only
       the switch that closed first saw the swing end, so half of the switch
       and swing-end cases went untested.
     - Removed together with the phase-gated reset switches (R3-1).
     - None needed.

After the integrator was simulated at the schematic, the architecture was
changed for the switch's well, the widths of the gm/ID tables and the CI
budget, and the changed parts were read again by hand calculation and small
ngspice decks. That gave R4-1 to R4-5. R4-3 and R4-4 concern the OTA's tables
and the CI budget and are tested with those parts. The rows below R4-5 were
found by simulation while the switch was redrawn for R4-1 and R4-2.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - id
     - severity
     - failing case
     - fix or reason for none
     - test or run that covers it
   * - R4-1
     - high
     - The first ``bootsw`` charged top through a pfet in an n-well tied to
       top. Top falls below vdd at every opening, and the pfet's vdd side
       forward-biased by 0.59 V to 0.73 V in the swing bench and 0.53 V to
       0.75 V in the reset bench. A cross-coupled pfet well selector has no
       gate drive while the switch is off, and in a trial deck of this change
       it still read 0.45 V to 0.62 V on the lone cell and 0.63 V in the reset
       bench at tt.
     - The precharge device is an nfet_01v8 whose gate is lifted to about
       3.3 V by a local clock booster while the switch is off, and xconn
       keeps its body on top. The stress bench of the lone cell starts with
       a power-up ramp and prints junction_fwd_v, held by the project row
       junction_fwd_cell.
     - junction_fwd_cell on ``bootsw`` at every corner, the planted fault
       well_on_top caught on it, and junction_fwd and junction_fwd_overload
       of the integrator at every corner.
   * - R4-2
     - high
     - At 1.62 V the first cell read 441 Ω at ss 125 °C and 439 Ω at
       ff 125 °C, against the 400 Ω of the ron row. Widening the switch alone
       does not mend it, because the boost falls as the gate grows.
     - The switch is 12 µm in three 4 µm fingers, away from the bins' edges,
       with a boost capacitor of 6.37 µm that grows with it.
     - ron at the five crossings of ``make crossings``, in the crossing study.
   * - R4-3
     - high
     - The sizer's gain missed ota_dc by 2.5 dB to 7.6 dB, worst at ss 125 °C
       and 1.35 V. Its tables were swept at 5 µm, a finger width in another
       bin of the models than the 21.5 µm to 25 µm fingers that it drew, and
       it took each cascode's source from its replica's, 10 mV to 12 mV away
       from the simulated fold node where the gain at 1.35 V is steepest.
     - The tables are swept at the drawn finger widths, 10 µm for the nfets
       and 20 µm for the pfets, both in the widest bin, and the two triode
       devices get tables of their own width. The sizer draws whole fingers
       of those widths, VDS runs in 10 mV steps up to 0.4 V, and the fold
       node and the mirror drain are solved from each cascode's own
       gate-source voltage at its drawn density. The gain now lies within
       0.23 dB of the extracted cell at every corner and level.
     - gain_predict after extraction at every corner, the quantization and
       unswept-width cases of ``tests/ota_sizer.test``, and the table points
       at the drawn widths and finger counts in ``tests/gmid.test``.
   * - R4-5
     - high
     - The coefficient error on the schematic is 0.05% to 0.07% larger than
       the gain term explains.
     - The prediction takes the gain from the sizer's own operating point and
       models the rest from its physics.
     - coeff_predict, which comes with the prediction and is still open.
   * - R4-6
     - high
     - With the booster's kick capacitors on clk and clk_b, the pump pair
       coupled one clock line into the other, and the clkgen outputs fell
       0.19 V below vss, which put 1.989 V on xmidup's gate in the reset
       bench at ss −40 °C.
     - Local inverters drive the kick capacitors, and the clock lines see
       only their gates. The outputs then fell 0.13 V below vss.
     - stress_overload and stress_circuit of the integrator at every corner.
   * - R4-7
     - medium
     - A clock that starts after the operating point (the swing bench) found
       both pump nodes at 0.1 V, and the first kick took one 0.8 V below
       vss. With start devices, the first edge charged the other pump node
       through its restore device and lifted its kick node 0.28 V above vdd
       (2.08 V on the driver).
     - Start devices hold the pump nodes and top a threshold below vdd, and
       2 µm MiMs decouple the kick nodes.
     - stress_circuit and junction_fwd of the swing bench, which starts from
       the operating point, at every corner.
   * - R4-8
     - medium
     - In the first trials of the nfet precharge, top was pulled to vdd
       faster than g fell at an opening, and xconn's drain forward-biased
       its well by 0.38 V at ss −40 °C in the reset bench. At closing, the
       charge that top gives to g pulled bot to −0.19 V, 1.99 V on xpgclk.
     - xbot is slower (0.42/1 µm) and xoff1 wider (2 µm), and a 3 µm MiM
       decouples bot.
     - junction_fwd_overload and stress_overload at ss_cold.
   * - R4-9
     - medium
     - With the OTA redrawn for R4-3, the reset bench's output lay 69 mV
       from vcm at ss −40 °C at the end of the reset that follows power-up
       (46 mV at tt −40 °C, 18 mV at ff −40 °C). The fold source gate node,
       which carries the gates of both fold sources, came down from vdd at
       the 10 µA of its sink, and the first OTA had only just made it.
     - The fold source gate diode and its sink run at three times ibias,
       which adds 20 µA of supply current.
     - reset_hold at every corner.

A coupling from cs_bot to sum or from cs_top to vout enters the coefficient
through 1/Cf rather than 1/A. For that reason ``ricstray.tcl strays`` reports
couplings to signal nets apart from strays to ground. This point was raised
without a failing case in numbers. The array bench of the capacitor array
already prints the couplings of cs_bot, cs_top and sum apart from their
strays to vss.

A finding whose test comes with a later part stays open until that part lands.

The switch's boost reference
----------------------------

An own deck of eight cycles at vcm − 0.2 V and eight at vcm + 0.2 V, fitted by
least squares, read a constant step of 10.7 mV in vout each cycle at tt. A
lone extracted switch with both sides at 0.9 V drew 60.5 fC a cycle through
its tracked side, the charge of its boost network, and in the integrator the
tracked side of xs2 is cs_top. The row below was found that way. The
detector's layout and the views were then added to the architecture and read
once more, by hand calculation and five small ngspice decks, which gave R5-1
to R5-9. The rows whose part is not built yet stay open with that part.

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - id
     - severity
     - failing case
     - fix or reason for none
     - test or run that covers it
   * - R4-10
     - high
     - Each cycle xs2 drew its boost charge from cs_top and so from Cf, a
       step of 10.7 mV in vout (43 mV at the input), part of which followed
       the signal. It was most of the coefficient error that R4-5 could not
       explain.
     - ``bootsw`` has a port ref, to which xin holds the boost capacitor's
       bottom plate while on. xs1 and xs2 take it from vcm, xs1d from vin
       and xs2d from vcm. The coeff bench prints step_mv, the mean of its
       rise and fall, and the project row step holds it within ±2 mV.
     - step at every corner, −0.27 mV to −0.48 mV on the schematic; the
       switch_charge bench at tt, 0.003 fC through the signal terminals
       against 60.92 fC with ref tied to a; step_fit at tt, −0.347 mV
       against the coeff bench's −0.356 mV.
   * - R5-1
     - serious
     - From the per-run CPU, the two cuts of R4-4 and the extraction factor
       of 1.24, the integrator's benches needed 29.9 min of the 2-core CI
       against 27 and the faults 11.7 against 8, about 52 min before any
       bench of the views.
     - The model instances run inside the coeff and detect decks, the budget
       is 49 min with a CPU line per run on the extracted netlist, held on
       the slower machine's figures. The coeff bench now measures one step
       of each sign, and the swing bench walks each end of the range from an
       initial condition on Cf, in 24 cycles where it took 38.
     - The 2-core run of ``.ci/run`` in the DR-9 row, with the CPU of each
       bench.
   * - R5-2
     - serious
     - A model step of 1 mV is 9% of the 41.9 fC step. The charge that a
       lone switch releases as it opens is about 11 fC, a quarter of the
       step, because the rest is the boost network's charge through the
       tracked side, which an ideal source supplies unseen in the ron bench.
       The cycle in which rst falls carries 10 fC to 12 fC more.
     - The model's constant step is the net charge a cycle through the
       signal terminals of the lone extracted switch with both sides at vcm,
       from a characterisation deck, held once against the coeff bench at
       tt. The rst cycle is not measured. va_step is 2 mV.
     - switch_charge at tt (0.003 fC with ref on vcm). va_step comes with
       the views and is open.
   * - R5-3
     - serious
     - Survivors of a random draw put on the open list would block every
       release, and a mutation that adds 0.5 fF from cs_bot to sum moves the
       coefficient by 0.013% and could never leave it.
     - Survivors are listed misses with the largest move of any figure,
       never rows of the open list, and never called equivalent. Mutations
       of matching structures are listed as not judged by simulation.
     - The survivors' lines in ``tests/misses.txt``, which make test prints.
   * - R5-4
     - minor
     - Eight cycles at vcm + 0.2 V first take vout to 1.386 V, past the
       1.35 V end of the range, where a clipped model step is 25 mV against
       61 mV.
     - The −0.2 V block runs first.
     - The step_fit bench, whose vout runs from 0.9 V down to 0.5 V and back.
   * - R5-5
     - minor
     - The strays reader sums parasitic capacitors only, but a 4 µm by
       0.5 µm comparator input takes 5 fC to 6 fC on mid as it rises to
       0.9 V, 5 mV to 6 mV of trip.
     - Cp includes the charge of every gate and junction on mid as an
       effective capacitance.
     - trip_predict, with the detector's layout; open.
   * - R5-6
     - minor
     - Whole units move the trip in steps of 0.9 V over the units of Ca.
     - The sizer picks the counts, budgets the residual (at least 23 units
       in Ca) and predicts from the drawn counts.
     - The bod sizer's tests and trip_predict; open.
   * - R5-7
     - minor
     - The comparator was to resolve at 1.57 V, but the detect bench runs it
       at 1.55 V.
     - It is sized and checked at 1.55 V at ss −40 °C.
     - detect at ss_cold; open.
   * - R5-8
     - minor
     - Comparing the model's trip repeats trip_predict, and at 1.55 V both
       flags assert at the first sample whatever the model does.
     - va_flag steps vdd at four points of the cycle, one 1 ns before the
       sampling edge, and compares the flag's cycle and time within 2 ns.
     - va_flag, with the views; open.
   * - R5-9
     - minor
     - The osdi models are loaded by every simulation, but no step built
       them before signoff ran.
     - ``make signoff`` runs ``make views`` first.
     - With the views; open.

The brown-out detector
----------------------

The architecture's section on the detector was given, with the requirements
and the locked limits, to one more reviewer who had no part in it, before any
part of the detector was drawn. It worked by hand calculation and by small
ngspice decks of a trial detector written only as a probe (23 units of
4.5 µm in Ca and 18 in Cb, a StrongARM with the 4 µm by 0.5 µm input pair on
p2d_b, an SR latch of two kit nand2 cells, and ``clkgen``), one thread a run.
It showed four serious faults and one minor one. Each fix is made as its row
says when the detector is built, and each row names the test that will cover
it.

.. list-table::
   :header-rows: 1

   * - id
     - severity
     - failing case
     - fix
     - test or run that covers it
   * - B-1
     - serious
     - Fired at the end of phase 2 on p2d_b, the comparator stays in
       evaluation through phase 1 while mid is reset to vss. The mid-side
       input is then off, the output that holds the healthy decision has no
       pull-down, and at ff 125 °C and 1.8 V it drifted from 0 V to 0.88 V
       and flipped the latch late in phase 1. The bisection over 1.50 V to
       1.75 V then read 1.7495 V, the flag asserted at every supply.
     - The comparator must be back in reset before mid is reset, with the
       latch alone holding the flag. In the trial, evaluation on clk and
       p2d_b and p1_b removed the fault (1.641 V at ff 125 °C). The decision
       took 1.20 ns of a 3.17 ns window at ss −40 °C, so it must be held
       below the smallest gap from p2d falling to p1 rising (1.74 ns at
       ff −40 °C and 1.8 V).
     - trip at ff_hot, and detect's check that the flag stays low at 1.8 V;
       open.
   * - B-2
     - serious
     - With ``clkgen`` (160 transistors) in the trip deck, a run of eight
       evaluations of two clocks took 72 s to 78 s of CPU at reltol 1e-5, so
       47 trip runs and 7 detect runs need about 31 minutes on 2 cores
       against the detector's 6-minute line.
     - The trip bench drives the detector from pulse sources at the edges
       that ``clkgen`` gives at each corner, and starts each evaluation in
       phase 1, so that one clock gives a valid decision. detect keeps
       ``clkgen``. The trial then took 10.6 s a run at the same trip
       (1.6284 V at tt), about 3.4 minutes in all on 2 cores.
     - The CPU of trip and detect in the first 2-core CI with the detector;
       open.
   * - B-3
     - serious
     - At ngspice's default reltol the trial's trip read 1.6001 V at tt
       125 °C against 1.6313 V at reltol 1e-5, and 1.6440 V against
       1.6265 V at tt −40 °C, up to 60% of the ±50 mV band.
     - ``signoff/bod.toml`` sets reltol = 1e-5, and one trip is held once
       against a run at 1e-6.
     - The detector's configuration and that one run; open.
   * - B-4
     - serious
     - The comparator took about 14 fC from mid as it fired, and the trip sat
       16.3 mV to 23.0 mV above the divider's own 1.6101 V at four corners.
       Over 40 mismatch samples at tt the trip spread by σ = 8.5 mV (−22.4 mV
       to +14.7 mV), and the pair's offset enters the trip times about 1.8
       at any Ca. Counts at the +19.6 mV that 23 units in Ca allow then give
       1.675 V, over the 1.67 V of trip_mismatch.
     - The sizer predicts the trip with the comparator's own term from a
       characterisation deck, or cancels it by giving vref the impedance of
       mid, holds the residual of the counts to about ±10 mV (a search above
       23 units or about 45 units in Ca), and budgets the offset by the
       input pair's area with about 2.5 σ for the largest of 40 samples.
     - trip and trip_mismatch, and the sizer's tests; open.
   * - B-5
     - minor
     - A detector whose flag is already asserted at 1.8 V reads 0 clocks and
       passes detect, as the trial of B-1 would, and one step phase times
       one delay only.
     - detect holds 1.8 V for two clocks and fails unless the flag is low at
       each, then steps 1 ns after the comparator's decision, the slowest
       phase.
     - detect; open.
