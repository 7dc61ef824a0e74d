* the ideal-gain netlist with a tenth of the sizer's node capacitance on the fold nodes and the mirror gate
.subckt sc_integrator vin vcm vout clk rst ibias vdd vss
ccs cs_top cs_bot 979.7f
ccf sum vout 3918.7f
cfl xota_fl vss 96.257f
cfr xota_fr vss 96.257f
cmir xota_mir vdd 55.124f
.ends sc_integrator
