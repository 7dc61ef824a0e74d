* stand-in clkgen of ideal pulses, each edge 0.1 ns and centred on the time its case file gives
.subckt clkgen clk rst p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b rst_buf vdd vss

* phase 1, low in the dc state
v_p1 p1 vss pulse(0 1.8 {p1_rise-50p} 0.1n 0.1n {p1_fall-p1_rise-0.1n} 100n)
v_p1d p1d vss pulse(0 1.8 {p1d_rise-50p} 0.1n 0.1n {p1d_fall-p1d_rise-0.1n} 100n)
v_p1_b p1_b vss pulse(1.8 0 {p1_rise+p1b_late-50p} 0.1n 0.1n {p1_fall-p1_rise-0.1n} 100n)
v_p1d_b p1d_b vss pulse(1.8 0 {p1d_rise+p1db_late-50p} 0.1n 0.1n {p1d_fall-p1d_rise-0.1n} 100n)

* phase 2, high in the dc state
v_p2 p2 vss pulse(1.8 0 {p2_fall-50p} 0.1n 0.1n {p2_rise-p2_fall-0.1n} 100n)
v_p2d p2d vss pulse(1.8 0 {p2d_fall-50p} 0.1n 0.1n {p2d_rise-p2d_fall-0.1n} 100n)
v_p2_b p2_b vss pulse(0 1.8 {p2_fall+p2b_late-50p} 0.1n 0.1n {p2_rise-p2_fall-0.1n} 100n)
v_p2d_b p2d_b vss pulse(0 1.8 {p2d_fall+p2db_late-50p} 0.1n 0.1n {p2d_rise-p2d_fall-0.1n} 100n)

e_rst_buf rst_buf vss rst vss 1
.ends clkgen

* open loads
.subckt bootsw a b ref clk clk_b vdd vss
r_open a b 1g
.ends bootsw

.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=0.15
r_open d s 1g
.ends sky130_fd_pr__nfet_01v8
