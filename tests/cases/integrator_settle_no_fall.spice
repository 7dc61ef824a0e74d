* stand-in sc_integrator settling in 20 ns after the positive step, with no negative step
.param rise_settling=20n fall_settling=30n fall_step=0 drift=0
.include integrator_settling.spice
