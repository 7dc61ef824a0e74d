* stand-in sc_integrator of coefficient 0.25 x (1 - 0.003) over the whole range, no injection
.param low_edge=-10 high_edge=10 slope=0.05 deviation=-0.003 injection=0
.include swing_integrator.spice
