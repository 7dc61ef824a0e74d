* stand-in sc_integrator without the ibias port
.subckt sc_integrator vin vcm vout clk rst vdd vss
b_out vout vss v = v(vcm)
b_sum sum vss v = v(vcm)
v_p2 p2 vss pwl(0 0 75n 0 75.2n 1.8)
r_supply vdd vss 1.8k
.ends sc_integrator
