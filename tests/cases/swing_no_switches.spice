* stand-in sc_integrator of coefficient 0.25 without any of the five switches
.param coefficient=0.25 injection=0
.include integrator_steps.spice
