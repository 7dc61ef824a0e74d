* cs and cf with a coupling across each
.subckt sc_integrator vin vcm vout clk rst ibias vdd vss
cs cs_top cs_bot 979.7f
cf sum vout 3918.7f
cc cs_top cs_bot 48f
cd sum vout 196f
.ends sc_integrator
