* stand-in sc_integrator of coefficient 0.25 x (1 + 0.0049), no injection
.param coefficient=0.251225 injection=0
.include integrator_steps.spice
