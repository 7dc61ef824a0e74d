* cs and cf with a stray from sum to ground
.subckt sc_integrator vin vcm vout clk rst ibias vdd vss
cs cs_top cs_bot 979.7f
cf sum vout 3918.7f
cx sum vss 190f
.ends sc_integrator
