* stand-in sc_integrator settling in 30 ns after the positive step and 20 ns after the negative
.param rise_settling=30n fall_settling=20n fall_step=0.1 drift=0
.include integrator_settling.spice
