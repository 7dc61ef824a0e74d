clock: phases of clkgen at 10 MHz, each pair loaded by one bootsw

xdut clk rst p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b rst_buf vdd vss clkgen

vdd vdd 0 {vdd}
vss vss 0 0
vclk clk 0 pulse(0 {vdd} 25n 0.1n 0.1n 49.9n 100n)
* rst rises with the clock running, after the measured cycle
vrst rst 0 pwl(0 0 230n 0 230.1n {vdd})

* loads as in the integrator: one switch on each phase pair, the reset gate on rst_buf
vcm cm 0 0.9
xl1 cm b1 cm p1 p1_b vdd vss bootsw
xl1d cm b1d cm p1d p1d_b vdd vss bootsw
xl2 cm b2 cm p2 p2_b vdd vss bootsw
xl2d cm b2d cm p2d p2d_b vdd vss bootsw
cb1 b1 vss 1p
cb1d b1d vss 1p
cb2 b2 vss 1p
cb2d b2d vss 1p
xreset cm rst_buf cm vss sky130_fd_pr__nfet_01v8 w=20 l=0.15

.control
tran 50p 260n
let half = v(vdd)[0]/2

* edges of the second cycle, counted from the dc state where phase 2 is on
meas tran p1_rise when v(p1)=$&half rise=3
meas tran p1_fall when v(p1)=$&half fall=2
meas tran p1d_rise when v(p1d)=$&half rise=3
meas tran p1d_fall when v(p1d)=$&half fall=2
meas tran p2_rise when v(p2)=$&half rise=2
meas tran p2_fall when v(p2)=$&half fall=3
meas tran p2d_rise when v(p2d)=$&half rise=2
meas tran p2d_fall when v(p2d)=$&half fall=3

* complements at the same edges
meas tran p1b_rise when v(p1_b)=$&half rise=2
meas tran p1b_fall when v(p1_b)=$&half fall=3
meas tran p1db_rise when v(p1d_b)=$&half rise=2
meas tran p1db_fall when v(p1d_b)=$&half fall=3
meas tran p2b_rise when v(p2_b)=$&half rise=3
meas tran p2b_fall when v(p2_b)=$&half fall=2
meas tran p2db_rise when v(p2d_b)=$&half rise=3
meas tran p2db_fall when v(p2d_b)=$&half fall=2

* signed, so that a phase that rises before the other falls reads negative
let g1 = p2_rise - p1_fall
let g2 = p2_rise - p1d_fall
let g3 = p2d_rise - p1_fall
let g4 = p2d_rise - p1d_fall
let g5 = p1_rise - p2_fall
let g6 = p1_rise - p2d_fall
let g7 = p1d_rise - p2_fall
let g8 = p1d_rise - p2d_fall
compose gaps values ($&g1) ($&g2) ($&g3) ($&g4) ($&g5) ($&g6) ($&g7) ($&g8)
let gap_ns = 1e9*vecmin(gaps)

let lag1 = p1d_fall - p1_fall
let lag2 = p2d_fall - p2_fall
compose lags values ($&lag1) ($&lag2)
let delay_ns = 1e9*vecmin(lags)
let phase2_ns = 1e9*(p2_fall - p2_rise)

let s1 = p1_fall - p1b_rise
let s2 = p1_rise - p1b_fall
let s3 = p1d_fall - p1db_rise
let s4 = p1d_rise - p1db_fall
let s5 = p2_fall - p2b_rise
let s6 = p2_rise - p2b_fall
let s7 = p2d_fall - p2db_rise
let s8 = p2d_rise - p2db_fall
compose skews values ($&s1) ($&s2) ($&s3) ($&s4) ($&s5) ($&s6) ($&s7) ($&s8)
let skew_ns = 1e9*vecmax(abs(skews))
meas tran rst_up when v(rst)=$&half rise=1
meas tran rst_buf_up when v(rst_buf)=$&half rise=1
let rst_delay_ns = 1e9*(rst_buf_up - rst_up)

print gap_ns delay_ns phase2_ns skew_ns rst_delay_ns
shell sh $ROOT/benches/cpu_seconds.sh
.endc

.end
