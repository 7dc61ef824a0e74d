* cs missing: nothing joins cs_top to cs_bot
.subckt sc_integrator vin vcm vout clk rst ibias vdd vss
cf sum vout 3918.7f
ctop cs_top vss 20f
cbot cs_bot vss 33f
.ends sc_integrator
