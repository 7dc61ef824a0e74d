ron: on-resistance of bootsw from 0.4 V to 1.4 V

xdut a b clk clk_b vdd vss bootsw

vdd vdd 0 {vdd}
vss vss 0 0

* one level a cycle, set while the switch is off
va a 0 pwl(0 0.4 110n 0.4 111n 0.5 210n 0.5 211n 0.6 310n 0.6 311n 0.7 410n 0.7 411n 0.8 510n 0.8 511n 0.9 610n 0.9 611n 1.0 710n 1.0 711n 1.1 810n 1.1 811n 1.2 910n 1.2 911n 1.3 1010n 1.3 1011n 1.4 1110n 1.4 1111n 0.9)

* b sits 10 mV above a, and at a itself in the last cycle for the injection
vdv b a pwl(0 10m 1110n 10m 1111n 0)

* on from 50 to 100 ns of every 100 ns cycle
vclk clk 0 pulse(0 {vdd} 50n 0.1n 0.1n 49.9n 100n)
vclkb clk_b 0 pulse({vdd} 0 50n 0.1n 0.1n 49.9n 100n)

.control
tran 20p 1220n
let ron = 0.01/abs(i(vdv))
meas tran ron_0p4 find ron at=95n
meas tran ron_0p5 find ron at=195n
meas tran ron_0p6 find ron at=295n
meas tran ron_0p7 find ron at=395n
meas tran ron_0p8 find ron at=495n
meas tran ron_0p9 find ron at=595n
meas tran ron_1p0 find ron at=695n
meas tran ron_1p1 find ron at=795n
meas tran ron_1p2 find ron at=895n
meas tran ron_1p3 find ron at=995n
meas tran ron_1p4 find ron at=1095n
compose rons values ($&ron_0p4) ($&ron_0p5) ($&ron_0p6) ($&ron_0p7) ($&ron_0p8) ($&ron_0p9) ($&ron_1p0) ($&ron_1p1) ($&ron_1p2) ($&ron_1p3) ($&ron_1p4)
let ron_max_ohm = vecmax(rons)
print ron_max_ohm

* charge into b as the switch opens at 1200 ns
let q = 1e15*i(vdv)
meas tran q_inj_fc integ q from=1199n to=1215n
shell sh $ROOT/benches/cpu_seconds.sh
.endc

.end
