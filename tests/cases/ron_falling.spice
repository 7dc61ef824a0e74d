* stand-in bootsw, a behavioural switch of 300 ohm - 100 ohm/V times v(a) while clk is high
.subckt bootsw a b ref clk clk_b vdd vss
b_switch a b i = v(clk) > 0.9 ? (v(a) - v(b)) / (300 - 100 * v(a)) : 0
* b leaks to vss, or i(vdv) is exactly 0 once b meets a and the divide stops the bench
r_leak b vss 1t
.ends bootsw
