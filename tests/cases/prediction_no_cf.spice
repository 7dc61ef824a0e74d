* cf missing: nothing joins sum to vout
.subckt sc_integrator vin vcm vout clk rst ibias vdd vss
ccs cs_top cs_bot 979.7f
ctop cs_top vss 20f
cbot cs_bot vss 33f
.ends sc_integrator
