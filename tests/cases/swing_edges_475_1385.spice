* stand-in sc_integrator with its coefficient error at 0.5% at 0.475 V and 1.385 V, the low edge nearer vcm,, no injection
.param low_edge=0.475 high_edge=1.385 slope=0.05 deviation=0 injection=0
.include swing_integrator.spice
