* the integrator's capacitors under another subcircuit name
.subckt sc_integrator_copy vin vcm vout clk rst ibias vdd vss
cs cs_top cs_bot 979.7f
cf sum vout 3918.7f
.ends sc_integrator_copy
