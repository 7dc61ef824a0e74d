* stand-in sc_integrator with its coefficient error at 0.5% at 0.418 V and 1.316 V, the high edge nearer vcm,, no injection
.param low_edge=0.418 high_edge=1.316 slope=0.05 deviation=0 injection=0
.include swing_integrator.spice
