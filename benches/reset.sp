reset: sc_integrator reset from power-up, through an overload and out of it

xdut vin vcm vout clk rst ibias vdd vss sc_integrator

* vdd ramps up in 100 ns with rst high
vdd vdd 0 pwl(0 0 100n {vdd})
vss vss 0 0
vvcm vcm 0 0.9
vvin vin 0 1.3
ibias vdd ibias 10u
cload vout vss 1p

* reset for cycles 0 to 3, overload for 12 cycles, reset again for 2
vclk clk 0 pulse(0 {vdd} 25n 0.1n 0.1n 49.9n 100n)
vrst rst 0 pwl(0 {vdd} 400n {vdd} 400.1n 0 1600n 0 1600.1n {vdd})

* the switches' nodes only, for the device-voltage measurement
.save v(vin) v(vcm) v(vout) v(vdd) v(vss) v(xdut.cs_top) v(xdut.cs_bot) v(xdut.sum) v(xdut.p1) v(xdut.p1_b) v(xdut.p1d) v(xdut.p1d_b) v(xdut.p2) v(xdut.p2_b) v(xdut.p2d) v(xdut.p2d_b) v(xdut.rst_buf)
.save v(xdut.xs1.g) v(xdut.xs1.top) v(xdut.xs1.bot) v(xdut.xs1.pg) v(xdut.xs1.up) v(xdut.xs1.mid) v(xdut.xs1.pump) v(xdut.xs1.pump_b) v(xdut.xs1.kick) v(xdut.xs1.kick_b)
.save v(xdut.xs1d.g) v(xdut.xs1d.top) v(xdut.xs1d.bot) v(xdut.xs1d.pg) v(xdut.xs1d.up) v(xdut.xs1d.mid) v(xdut.xs1d.pump) v(xdut.xs1d.pump_b) v(xdut.xs1d.kick) v(xdut.xs1d.kick_b)
.save v(xdut.xs2.g) v(xdut.xs2.top) v(xdut.xs2.bot) v(xdut.xs2.pg) v(xdut.xs2.up) v(xdut.xs2.mid) v(xdut.xs2.pump) v(xdut.xs2.pump_b) v(xdut.xs2.kick) v(xdut.xs2.kick_b)
.save v(xdut.xs2d.g) v(xdut.xs2d.top) v(xdut.xs2d.bot) v(xdut.xs2d.pg) v(xdut.xs2d.up) v(xdut.xs2d.mid) v(xdut.xs2d.pump) v(xdut.xs2d.pump_b) v(xdut.xs2d.kick) v(xdut.xs2d.kick_b)

.control
tran 0.1n 1800n
write reset.raw

meas tran held_up find v(vout) at=399n
meas tran held_out find v(vout) at=1799n
meas tran overload_out find v(vout) at=1599n
meas tran overload_sum find v(xdut.sum) at=1599n
let reset_err_mv = 1000*max(abs(held_up - 0.9), abs(held_out - 0.9))
print reset_err_mv overload_out overload_sum
shell sh $ROOT/benches/cpu_seconds.sh
.endc

.end
