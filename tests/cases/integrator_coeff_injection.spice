* stand-in sc_integrator of coefficient 0.25 x (1 + 0.0049) and 10 mV of injection each cycle
.param coefficient=0.251225 injection=10m
.include integrator_steps.spice
