swing: per-cycle coefficient of sc_integrator at both ends of its output range, and its switches' device voltages

xdut vin vcm vout clk rst ibias vdd vss sc_integrator

vdd vdd 0 {vdd}
vss vss 0 0
vvcm vcm 0 0.9
ibias vdd ibias 10u
cload vout vss 1p

* phase 1 while clk is high, from 25 ns of each 100 ns cycle, and from the start
vclk clk 0 pulse({vdd} 0 75n 0.1n 0.1n 49.9n 100n)
vrst rst 0 0

* each end of the range is walked in a run of its own, which starts with Cf
* charged so that vout sits 350 mV from vcm; the low end first, then the high
* end after alterparam side=1
.param side=-1
.ic v(vout)={0.9 + 0.35*side} v(xdut.sum)=0.9

* three cycles at vcm while the switches' boosters rise from the operating
* point and the start settles, then three levels, each a full-scale cycle outward and a smaller one
* back, which leaves vout 25 mV further out; each input is set 5 ns into its
* cycle, while the bottom plate sits on vcm
.param outward={0.9 + 0.4*side} inward={0.9 - 0.3*side}
vvin vin 0 pwl(0 0.9 305n 0.9
+ 306n {outward} 405n {outward} 406n {inward} 505n {inward} 506n {outward} 605n {outward} 606n {inward}
+ 705n {inward} 706n {outward} 805n {outward} 806n {inward})

* the levels' nodes and the switches' nodes only
.save v(vin) v(vcm) v(vout) v(rst) v(vdd) v(vss) v(xdut.cs_top) v(xdut.cs_bot) v(xdut.sum) v(xdut.p1) v(xdut.p1_b) v(xdut.p1d) v(xdut.p1d_b) v(xdut.p2) v(xdut.p2_b) v(xdut.p2d) v(xdut.p2d_b) v(xdut.rst_buf)
.save v(xdut.xs1.g) v(xdut.xs1.top) v(xdut.xs1.bot) v(xdut.xs1.pg) v(xdut.xs1.up) v(xdut.xs1.mid) v(xdut.xs1.pump) v(xdut.xs1.pump_b) v(xdut.xs1.kick) v(xdut.xs1.kick_b)
.save v(xdut.xs1d.g) v(xdut.xs1d.top) v(xdut.xs1d.bot) v(xdut.xs1d.pg) v(xdut.xs1d.up) v(xdut.xs1d.mid) v(xdut.xs1d.pump) v(xdut.xs1d.pump_b) v(xdut.xs1d.kick) v(xdut.xs1d.kick_b)
.save v(xdut.xs2.g) v(xdut.xs2.top) v(xdut.xs2.bot) v(xdut.xs2.pg) v(xdut.xs2.up) v(xdut.xs2.mid) v(xdut.xs2.pump) v(xdut.xs2.pump_b) v(xdut.xs2.kick) v(xdut.xs2.kick_b)
.save v(xdut.xs2d.g) v(xdut.xs2d.top) v(xdut.xs2d.bot) v(xdut.xs2d.pg) v(xdut.xs2d.up) v(xdut.xs2d.mid) v(xdut.xs2d.pump) v(xdut.xs2d.pump_b) v(xdut.xs2d.kick) v(xdut.xs2d.kick_b)

.control
* 9 cycles a run, the last read at 924 ns; steps of up to 1 ns between
* edges, as in coeff; both runs go into one raw file, one plot each
set appendwrite
tran 1n 925n
write swing.raw
alterparam side=1
reset
tran 1n 925n
write swing.raw
shell sh $ROOT/benches/cpu_seconds.sh
.endc

.end
