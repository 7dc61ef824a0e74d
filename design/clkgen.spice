* clkgen: two-phase non-overlapping clock, early and delayed phases, and the reset buffer
.subckt clkgen clk rst p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b rst_buf vdd vss

* cross-coupled nand pair
xclkn clk vss vss vdd vdd clkn sky130_fd_sc_hd__inv_1
xnand1 clk f2 vss vss vdd vdd a1 sky130_fd_sc_hd__nand2_1
xnand2 clkn f1 vss vss vdd vdd a2 sky130_fd_sc_hd__nand2_1

* phase 1 loop: two cells to the delayed tap, five more back to the other nand
xdly1_1 a1 vss vss vdd vdd a1_1 sky130_fd_sc_hd__clkdlybuf4s50_1
xdly1_2 a1_1 vss vss vdd vdd a1d sky130_fd_sc_hd__clkdlybuf4s50_1
xdly1_3 a1d vss vss vdd vdd a1_3 sky130_fd_sc_hd__clkdlybuf4s50_1
xdly1_4 a1_3 vss vss vdd vdd a1_4 sky130_fd_sc_hd__clkdlybuf4s50_1
xdly1_5 a1_4 vss vss vdd vdd a1_5 sky130_fd_sc_hd__clkdlybuf4s50_1
xdly1_6 a1_5 vss vss vdd vdd a1_6 sky130_fd_sc_hd__clkdlybuf4s50_1
xdly1_7 a1_6 vss vss vdd vdd f1 sky130_fd_sc_hd__clkdlybuf4s50_1

* phase 2 loop: two cells to the delayed tap, five more back to the other nand
xdly2_1 a2 vss vss vdd vdd a2_1 sky130_fd_sc_hd__clkdlybuf4s50_1
xdly2_2 a2_1 vss vss vdd vdd a2d sky130_fd_sc_hd__clkdlybuf4s50_1
xdly2_3 a2d vss vss vdd vdd a2_3 sky130_fd_sc_hd__clkdlybuf4s50_1
xdly2_4 a2_3 vss vss vdd vdd a2_4 sky130_fd_sc_hd__clkdlybuf4s50_1
xdly2_5 a2_4 vss vss vdd vdd a2_5 sky130_fd_sc_hd__clkdlybuf4s50_1
xdly2_6 a2_5 vss vss vdd vdd a2_6 sky130_fd_sc_hd__clkdlybuf4s50_1
xdly2_7 a2_6 vss vss vdd vdd f2 sky130_fd_sc_hd__clkdlybuf4s50_1

* phase 1 drivers
xp1 a1 vss vss vdd vdd p1 sky130_fd_sc_hd__inv_2
xp1b p1 vss vss vdd vdd p1_b sky130_fd_sc_hd__inv_2
xp1d a1d vss vss vdd vdd p1d sky130_fd_sc_hd__inv_2
xp1db p1d vss vss vdd vdd p1d_b sky130_fd_sc_hd__inv_2

* phase 2 drivers
xp2 a2 vss vss vdd vdd p2 sky130_fd_sc_hd__inv_2
xp2b p2 vss vss vdd vdd p2_b sky130_fd_sc_hd__inv_2
xp2d a2d vss vss vdd vdd p2d sky130_fd_sc_hd__inv_2
xp2db p2d vss vss vdd vdd p2d_b sky130_fd_sc_hd__inv_2

* reset buffer for the 20 um reset gate
xrst rst vss vss vdd vdd rst_buf sky130_fd_sc_hd__buf_2

.ends clkgen
