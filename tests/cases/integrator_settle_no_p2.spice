* stand-in sc_integrator settling in 20 ns and 30 ns with no p2 net
.subckt sc_integrator vin vcm vout clk rst ibias vdd vss
b_out vout vss v = v(vcm) + u(450n - time)*0.1*(1 - exp(-max(time - 175.1n, 0)*ln(1000)/20n))
+ - 0.1*(1 - exp(-max(time - 625.1n, 0)*ln(1000)/30n))
r_supply vdd vss 1.8k
v_bias ibias vss 0
.ends sc_integrator
