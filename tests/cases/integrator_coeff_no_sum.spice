* stand-in sc_integrator of coefficient 0.25 with no sum net
.subckt sc_integrator vin vcm vout clk rst ibias vdd vss

* vin held in phase 1
b_held vss held i = v(clk, vss) > 0.9 ? (v(vin) - v(held))*1m : 0
c_held held vss 1p
r_held held vss 1t

* vout held in phase 1 as the start of the next step
b_start vss start i = v(clk, vss) > 0.9 ? (v(integral) - v(start))*1m : 0
c_start start vss 1p
r_start start vss 1t

* phase 2 step, and vcm while rst is high
b_integral vss integral i = v(rst, vss) > 0.9 ? (v(vcm) - v(integral))*1m
+ : v(clk, vss) < 0.9 ? (v(start) + 0.25*(v(held) - v(vcm)) - v(integral))*1m : 0
c_integral integral vss 1p
r_integral integral vss 1t
b_out vout vss v = v(integral)

* supply and bias
r_supply vdd vss 1.8k
v_bias ibias vss 0
.ends sc_integrator
