stress: device voltages of bootsw switched twice at 0.4 V and at 1.4 V

xlo a_lo b_lo clk clk_b vdd vss bootsw
xhi a_hi b_hi clk clk_b vdd vss bootsw

vdd vdd 0 {vdd}
vss vss 0 0
vlo a_lo 0 0.4
vhi a_hi 0 1.4
clo b_lo vss 1p
chi b_hi vss 1p
.ic v(b_lo)=0.4 v(b_hi)=1.4

* on from 50 to 100 ns and from 150 to 200 ns
vclk clk 0 pulse(0 {vdd} 50n 0.1n 0.1n 49.9n 100n)
vclkb clk_b 0 pulse({vdd} 0 50n 0.1n 0.1n 49.9n 100n)

.control
tran 10p 250n
write stress.raw

* boost, gate above the tracked side late in the on phase
let boost_lo = v(xlo.g) - v(a_lo)
let boost_hi = v(xhi.g) - v(a_hi)
meas tran boost_lo_v find boost_lo at=195n
meas tran boost_hi_v find boost_hi at=195n

* charge left on b when the switch opens at 200 ns
meas tran b_lo_on find v(b_lo) at=199n
meas tran b_lo_off find v(b_lo) at=215n
meas tran b_hi_on find v(b_hi) at=199n
meas tran b_hi_off find v(b_hi) at=215n
let q_inj_lo_fc = 1000*(b_lo_off - b_lo_on)
let q_inj_hi_fc = 1000*(b_hi_off - b_hi_on)
print q_inj_lo_fc q_inj_hi_fc
shell sh $ROOT/benches/cpu_seconds.sh
.endc

.end
