* stand-in sc_integrator with its coefficient error at 0.5% at 0.445 V and 1.355 V, equally far from vcm, no injection
.param low_edge=0.445 high_edge=1.355 slope=0.05 deviation=0 injection=0
.include swing_integrator.spice
