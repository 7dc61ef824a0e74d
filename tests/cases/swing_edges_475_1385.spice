* stand-in sc_integrator with its coefficient error at 0.5% at 0.475 V and 1.385 V, the low edge nearer vcm, and 6 mV of injection each cycle
.param low_edge=0.475 high_edge=1.385 slope=0.05 deviation=0 injection=6m
.include swing_integrator.spice
