* stand-in sc_integrator of coefficient -0.27, as a one-plate integrator inverts
.param coefficient=-0.27 injection=0
.include integrator_steps.spice
