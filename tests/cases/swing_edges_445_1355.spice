* stand-in sc_integrator with its coefficient error at 0.5% at 0.445 V and 1.355 V, equally far from vcm, and 6 mV of injection each cycle
.param low_edge=0.445 high_edge=1.355 slope=0.05 deviation=0 injection=6m
.include swing_integrator.spice
