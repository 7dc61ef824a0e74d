Reproduction of the reference essay
===================================

The sizing tool computes the integrator's per-cycle coefficient in two
independent ways. The closed form (``lib/closed_form.tcl``) evaluates the
charge equation of the summing node given in the section "The charge at the
summing node, conserved" of the essay "The capacitance at the switched plate"
(series "Filters, measured not tabulated", part 4). The charge model
(``lib/charge_model.tcl``) holds every capacitor as a pair of plate voltages,
sets the plates that are switched to a source in phase 1, and in phase 2
solves the summing node's voltage that conserves its charge with the OTA
holding Vo = −A·Vx. It forms no coefficient and loads no other file of the
tool. ``tclsh ricstray.tcl coeff`` prints the closed form, and
``tclsh ricstray.tcl sweep`` runs both routes over the same input and prints
their largest difference.

Circuit and equations
---------------------

Cs is the sampling capacitor, Cf the feedback capacitor, Cx the OTA input
capacitance from the summing node to ground, Cp the stray to ground at the
switched plate and A the OTA gain. With one plate switched, the bottom plate
of Cs is grounded and its top plate, which carries Cp, goes to vin in phase 1
and to the summing node in phase 2. With both plates switched, the left plate
takes vin in phase 1 and is grounded in phase 2, and the right plate is
grounded in phase 1 and meets the summing node in phase 2. Cp is the stray of
the right plate. The stray of the left plate is charged from vin and
discharged to ground, never reaches the summing node, and enters no
expression.

Charge conservation at the summing node gives, for two plates,

::

   Vo[n] (Cf + (Cf + Cx + Cs + Cp)/A) = Vo[n-1] (Cf + (Cf + Cx)/A) + Cs Vin[n]

and for one plate

::

   Vo[n] (Cf + (Cf + Cx + Cs + Cp)/A) = Vo[n-1] (Cf + (Cf + Cx)/A) - (Cs + Cp) Vin[n]

The essay obtains the one-plate equation by putting Cs + Cp in place of Cs
"in both places". Taken literally, that would count the stray twice in the
left-hand correction. The one-plate circuit has a single stray, which joins
the summing node together with Cs in phase 2, so it is counted once. The
essay's own 9.85 % and its leak, stated to be the same for both arrangements,
follow only from the single count (a double count gives 9.84 %).

.. list-table::
   :header-rows: 1

   * - figure (printed name)
     - one plate
     - two plates
   * - coefficient (coeff)
     - −(Cs + Cp) / (Cf + (Cf + Cx + Cs + Cp)/A)
     - Cs / (Cf + (Cf + Cx + Cs + Cp)/A)
   * - error against Cs/Cf (coeff_err_pct)
     - \|coeff\| · Cf/Cs − 1
     - \|coeff\| · Cf/Cs − 1
   * - gain error (gain_err_pct)
     - (1 + (Cx + Cs + Cp)/Cf) / A
     - (1 + (Cx + Cs + Cp)/Cf) / A
   * - leak (leak)
     - (Cs + Cp) / (A·Cf + Cf + Cx + Cs + Cp)
     - (Cs + Cp) / (A·Cf + Cf + Cx + Cs + Cp)
   * - pole (pole)
     - (A·Cf + Cf + Cx) / (A·Cf + Cf + Cx + Cs + Cp), which is 1 − leak
     - the same
   * - memory (memory_cycles)
     - 1/(1 − pole)
     - 1/(1 − pole)
   * - DC gain (dc_gain)
     - −A
     - A·Cs/(Cs + Cp)
   * - sensitivity of coeff to Cp
     - about 1/Cf
     - about −Cs/(A·Cf²)
   * - wiring rule, Cp = 2 fF + 0.002·Cs and an ideal OTA
     - 0.002 + 2 fF/Cs
     -

