* stand-in sc_integrator whose per-cycle coefficient falls past 0.5% error below low_edge and above high_edge, with stand-in switches
.subckt sc_integrator vin vcm vout clk rst ibias vdd vss

* vin held in phase 1
b_held vss held i = v(clk, vss) > 0.9 ? (v(vin) - v(held))*1m : 0
c_held held vss 1p
r_held held vss 1t

* vout held in phase 1 as the start of the next step
b_start vss start i = v(clk, vss) > 0.9 ? (v(vout) - v(start))*1m : 0
c_start start vss 1p
r_start start vss 1t

* the error is 0.5% at each edge and grows by slope per volt past it
b_coefficient coefficient vss v = 0.25*(1 + deviation
+ - max(0, 0.005 + slope*(low_edge - v(start)))
+ - max(0, 0.005 + slope*(v(start) - high_edge)))

* phase 2 step on vout itself, settled within a few ns, so that the bench's
* initial condition on vout is the start, and vcm while rst is high
b_integral vss vout i = v(rst, vss) > 0.9 ? (v(vcm) - v(vout))*1m
+ : v(clk, vss) < 0.9 ? (v(start) + v(coefficient)*(v(held) - v(vcm)) + injection - v(vout))*1m : 0
c_integral vout vss 1p
r_integral vout vss 1t

* plates and summing node at vcm
b_top cs_top vss v = v(vcm)
b_bottom cs_bot vss v = v(vcm)
b_sum sum vss v = v(vcm)

* switches, each device a leak with its gate at 1 V, and the reset gate held low
xs1 vcm cs_top vcm p1 p1_b vdd vss bootsw
xs1d vin cs_bot vin p1d p1d_b vdd vss bootsw
xs2 cs_top sum vcm p2 p2_b vdd vss bootsw
xs2d vcm cs_bot vcm p2d p2d_b vdd vss bootsw
xreset sum rst_buf vout vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2
r_rst_buf rst_buf vss 1meg

* supply and bias
r_supply vdd vss 1.8k
v_bias ibias vss 0
.ends sc_integrator

.subckt bootsw a b ref clk clk_b vdd vss
xsw a g b vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2
xin ref g bot vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
v_gate g vss 1
r_clk clk vss 1meg
r_clk_b clk_b vss 1meg
.ends bootsw

.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=0.15 nf=1
r_leak d s 1g
.ends sky130_fd_pr__nfet_01v8
