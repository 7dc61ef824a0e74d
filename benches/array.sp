array: capacitance matrix of cap_array, one net driven at a time

xdut cs_top cs_bot sum vout vss cap_array

vtop cs_top 0 dc 0 ac 0
vbot cs_bot 0 dc 0 ac 0
vsum sum 0 dc 0 ac 0
vdrive vout 0 dc 0 ac 0
vgnd vss 0 dc 0

.control
let omega = 2*pi*1e6

* cs_bot driven
alter vbot acmag = 1
ac lin 1 1meg 1meg
let cs_ff = 1e15*imag(i(vtop))/omega
let cs_bot_sum_ff = 1e15*imag(i(vsum))/omega
let cs_bot_vout_ff = 1e15*imag(i(vdrive))/omega
let cs_bot_vss_ff = 1e15*imag(i(vgnd))/omega
print cs_ff cs_bot_sum_ff cs_bot_vout_ff cs_bot_vss_ff
set cs = $&cs_ff
alter vbot acmag = 0

* cs_top driven
alter vtop acmag = 1
ac lin 1 1meg 1meg
let cs_top_sum_ff = 1e15*imag(i(vsum))/omega
let cs_top_vout_ff = 1e15*imag(i(vdrive))/omega
let cs_top_vss_ff = 1e15*imag(i(vgnd))/omega
print cs_top_sum_ff cs_top_vout_ff cs_top_vss_ff
alter vtop acmag = 0

* sum driven
alter vsum acmag = 1
ac lin 1 1meg 1meg
let cf_ff = 1e15*imag(i(vdrive))/omega
let sum_vss_ff = 1e15*imag(i(vgnd))/omega
print cf_ff sum_vss_ff
set cf = $&cf_ff
alter vsum acmag = 0

* vout driven
alter vdrive acmag = 1
ac lin 1 1meg 1meg
let vout_vss_ff = 1e15*imag(i(vgnd))/omega
print vout_vss_ff

let ratio_dev_pct = 100*($cs/$cf/0.25 - 1)
let ratio_err_pct = abs(ratio_dev_pct)
print ratio_dev_pct ratio_err_pct
.endc

.end
