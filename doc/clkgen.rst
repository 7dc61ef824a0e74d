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

Layout
------

``layout/clkgen.tcl`` places the kit's own cells by name in two rows of
sky130_fd_sc_hd height that share the vdd rail, the upper row turned over,
with a tapvpwrvgnd_1 at both ends of each row and at most 12.42 µm between
taps. ``lib/kit_cells.tcl`` places the cells and reads their sizes and pin
shapes from the kit's LEF when the script runs. The nand and delay ring runs
left to right along the lower row and back along the upper one. Neighbouring
cells are joined on metal1, and clk, clkn, a1, a2, a1d and a2d run on metal2.
The cell is 36.72 µm by 5.92 µm with its rails (217.38 µm², clkgen.area_um2).

.. image:: clkgen.png
   :width: 100%
   :alt: layout of clkgen from make pictures


.. list-table::
   :header-rows: 1

   * - edge
     - ports (metal2)
   * - bottom
     - clk, p1, p1_b, p1d, p1d_b
   * - top
     - rst_buf, rst, p2d_b, p2d, p2_b, p2
   * - left, metal1
     - vss, vdd

``make signoff`` passes drc (the kit's KLayout deck and Magic's full rules),
lvs (160 devices and 13 ports) and pex (77.3 fF of wiring) for the cell.

Results
-------

From ``make signoff`` on the extracted cell. The schematic columns come from
``signoff sim signoff/sc_integrator.toml clock --schematic``.

.. list-table::
   :header-rows: 1

   * - corner
     - gap_ns
     - delay_ns
     - phase2_ns
     - skew_ns
     - rst_delay_ns
     - gap_ns, schematic
     - phase2_ns, schematic
   * - tt
     - 2.709
     - 1.102
     - 46.22
     - 0.068
     - 0.152
     - 1.968
     - 47.24
   * - tt_cold
     - 2.715
     - 1.110
     - 46.20
     - 0.072
     - 0.156
     - 1.962
     - 47.24
   * - tt_hot
     - 2.728
     - 1.105
     - 46.21
     - 0.064
     - 0.148
     - 1.994
     - 47.21
   * - ss_cold
     - 3.241
     - 1.325
     - 45.47
     - 0.088
     - 0.188
     - 2.308
     - 46.76
   * - ss_hot
     - 3.244
     - 1.313
     - 45.49
     - 0.078
     - 0.182
     - 2.337
     - 46.74
   * - ff_cold
     - 2.305
     - 0.945
     - 46.77
     - 0.063
     - 0.136
     - 1.688
     - 47.63
   * - ff_hot
     - 2.368
     - 0.966
     - 46.70
     - 0.061
     - 0.138
     - 1.753
     - 47.54

The extracted cell is about 35% slower than the schematic. The kit's cell
netlists carry no junction areas or perimeters, while the extraction gives
every diffusion its own, and this outweighs the 77 fF of wiring. The skew is
about one inv_2 delay, since each complement is its phase through one more
inv_2. A clock run took 32 s to 40 s of CPU on the extracted cell (cpu_s).

The gap is smallest at ff_cold. By hand it is the delay of the five cells
after the delayed tap, plus the nand gate and the inv_2 of p2, less the inv_2
of p1d. An ngspice run of a lone clkdlybuf4s50_1 from the kit's netlist,
driving 5 fF with the ff library at −40 °C, gives 0.358 ns, so the five cells
alone come to 1.79 ns, against 1.69 ns in the bench on the schematic.
