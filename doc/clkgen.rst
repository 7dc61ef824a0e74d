Clock generator
===============

``clkgen`` makes the two non-overlapping phases of the integrator from the
10 MHz clock, each as an early phase and a delayed phase with their
complements, and buffers rst for the reset switch. It is built from
sky130_fd_sc_hd cells placed as kit instances, so its timing follows the
process.

Two nand2_1 gates are cross-coupled through chains of seven
clkdlybuf4s50_1 cells. The phase-1 gate takes clk and the end of the phase-2
chain, and the phase-2 gate takes clk through an inv_1 and the end of the
phase-1 chain. The early phase of each side is its nand output through an
inv_2, and the delayed phase is the same node after two delay cells, through
an inv_2. The five remaining delay cells hold the other side's nand until the
delayed phase has fallen, which sets the non-overlap. Each complement is its
phase through one more inv_2. rst_buf is rst through a buf_2, with no clock in
its path, so the reset holds from power-up for as long as rst is high.

dlygate4sd3_1 cannot be used for the delay, because ngspice stops on a
negative Dsub and Pclm in one of its hvt bins at the ss corners.

Phase 1 is high while clk is high and phase 2 while clk is low.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - clk
     - input
     - 10 MHz, 50% duty
   * - rst
     - input
     - reset, active high
   * - p1, p1_b
     - output
     - early phase 1 and its complement (Cs top plate to vcm)
   * - p1d, p1d_b
     - output
     - delayed phase 1 (Cs bottom plate to vin)
   * - p2, p2_b
     - output
     - early phase 2 (Cs top plate to the summing node)
   * - p2d, p2d_b
     - output
     - delayed phase 2 (Cs bottom plate to vcm)
   * - rst_buf
     - output
     - buffered rst for the 20 µm reset switch
   * - vdd
     - supply
     - 1.8 V, VPWR and VPB of every cell
   * - vss
     - supply
     - ground, VGND and VNB of every cell

Bench
-----

``benches/clock.sp`` runs the cell for two and a half cycles, with one
``bootsw`` on each phase pair and a 20 µm nfet_01v8 gate on rst_buf, as in the
integrator. All times are taken at half of vdd on the second cycle.

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
     - row
   * - gap_ns
     - smallest time from a phase-1 signal (p1, p1d) falling to a phase-2
       signal (p2, p2d) rising, and the reverse, signed
     - clock_gap, at least 1.5 ns
   * - delay_ns
     - smaller lag of p1d behind p1 and of p2d behind p2 at their falling
       edges
     - clock_delay, at least 0.5 ns
   * - phase2_ns
     - time that p2 is high
     - clock_phase2, at least 43 ns
   * - skew_ns
     - largest time between a signal and its complement
     - none
   * - rst_delay_ns
     - rst_buf rising behind rst, which rises at 230 ns with the clock
       running
     - none

Results on the schematic
------------------------

From ``signoff sim signoff/sc_integrator.toml clock --schematic``. The layout
is not drawn yet, so the three rows stand on the open list. The skew is about
one inv_2 delay, since each complement is its phase through one more inv_2.
rst_delay_ns lies between 0.121 ns (ff_cold) and 0.163 ns (ss_cold).

.. list-table::
   :header-rows: 1

   * - corner
     - gap_ns
     - delay_ns
     - phase2_ns
     - skew_ns
     - cpu_s
   * - tt
     - 1.968
     - 0.799
     - 47.24
     - 0.036
     - 28.1
   * - tt_cold
     - 1.962
     - 0.800
     - 47.24
     - 0.038
     - 34.7
   * - tt_hot
     - 1.994
     - 0.807
     - 47.21
     - 0.035
     - 36.5
   * - ss_cold
     - 2.308
     - 0.941
     - 46.76
     - 0.046
     - 32.5
   * - ss_hot
     - 2.337
     - 0.945
     - 46.74
     - 0.042
     - 35.7
   * - ff_cold
     - 1.688
     - 0.690
     - 47.63
     - 0.033
     - 30.2
   * - ff_hot
     - 1.753
     - 0.714
     - 47.54
     - 0.033
     - 30.8

The gap is smallest at ff_cold. By hand it is the delay of the five cells
after the delayed tap, plus the nand gate and the inv_2 of p2, less the inv_2
of p1d. An ngspice run of a lone clkdlybuf4s50_1 from the kit's netlist,
driving 5 fF with the ff library at −40 °C, gives 0.358 ns, so the five cells
alone come to 1.79 ns, against 1.69 ns in the bench.