The one-plate integrator inverts, so the tool prints its coefficient and DC
gain as negative numbers, and the two-plate error is negative because that
coefficient falls short of Cs/Cf. The essay gives magnitudes, and the table
below compares magnitudes. The gain error is the first-order form of the
two-plate error, and the one-plate error contains the same term. The wiring
rule is the one-plate error with an ideal OTA, which the runs below take as
A = 10¹² (``-gain 1t``).

The two routes must agree to 1e-9 relative over 400 cycles on every case of
``tests/cases/sweep_cases.txt`` and on sine, alternating and stepped inputs.
The largest relative difference is 4.6e-14 over the cases, which hold their
input, and 3.3e-12 over the sequences, where the output passes close to zero.

Runs
----

Every value below was printed by one of these commands, run from the
repository root with ``tclsh ricstray.tcl``. Options not given take their
defaults (``-cx 0.5p -gain 1000 -plates two``).

.. list-table::
   :header-rows: 1

   * - run
     - arguments
   * - C1
     - ``coeff -cs 1p -cf 4p -cp 0.1p -plates one``
   * - C2
     - ``coeff -cs 1p -cf 4p -cp 0.1p -plates two``
   * - C3
     - ``coeff -cs 1p -cf 4p -cp 0.2p -plates one``
   * - C4
     - ``coeff -cs 1p -cf 4p -cp 0.2p -plates two``
   * - C5
     - ``coeff -cs 1p -cf 4p -cp 0 -plates two``
   * - C6
     - ``coeff -cs 1p -cf 4p -cp 0.1p -gain 1e5 -plates two``
   * - C7
     - ``coeff -cs 1p -cf 4p -cp 0.1p -gain 1e5 -plates one``
   * - C8
     - ``coeff -cs 1p -cf 4p -cp 0.3p -plates one``
   * - C9
     - ``coeff -cs 1p -cf 4p -cp 0.3p -plates two``
   * - C10
     - ``coeff -cs 1p -cf 4p -cp 0 -gain 10k``
   * - C11
     - ``coeff -cs 1p -cf 4p -cp 0.3p -gain 10k``
   * - C12
     - ``coeff -cs 1p -cf 4p -cp 1p -gain 10k``
   * - C13
     - ``coeff -cs 1p -cf 4p -cp 1p``
   * - C14
     - ``coeff -cs 1p -cf 4p -cp 0.3p -gain 10k -plates one``
   * - C15
     - ``coeff -cs 1p -cf 4p -cp 0.3p -gain 1meg -plates one``
   * - C16
     - ``coeff -cs 10f -cf 40f -cp 2.02f -gain 1t -plates one``
   * - C17
     - ``coeff -cs 250f -cf 1p -cp 2.5f -gain 1t -plates one``
   * - C18
     - ``coeff -cs 10p -cf 40p -cp 22f -gain 1t -plates one``
   * - C19
     - ``coeff -cs 10p -cf 40p -cp 1.502p -gain 1t -plates one``
   * - C20
     - ``coeff -cs 10f -cf 40f -cp 3.5f -plates two``
   * - C21
     - ``coeff -cs 10p -cf 40p -cp 1.502p -plates two``
   * - C22
     - ``coeff -cs 100f -cf 400f -cp 2.2f -gain 1t -plates one``
   * - C23
     - ``coeff -cs 100f -cf 400f -cp 17f -gain 1t -plates one``
   * - C24
     - ``coeff -cs 100f -cf 400f -cp 17f -plates two``
   * - C25
     - ``coeff -cs 1p -cf 4p -cp 1f``
   * - C26
     - ``coeff -cs 1p -cf 4p -cp 1p -plates one``
   * - S1
     - ``sweep -cs 1p -cf 4p -cp 0.3p -vin 10m -cycles 400 -plates one``
   * - S2
     - ``sweep -cs 1p -cf 4p -cp 0.3p -vin 10m -cycles 400 -plates two``

The strays of Figure 4 follow its caption. A top plate carries 2 fF plus
0.2 % of Cs, a bottom plate 2 fF plus 15 % of Cs, and Cf is four times Cs.
The two-plate runs of that figure carry the bottom-plate stray at the plate
that meets the summing node.

Figures
-------

