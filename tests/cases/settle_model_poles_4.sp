settle_model: phase 2 of the two-plate integrator, fold pole at 4 and mirror pole at 8 times beta*fu, 0.5 kohm switches

.param cs=1p cf=4p cl=1.1p cx=0.2p ctop=16f cbot=22f
.param gm=0.75m gain=4000 islew_up=43u islew_down=43u
.param fold_pole=180.1meg mirror_pole=360.3meg
.param rtop=500 rbot=500 delay=1n tend=200n vstep=0.4 band=1e-4

* the lag nodes carry 10 kohm times the current, well above vntol
.param rlag=10k twopi=6.283185307179586

.subckt phase2 cs_bot cs_top sum vout bottom
cs cs_top cs_bot {cs}
cf sum vout {cf}
cbot cs_bot 0 {cbot}
ctop cs_top 0 {ctop}
cx sum 0 {cx}
cl vout 0 {cl}

* top plate switch closed from t = 0, bottom plate switch from delay
rtop cs_top sum {rtop}
bbot cs_bot 0 i = v(bottom) * v(cs_bot) / {rbot}

* pair with its slew limits, fold lag, then half direct and half through the mirror lag
bpair 0 fold i = v(sum) < 0 ? {islew_up} * tanh(-{gm} * v(sum) / {islew_up}) : {islew_down} * tanh(-{gm} * v(sum) / {islew_down})
rfold fold 0 {rlag}
cfold fold 0 {1 / (twopi * fold_pole * rlag)}
gdirect 0 vout fold 0 {0.5 / rlag}
gmirror 0 mirror fold 0 {1 / rlag}
rmirror mirror 0 {rlag}
cmirror mirror 0 {1 / (twopi * mirror_pole * rlag)}
gthrough 0 vout mirror 0 {0.5 / rlag}
rout vout 0 {gain / gm}
.ends

vbottom bottom 0 pwl(0 0 {delay} 0 {delay + 1p} 1)
xpos bot_pos top_pos sum_pos out_pos bottom phase2
xneg bot_neg top_neg sum_neg out_neg bottom phase2
.ic v(bot_pos)={vstep} v(bot_neg)={-vstep}

.options reltol=1e-5 abstol=1e-15 vntol=1e-9
.csparam tend={tend}
.csparam band={band}

.control
set num_threads=1
tran 10p $&tend 0 10p uic

* last time outside the band around the value at tend, from t = 0
meas tran final_pos find v(out_pos) at=$&tend
meas tran final_neg find v(out_neg) at=$&tend
let out_pos = abs(v(out_pos) - final_pos) gt band
let out_neg = abs(v(out_neg) - final_neg) gt band
if vecmax(out_pos) * vecmax(out_neg) = 0
    echo Error: the output stayed within the band of its final value, so no step was seen
else
    let settle_pos_ns = 1e9 * vecmax(out_pos * time)
    let settle_neg_ns = 1e9 * vecmax(out_neg * time)
    print settle_pos_ns settle_neg_ns final_pos final_neg
end
.endc

.end
