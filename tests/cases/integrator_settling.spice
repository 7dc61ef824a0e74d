* stand-in sc_integrator whose vout settles exponentially from each p2 rise, entering the 0.1 mV band a set time later
.subckt sc_integrator vin vcm vout clk rst ibias vdd vss

* p2 rising at 75.1, 175.1, 525.1 and 625.1 ns at half vdd
v_p2 p2 vss pwl(0 0 75n 0 75.2n 1.8 125n 1.8 125.2n 0 175n 0 175.2n 1.8 450n 1.8 450.2n 0
+ 525n 0 525.2n 1.8 575n 1.8 575.2n 0 625n 0 625.2n 1.8)

* p2d 1 ns behind p2 at each rise
v_p2d p2d vss pwl(0 0 76n 0 76.2n 1.8 125n 1.8 125.2n 0 176n 0 176.2n 1.8 450n 1.8 450.2n 0
+ 526n 0 526.2n 1.8 575n 1.8 575.2n 0 626n 0 626.2n 1.8)

* up from 175.1 ns until the reset at 450 ns, down from 625.1 ns
b_out vout vss v = v(vcm) + u(450n - time)*(0.1*(1 - exp(-max(time - 175.1n, 0)*ln(1000)/rise_settling))
+ + drift*max(time - 175.1n, 0))
+ - fall_step*(1 - exp(-max(time - 625.1n, 0)*ln(1000)/fall_settling)) + drift*max(time - 625.1n, 0)

* supply and bias
r_supply vdd vss 1.8k
v_bias ibias vss 0
.ends sc_integrator
