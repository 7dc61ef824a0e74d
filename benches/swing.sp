swing: per-cycle coefficient of sc_integrator over its output range, and its switches' device voltages

xdut vin vcm vout clk rst ibias vdd vss sc_integrator

vdd vdd 0 {vdd}
vss vss 0 0
vvcm vcm 0 0.9
ibias vdd ibias 10u
cload vout vss 1p

* phase 1 while clk is high, from 25 ns of each 100 ns cycle
vclk clk 0 pulse(0 {vdd} 25n 0.1n 0.1n 49.9n 100n)

* reset in cycle 0, and in cycle 19 from phase 1 on, so that the read of cycle 18 at 1924 ns is clear of it
vrst rst 0 pwl(0 {vdd} 100n {vdd} 100.1n 0 1925n 0 1925.1n {vdd} 2000n {vdd} 2000.1n 0)

* a level is a full-scale cycle followed by a smaller one of the opposite sign,
* and each input is set 5 ns into its cycle, while the bottom plate sits on vcm
* the walk allows for the 6 mV that the schematic injects each cycle at every
* corner (5.5 mV to 6.6 mV in coeff), or the down walk would stop 110 mV above
* 0.35 V and the up walk pass 1.45 V by as much
vvin vin 0 pwl(0 0.9
* down, travel to 0.75 V
+ 105n 0.9 106n 0.5 205n 0.5 206n 0.65
* levels at 0.7 V and 0.6 V, 100 mV apart, with travel between
+ 305n 0.65 306n 0.5 405n 0.5 406n 1.1 505n 1.1 506n 0.62
+ 605n 0.62 606n 0.5 705n 0.5 706n 1.1 805n 1.1 806n 0.62
* levels at 0.5 V to 0.4 V, 25 mV apart
+ 905n 0.62 906n 0.5 1005n 0.5 1006n 1.15 1105n 1.15 1106n 0.5 1205n 0.5 1206n 1.15
+ 1305n 1.15 1306n 0.5 1405n 0.5 1406n 1.15 1505n 1.15 1506n 0.5 1605n 0.5 1606n 1.15
+ 1705n 1.15 1706n 0.5 1805n 0.5 1806n 1.15
* vcm through the reset
+ 1905n 1.15 1906n 0.9
* up, travel to 1.05 V
+ 2005n 0.9 2006n 1.3 2105n 1.3 2106n 1.04
* levels at 1.1 V and 1.2 V
+ 2205n 1.04 2206n 1.3 2305n 1.3 2306n 0.7 2405n 0.7 2406n 1.03
+ 2505n 1.03 2506n 1.3 2605n 1.3 2606n 0.7 2705n 0.7 2706n 1.03
* levels at 1.3 V to 1.4 V
+ 2805n 1.03 2806n 1.3 2905n 1.3 2906n 0.55 3005n 0.55 3006n 1.3 3105n 1.3 3106n 0.55
+ 3205n 0.55 3206n 1.3 3305n 1.3 3306n 0.55 3405n 0.55 3406n 1.3 3505n 1.3 3506n 0.55
+ 3605n 0.55 3606n 1.3 3705n 1.3 3706n 0.55)

* the levels' nodes and the switches' nodes only
.save v(vin) v(vcm) v(vout) v(rst) v(vdd) v(vss) v(xdut.cs_top) v(xdut.cs_bot) v(xdut.sum) v(xdut.p1) v(xdut.p1_b) v(xdut.p1d) v(xdut.p1d_b) v(xdut.p2) v(xdut.p2_b) v(xdut.p2d) v(xdut.p2d_b) v(xdut.rst_buf)
.save v(xdut.xs1.g) v(xdut.xs1.top) v(xdut.xs1.bot) v(xdut.xs1.pg) v(xdut.xs1.up) v(xdut.xs1.mid) v(xdut.xs1.pump) v(xdut.xs1.pump_b) v(xdut.xs1.kick) v(xdut.xs1.kick_b)
.save v(xdut.xs1d.g) v(xdut.xs1d.top) v(xdut.xs1d.bot) v(xdut.xs1d.pg) v(xdut.xs1d.up) v(xdut.xs1d.mid) v(xdut.xs1d.pump) v(xdut.xs1d.pump_b) v(xdut.xs1d.kick) v(xdut.xs1d.kick_b)
.save v(xdut.xs2.g) v(xdut.xs2.top) v(xdut.xs2.bot) v(xdut.xs2.pg) v(xdut.xs2.up) v(xdut.xs2.mid) v(xdut.xs2.pump) v(xdut.xs2.pump_b) v(xdut.xs2.kick) v(xdut.xs2.kick_b)
.save v(xdut.xs2d.g) v(xdut.xs2d.top) v(xdut.xs2d.bot) v(xdut.xs2d.pg) v(xdut.xs2d.up) v(xdut.xs2d.mid) v(xdut.xs2d.pump) v(xdut.xs2d.pump_b) v(xdut.xs2d.kick) v(xdut.xs2d.kick_b)

.control
* 38 cycles, the last read at 3824 ns
tran 0.1n 3825n
write swing.raw
shell sh $ROOT/benches/cpu_seconds.sh
.endc

.end
