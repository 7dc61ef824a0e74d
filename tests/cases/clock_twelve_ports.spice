* garbled stand-in clkgen: p2d_b is missing from the port list
.subckt clkgen clk rst p1 p1_b p1d p1d_b p2 p2_b p2d rst_buf vdd vss
v_p1 p1 vss pulse(0 1.8 26.95n 0.1n 0.1n 47.9n 100n)
v_p1d p1d vss pulse(0 1.8 27.45n 0.1n 0.1n 47.9n 100n)
v_p1_b p1_b vss pulse(1.8 0 26.95n 0.1n 0.1n 47.9n 100n)
v_p1d_b p1d_b vss pulse(1.8 0 27.45n 0.1n 0.1n 47.9n 100n)
v_p2 p2 vss pulse(1.8 0 23.95n 0.1n 0.1n 53.9n 100n)
v_p2d p2d vss pulse(1.8 0 24.45n 0.1n 0.1n 53.9n 100n)
v_p2_b p2_b vss pulse(0 1.8 23.95n 0.1n 0.1n 53.9n 100n)
e_rst_buf rst_buf vss rst vss 1
.ends clkgen

* open loads
.subckt bootsw a b ref clk clk_b vdd vss
r_open a b 1g
.ends bootsw

.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=0.15
r_open d s 1g
.ends sky130_fd_pr__nfet_01v8
