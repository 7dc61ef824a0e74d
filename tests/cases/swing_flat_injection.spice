* stand-in sc_integrator of coefficient 0.25 x (1 - 0.003) over the whole range and 10 mV of injection each cycle
.param low_edge=-10 high_edge=10 slope=0.05 deviation=-0.003 injection=10m
.include swing_integrator.spice
