* stand-in sc_integrator of coefficient 0.25 and a constant step of 2.01 mV each cycle
.param coefficient=0.25 injection=2.01m
.include integrator_steps.spice
