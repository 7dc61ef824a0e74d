* stand-in sc_integrator settling in 20 ns and 30 ns, then drifting up by 0.3 uV/ns
.param rise_settling=20n fall_settling=30n fall_step=0.1 drift=300
.include integrator_settling.spice