A figure is reproduced when the tool's value, rounded as the essay rounds
it, equals the essay's. Any other figure is printed as compared and is no
pass mark. The rows marked "tested" are held by the tests under ``tests/``.

.. list-table::
   :header-rows: 1

   * - essay section
     - essay figure
     - tool
     - run
     - result
   * - opening and Figure 1
     - 9.85 %, one plate, stray of a tenth, A = 1000
     - 9.846 %
     - C1
     - reproduced, tested
   * - opening and Figure 1
     - 0.14 %, two plates, the same stray
     - −0.1398 %
     - C2
     - reproduced, tested
   * - opening and Figure 1
     - 0.14 %, the gain error (1 + (Cx + Cs)/Cf)/A that is left
     - 0.14 % with Cp, 0.1375 % without it
     - C2, C5
     - reproduced
   * - opening and Figure 1
     - 0.0014 %, two plates at A = 10⁵
     - −0.0014000 %
     - C6
     - reproduced
   * - opening, Figure 1 and "The charge at the summing node, conserved"
     - sensitivity 1/Cf against Cs/(A·Cf²), 4000 times smaller
     - 0.2496 /pF against 6.23e-5 /pF, a ratio of 4005
     - C1 to C3, C2 to C4
     - reproduced, tested
   * - "Two ways to move a charge"
     - 0.14 %, two plates with no stray
     - −0.1373 %
     - C5
     - reproduced
   * - "Two ways to move a charge"
     - a gain of 10⁵ lowers the one-plate curve not at all
     - 9.998 % at A = 10⁵ against 9.846 % at A = 1000
     - C7, C1
     - reproduced
   * - "The charge at the summing node, conserved" and Figure 2
     - 3.245 mV, one plate, first cycle for 10 mV with 0.3 pF
     - −3.2453 mV
     - S1
     - reproduced, tested
   * - "The charge at the summing node, conserved" and Figure 2
     - 29.8 % above the design's 2.500 mV, one plate
     - 29.81 %
     - C8
     - reproduced
   * - "The charge at the summing node, conserved" and Figure 2
     - 2.496 mV, two plates, first cycle
     - 2.4964 mV
     - S2
     - reproduced, tested
   * - "The charge at the summing node, conserved"
     - 0.16 % below 2.500 mV, two plates
     - 0.145 % below (coeff_err_pct −0.1448)
     - C9, S2
     - compared
   * - "The charge at the summing node, conserved" and Figure 2
     - pole 0.999675 for both
     - 0.999675471 for both
     - C8, C9
     - reproduced, tested
   * - "The charge at the summing node, conserved" and Figure 2
     - the two routes agree to 2e-14 V over 400 cycles
     - 1.93e-14 V for one plate, 8.2e-15 V for two (largest_abs_diff_v)
     - S1, S2
     - compared
   * - "A gain error that does not care about the stray" and Figure 3
     - 0.0116 %, two plates at A = 10⁴, no stray
     - −0.013748 % (gain error 0.01375 %)
     - C10
     - compared
   * - "A gain error that does not care about the stray" and Figure 3
     - 0.0122 %, two plates at A = 10⁴, 0.3 pF
     - −0.014498 % (gain error 0.01450 %)
     - C11
     - compared
   * - "A gain error that does not care about the stray" and Figure 3
     - 0.0137 %, two plates at A = 10⁴, 1 pF
     - −0.016247 % (gain error 0.01625 %)
     - C12
     - compared
   * - "A gain error that does not care about the stray" and Figure 3
     - a stray equal to Cs costs 0.00211 % more than none
     - 0.002499 %
     - C10, C12
     - compared
   * - "A gain error that does not care about the stray" and Figure 3
     - the gain error holds the two-plate error to 1 % above A = 1000
     - 0.1625 % against −0.16224 % at A = 1000 and 1 pF, the widest case, 0.16 % apart
     - C13
     - reproduced, tested
   * - "A gain error that does not care about the stray" and Figure 3
     - 30 % at every gain, one plate with 0.3 pF
     - 29.81 %, 29.98 % and 30.00 % at A = 10³, 10⁴ and 10⁶
     - C8, C14, C15
     - reproduced
   * - "Small capacitors, fixed strays" and Figure 4
     - 20.2 %, top plate switched, 10 fF
     - 20.2 %
     - C16
     - reproduced
   * - "Small capacitors, fixed strays" and Figure 4
     - 1 % at 250 fF, top plate switched
     - 1.000 %
     - C17
     - reproduced, tested
   * - "Small capacitors, fixed strays" and Figure 4
     - 0.22 %, top plate switched, 10 pF
     - 0.22 %
     - C18
     - reproduced
   * - "Small capacitors, fixed strays" and Figure 4
     - 15 % at best, bottom plate switched
     - 15.02 % at 10 pF
     - C19
     - reproduced
   * - "Small capacitors, fixed strays" and Figure 4
     - 1.36 %, two plates at A = 1000, 10 fF
     - −1.365 %
     - C20
     - reproduced
   * - "Small capacitors, fixed strays" and Figure 4
     - 0.13 %, two plates at A = 1000, 10 pF
     - −0.1298 %
     - C21
     - reproduced
   * - "Small capacitors, fixed strays"
     - 2.2 %, 100 fF, top plate switched
     - 2.2 %
     - C22
     - reproduced
   * - "Small capacitors, fixed strays"
     - 17 %, 100 fF, bottom plate switched
     - 17.0 %
     - C23
     - reproduced
   * - "Small capacitors, fixed strays"
     - 0.25 %, 100 fF, two plates
     - −0.2536 %
     - C24
     - reproduced
   * - "Where the stray goes instead" and Figure 5
     - 4,001 cycles of memory with a 0.1 % stray
     - 4001.5 cycles
     - C25
     - reproduced
   * - "Where the stray goes instead" and Figure 5
     - 1,858 cycles of memory with a stray equal to Cs
     - 2003.25 cycles
     - C13
     - compared
   * - "Where the stray goes instead" and Figure 5
     - one-plate DC gain stays at A = 1,000
     - −1000
     - C26
     - reproduced
   * - "Where the stray goes instead" and Figure 5
     - 464, two-plate DC gain at a stray equal to Cs
     - 500
     - C13
     - compared

