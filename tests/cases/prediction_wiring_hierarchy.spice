* the same wiring inside an instance xota, as a schematic names it
.subckt ota_wires inp inn out vdd vss ibias
cfl fl vss 96.257f
cfr fr vss 96.257f
cmir mir vdd 55.124f
.ends ota_wires
.subckt sc_integrator vin vcm vout clk rst ibias vdd vss
ccs cs_top cs_bot 979.7f
ccf sum vout 3918.7f
xota vcm sum vout vdd vss ibias ota_wires
.ends sc_integrator
