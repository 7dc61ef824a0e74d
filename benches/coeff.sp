coeff: per-cycle coefficient of sc_integrator from two steps of each sign

xdut vin vcm vout clk rst ibias vdd vss sc_integrator

vdd vdd 0 {vdd}
vss vss 0 0
vvcm vcm 0 0.9
ibias vdd ibias 10u
cload vout vss 1p

* phase 1 while clk is high, from 25 ns of each 100 ns cycle; reset in cycle 0
vclk clk 0 pulse(0 {vdd} 25n 0.1n 0.1n 49.9n 100n)
vrst rst 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)

* vcm in cycle 1, vcm + 0.4 V in cycles 2 and 3, vcm - 0.4 V in 4 and 5,
* each set while the bottom plate sits on vcm
vvin vin 0 pwl(0 0.9 205n 0.9 206n 1.3 405n 1.3 406n 0.5)

.control
* steps of up to 1 ns between edges: at 0.1 ns the figures moved by under
* 0.001% and the run took 40% more cpu
tran 1n 630n

* vout at the end of phase 2 of cycles 1 to 5, which ends 25 ns into the next
meas tran out1 find v(vout) at=224n
meas tran out2 find v(vout) at=324n
meas tran out3 find v(vout) at=424n
meas tran out4 find v(vout) at=524n
meas tran out5 find v(vout) at=624n
meas tran sum3 find v(xdut.sum) at=424n
meas tran sum5 find v(xdut.sum) at=624n

* a constant injection step cancels in the difference of the two signs
let rise = (out3 - out1)/2
let fall = (out5 - out3)/2
let coeff = (rise - fall)/0.8
let coeff_dev_pct = 100*(coeff/0.25 - 1)
let coeff_err_pct = abs(coeff_dev_pct)
let coeff_mag_err_pct = 100*(abs(coeff)/0.25 - 1)
let gain_in_circuit = -(out5 - out3)/(sum5 - sum3)

* ngspice counts a source that delivers power as negative
meas tran supply avg i(vdd) from=225n to=625n
let idd_ma = -1000*supply
print coeff coeff_dev_pct coeff_err_pct coeff_mag_err_pct idd_ma gain_in_circuit
shell sh $ROOT/benches/cpu_seconds.sh
.endc

.end