Figures that the equations do not give
--------------------------------------

Seven figures of the essay do not follow from its own equations with the
values it states, and they are printed above as compared.

- The memory of 1,858 cycles and the DC gain of 464 at a stray equal to Cs.
  The leak of the section "Where the stray goes instead" gives
  (4000 + 4 + 0.5 + 2)/2 = 2003.25 cycles, and A·Cs/(Cs + Cp) gives 500.
- The three two-plate errors of Figure 3 at A = 10⁴ (0.0116, 0.0122 and
  0.0137 %), and the 0.00211 % between the first and the last. The gain
  error (1 + (Cx + Cs + Cp)/Cf)/A that the same figure names gives 0.01375,
  0.01450 and 0.01625 %, which are 0.0025 % apart.
- The two-plate first cycle "0.16 per cent" below 2.500 mV. The coefficient
  is 0.145 % low, and 0.16 % is the gap between 2.500 and the rounded
  2.496.

The agreement of 2e-14 V between the two routes is not an equation's value
but the rounding of one implementation. The tool's routes agree to
1.93e-14 V over the same 400 cycles, and the tests hold 1e-9 relative.

Figures outside the tool
------------------------

The essay also quotes figures that are inputs to the tool or belong to other
parts of its series, and the tool computes none of them.

- The stray of a capacitor plate, about 1 % of the capacitor at the top plate and
  10 to 20 % at the bottom plate, and a few femtofarads of wiring at a node.
- Capacitors matched to 0.1 % while each is 20 % off its nominal value.
- A 1 Hz corner from 0.1 pF switched at 10 kHz.
- The 2kT/Cs of noise a cycle, the cap of 2·A·Cf/Cs cycles on an average,
  and the four switches of the two-plate integrator against two.
