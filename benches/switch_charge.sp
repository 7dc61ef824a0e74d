switch_charge: charge that bootsw draws in one cycle through a, b and ref, all at 0.9 V

xdut a b ref clk clk_b vdd vss bootsw

vdd vdd 0 {vdd}
vss vss 0 0
va a 0 0.9
vb b 0 0.9
vref ref 0 0.9

* on from 50 to 100 ns of every 100 ns cycle
vclk clk 0 pulse(0 {vdd} 50n 0.1n 0.1n 49.9n 100n)
vclkb clk_b 0 pulse({vdd} 0 50n 0.1n 0.1n 49.9n 100n)

.control
tran 10p 330n

* two cycles let the clock booster rise; the measured cycle runs from the
* middle of one off phase to the middle of the next, away from the edges
meas tran charge_a integ i(va) from=225n to=325n
meas tran charge_b integ i(vb) from=225n to=325n
meas tran charge_ref integ i(vref) from=225n to=325n

* a source's current counts from its plus node through it, so the charge
* into the switch is the negative
let q_a_fc = -1e15*charge_a
let q_b_fc = -1e15*charge_b
let q_signal_fc = q_a_fc + q_b_fc
let q_ref_fc = -1e15*charge_ref
print q_a_fc q_b_fc q_signal_fc q_ref_fc
shell sh $ROOT/benches/cpu_seconds.sh
.endc

.end
