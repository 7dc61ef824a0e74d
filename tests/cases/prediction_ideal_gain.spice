* the capacitors of prediction_ideal_gain.sp on the integrator's nets
.subckt sc_integrator vin vcm vout clk rst ibias vdd vss
cs cs_top cs_bot 979.7f
cf sum vout 3918.7f
ctop cs_top vss 20f
csum sum vss 190f
cbot cs_bot vss 33f
cc cs_top cs_bot 48f
cd sum vout 196f
.ends sc_integrator
