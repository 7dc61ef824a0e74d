stress_lag: device voltages of bootsw at 0.4 V and at 1.4 V with clk_b 0.15 ns behind clk, from power-up through four cycles

xlo a_lo b_lo a_lo clk clk_b vdd vss bootsw
xhi a_hi b_hi a_hi clk clk_b vdd vss bootsw

* vdd ramps up in 100 ns while the clock already runs, as in the reset bench
vdd vdd 0 pwl(0 0 100n {vdd})
vss vss 0 0
vlo a_lo 0 0.4
vhi a_hi 0 1.4
clo b_lo vss 1p
chi b_hi vss 1p
.ic v(b_lo)=0.4 v(b_hi)=1.4

* on from 50 to 100 ns of every 100 ns cycle, the levels following vdd;
* clk_b's edges come 0.15 ns late, so both clocks are high for 0.15 ns as
* the switch closes and both low as it opens
vphase phase 0 pulse(0 1 50n 0.1n 0.1n 49.9n 100n)
vphase_late phase_late 0 pulse(0 1 50.15n 0.1n 0.1n 49.9n 100n)
bclk clk 0 v = v(vdd) * v(phase)
bclkb clk_b 0 v = v(vdd) * (1 - v(phase_late))

.control
tran 10p 450n
write stress_lag.raw

* boost, gate above the tracked side late in the last on phase
let boost_lo = v(xlo.g) - v(a_lo)
let boost_hi = v(xhi.g) - v(a_hi)
meas tran boost_lo_v find boost_lo at=395n
meas tran boost_hi_v find boost_hi at=395n

* precharge gate while off
meas tran pump_v find v(xlo.pump) at=345n

* charge left on b when the switch opens at 400 ns
meas tran b_lo_on find v(b_lo) at=399n
meas tran b_lo_off find v(b_lo) at=415n
meas tran b_hi_on find v(b_hi) at=399n
meas tran b_hi_off find v(b_hi) at=415n
let q_inj_lo_fc = 1000*(b_lo_off - b_lo_on)
let q_inj_hi_fc = 1000*(b_hi_off - b_hi_on)
print q_inj_lo_fc q_inj_hi_fc
shell sh $ROOT/benches/cpu_seconds.sh
.endc

.end
