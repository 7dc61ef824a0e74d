* stand-in sc_integrator of coefficient 0.25 x (1 + 0.0049) and a constant step of -1.5 mV each cycle
.param coefficient=0.251225 injection=-1.5m
.include integrator_steps.spice
