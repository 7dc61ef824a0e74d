ota_dc: open-loop gain of ota_fc with its output held at 0.45 V, 0.9 V and 1.35 V

xdut inp inn out vdd vss ibias ota_fc

vdd vdd 0 {vdd}
vss vss 0 0
ib vdd ibias 10u
vinp inp 0 dc 0.9 ac 1
cl out vss 2.2p

* ideal dc loop: out sits at vset less the input offset, and inn is ac grounded from 1 Hz up by 1 GH and 1 F
vset set 0 0.9
bfb fbn 0 v = 0.9 + v(out) - v(set)
lfb fbn inn 1g
cfb inn 0 1

.control
* vout at vcm
ac dec 100 1 1g
meas ac gain_db find vdb(out) at=10

* no unity crossing below 1 GHz leaves ugf_mhz and pm_deg unprinted
let mhz = real(frequency)/1e6
let margin = 180 + 180/pi*cph(v(out))
meas ac ugf_mhz find mhz when vdb(out)=0 fall=1
meas ac pm_deg find margin when vdb(out)=0 fall=1

* drop the old plot, or a level whose analysis fails prints the figure of the level before
destroy all
alter vset dc = 0.45
ac lin 1 10 10
let gain_lo_db = vdb(out)
print gain_lo_db

destroy all
alter vset dc = 1.35
ac lin 1 10 10
let gain_hi_db = vdb(out)
print gain_hi_db

shell sh $ROOT/benches/cpu_seconds.sh
.endc

.end
