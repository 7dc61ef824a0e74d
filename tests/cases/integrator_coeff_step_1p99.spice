* stand-in sc_integrator of coefficient 0.25 and a constant step of 1.99 mV each cycle
.param coefficient=0.25 injection=1.99m
.include integrator_steps.spice
