ron: on-resistance of bootsw from 0.4 V to 1.4 V

xdut a b a clk clk_b vdd vss bootsw

vdd vdd 0 {vdd}
vss vss 0 0

* two cycles at 0.4 V let the clock booster rise from the operating point,
* then one level a cycle, set while the switch is off
va a 0 pwl(0 0.4 310n 0.4 311n 0.5 410n 0.5 411n 0.6 510n 0.6 511n 0.7 610n 0.7 611n 0.8 710n 0.8 711n 0.9 810n 0.9 811n 1.0 910n 1.0 911n 1.1 1010n 1.1 1011n 1.2 1110n 1.2 1111n 1.3 1210n 1.3 1211n 1.4 1310n 1.4 1311n 0.9)

* b sits 10 mV above a, and at a itself in the last cycle for the injection
vdv b a pwl(0 10m 1310n 10m 1311n 0)

* on from 50 to 100 ns of every 100 ns cycle
vclk clk 0 pulse(0 {vdd} 50n 0.1n 0.1n 49.9n 100n)
vclkb clk_b 0 pulse({vdd} 0 50n 0.1n 0.1n 49.9n 100n)

.control
tran 20p 1420n

* current 45 ns into each on phase
meas tran i_0p4 find i(vdv) at=295n
meas tran i_0p5 find i(vdv) at=395n
meas tran i_0p6 find i(vdv) at=495n
meas tran i_0p7 find i(vdv) at=595n
meas tran i_0p8 find i(vdv) at=695n
meas tran i_0p9 find i(vdv) at=795n
meas tran i_1p0 find i(vdv) at=895n
meas tran i_1p1 find i(vdv) at=995n
meas tran i_1p2 find i(vdv) at=1095n
meas tran i_1p3 find i(vdv) at=1195n
meas tran i_1p4 find i(vdv) at=1295n
let ron_0p4 = 0.01/abs(i_0p4)
let ron_0p5 = 0.01/abs(i_0p5)
let ron_0p6 = 0.01/abs(i_0p6)
let ron_0p7 = 0.01/abs(i_0p7)
let ron_0p8 = 0.01/abs(i_0p8)
let ron_0p9 = 0.01/abs(i_0p9)
let ron_1p0 = 0.01/abs(i_1p0)
let ron_1p1 = 0.01/abs(i_1p1)
let ron_1p2 = 0.01/abs(i_1p2)
let ron_1p3 = 0.01/abs(i_1p3)
let ron_1p4 = 0.01/abs(i_1p4)
print ron_0p4 ron_0p5 ron_0p6 ron_0p7 ron_0p8 ron_0p9 ron_1p0 ron_1p1 ron_1p2 ron_1p3 ron_1p4
compose rons values ($&ron_0p4) ($&ron_0p5) ($&ron_0p6) ($&ron_0p7) ($&ron_0p8) ($&ron_0p9) ($&ron_1p0) ($&ron_1p1) ($&ron_1p2) ($&ron_1p3) ($&ron_1p4)
let ron_max_ohm = vecmax(rons)
print ron_max_ohm

* charge into b as the switch opens at 1400 ns
let q = 1e15*i(vdv)
meas tran q_inj_fc integ q from=1399n to=1415n
shell sh $ROOT/benches/cpu_seconds.sh
.endc

.end
