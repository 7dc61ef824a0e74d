coeff: per-cycle coefficient of sc_integrator from one step of each sign

xdut vin vcm vout clk rst ibias vdd vss sc_integrator

vdd vdd 0 {vdd}
vss vss 0 0
vvcm vcm 0 0.9
ibias vdd ibias 10u
cload vout vss 1p

* phase 1 while clk is high, from 25 ns of each 100 ns cycle; reset in cycle 0
vclk clk 0 pulse(0 {vdd} 25n 0.1n 0.1n 49.9n 100n)
vrst rst 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)

* vcm in cycle 1, so that the charge released as rst falls is not measured,
* vcm + 0.4 V in cycle 2 and vcm - 0.4 V in cycle 3, each set while the
* bottom plate sits on vcm
vvin vin 0 pwl(0 0.9 205n 0.9 206n 1.3 305n 1.3 306n 0.5)

.control
* steps of up to 1 ns between edges: at 0.1 ns the figures moved by under
* 0.001% and the run took 40% more cpu
tran 1n 430n

* vout at the end of phase 2 of cycles 1 to 3, which ends 25 ns into the next
meas tran out1 find v(vout) at=224n
meas tran out2 find v(vout) at=324n
meas tran out3 find v(vout) at=424n
meas tran sum2 find v(xdut.sum) at=324n
meas tran sum3 find v(xdut.sum) at=424n

* a constant step cancels in the difference of the two signs, and is their mean
let rise = out2 - out1
let fall = out3 - out2
let coeff = (rise - fall)/0.8
let coeff_dev_pct = 100*(coeff/0.25 - 1)
let coeff_err_pct = abs(coeff_dev_pct)
let coeff_mag_err_pct = 100*(abs(coeff)/0.25 - 1)
let step_mv = 1000*(rise + fall)/2
let gain_in_circuit = -(out3 - out2)/(sum3 - sum2)

* ngspice counts a source that delivers power as negative
meas tran supply avg i(vdd) from=225n to=425n
let idd_ma = -1000*supply
print coeff coeff_dev_pct coeff_err_pct coeff_mag_err_pct step_mv idd_ma gain_in_circuit
shell sh $ROOT/benches/cpu_seconds.sh
.endc

.end
