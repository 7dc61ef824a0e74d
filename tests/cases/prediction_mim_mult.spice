* cs as one 10 um MiM with mult=2, which the kit's subcircuit does not scale by
.subckt sc_integrator vin vcm vout clk rst ibias vdd vss
xcs cs_top cs_bot sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mult=2
cf sum vout 824.18f
.ends sc_integrator
