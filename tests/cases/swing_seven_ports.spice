* stand-in sc_integrator without the ibias port
.subckt sc_integrator vin vcm vout clk rst vdd vss
b_out vout vss v = v(vcm)
r_supply vdd vss 1.8k
.ends sc_integrator
