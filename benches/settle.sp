settle: settling of sc_integrator to 0.1% in a long phase 2, at both input signs

xdut vin vcm vout clk rst ibias vdd vss sc_integrator

vdd vdd 0 {vdd}
vss vss 0 0
vvcm vcm 0 0.9
ibias vdd ibias 10u
cload vout vss 1p

* reset in cycle 0, one phase 1 at vcm + 0.4 V, then clk held low so that
* phase 2 lasts 0.3 us; reset again and the same at vcm - 0.4 V
vclk clk 0 pwl(0 0 25n 0 25.1n {vdd} 75n {vdd} 75.1n 0 125n 0 125.1n {vdd} 175n {vdd} 175.1n 0
+ 475n 0 475.1n {vdd} 525n {vdd} 525.1n 0 575n 0 575.1n {vdd} 625n {vdd} 625.1n 0)
vrst rst 0 pwl(0 {vdd} 100n {vdd} 100.1n 0 450n 0 450.1n {vdd} 550n {vdd} 550.1n 0)
vvin vin 0 pwl(0 1.3 450n 1.3 450.1n 0.5)

.control
tran 0.1n 930n
write settle.raw v(vout)

* p2 rising at half vdd starts each step; the final value is the line through
* the last 100 ns of each long phase, because at 125 C the on switches leak
* about 2 nA into the summing node and the output drifts on after it has settled
let half = v(vdd)[0]/2
meas tran start_pos when v(xdut.p2)=$&half rise=2
meas tran start_neg when v(xdut.p2)=$&half rise=4
meas tran transfer_pos when v(xdut.p2d)=$&half rise=2
meas tran transfer_neg when v(xdut.p2d)=$&half rise=4
let lag_ns = 1e9*(transfer_pos - start_pos + transfer_neg - start_neg)/2
meas tran final_pos find v(vout) at=424n
meas tran early_pos find v(vout) at=324n
meas tran final_neg find v(vout) at=924n
meas tran early_neg find v(vout) at=824n
let drift_pos = (final_pos - early_pos)/100n
let drift_neg = (final_neg - early_neg)/100n
let drift_pos_uv_per_ns = drift_pos*1e-3
let drift_neg_uv_per_ns = drift_neg*1e-3

* last time outside 0.1% of the 0.1 V step, in each window
let band = 1e-4
let window_pos = (time ge start_pos) * (time le 424n)
let window_neg = (time ge start_neg) * (time le 924n)
let line_pos = final_pos + drift_pos*(time - 424n)
let line_neg = final_neg + drift_neg*(time - 924n)
let out_pos = window_pos * (abs(v(vout) - line_pos) gt band)
let out_neg = window_neg * (abs(v(vout) - line_neg) gt band)

* a window that never leaves the band saw no step, which is an error and not a zero
if vecmax(out_pos) * vecmax(out_neg) = 0
    echo Error: the output stayed within 0.1% of its final value in a whole window, so no step was seen
else
    let settle_pos_ns = 1e9*(vecmax(out_pos * time) - start_pos)
    let settle_neg_ns = 1e9*(vecmax(out_neg * time) - start_neg)
    let settle_ns = max(settle_pos_ns, settle_neg_ns)
    print settle_pos_ns settle_neg_ns settle_ns drift_pos_uv_per_ns drift_neg_uv_per_ns lag_ns
end
shell sh $ROOT/benches/cpu_seconds.sh
.endc

.end
