step_fit: constant step a cycle and coefficient of sc_integrator, fitted over eight cycles of each sign

xdut vin vcm vout clk rst ibias vdd vss sc_integrator

vdd vdd 0 {vdd}
vss vss 0 0
vvcm vcm 0 0.9
ibias vdd ibias 10u
cload vout vss 1p

* phase 1 while clk is high, from 25 ns of each 100 ns cycle; reset in cycle 0
vclk clk 0 pulse(0 {vdd} 25n 0.1n 0.1n 49.9n 100n)
vrst rst 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)

* vcm in cycle 1, vcm - 0.2 V in cycles 2 to 9 and vcm + 0.2 V in cycles 10
* to 17; the negative block comes first, so that vout stays inside its range
vvin vin 0 pwl(0 0.9 205n 0.9 206n 0.7 1005n 0.7 1006n 1.1)

.save v(vin) v(vcm) v(vout) v(rst)

.control
tran 1n 1825n
write step_fit.raw
shell sh $ROOT/benches/cpu_seconds.sh
.endc

.end
