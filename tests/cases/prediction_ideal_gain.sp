prediction_ideal_gain: two-plate integrator with ideal switches and an ideal-gain amplifier

.param gain=398

vvcm vcm 0 0.9

* each bottom-plate phase rises and falls 1 ns after its top-plate phase,
* and the phases of each 100 ns cycle leave 2 ns between them
vp1 p1 0 pulse(0 1 26n 0.1n 0.1n 46.8n 100n)
vp1d p1d 0 pulse(0 1 27n 0.1n 0.1n 46.8n 100n)
vp2 p2 0 pulse(0 1 76n 0.1n 0.1n 46.8n 100n)
vp2d p2d 0 pulse(0 1 77n 0.1n 0.1n 46.8n 100n)

* reset in cycle 0, vcm in cycle 1, vcm + 0.4 V in cycle 2 and vcm - 0.4 V
* in cycle 3, each set while the bottom plate sits on vcm
vrst rst 0 pwl(0 1 100n 1 100.1n 0)
vvin vin 0 pwl(0 0.9 205n 0.9 206n 1.3 305n 1.3 306n 0.5)

* switches
.model ideal sw vt=0.5 vh=0 ron=1 roff=1e12
s1 cs_top vcm p1 0 ideal
s1d cs_bot vin p1d 0 ideal
s2 cs_top sum p2 0 ideal
s2d cs_bot vcm p2d 0 ideal
sreset sum vout rst 0 ideal

* capacitors and strays
cs cs_top cs_bot 979.7f
cf sum vout 3918.7f
ctop cs_top 0 20f
csum sum 0 190f
cbot cs_bot 0 33f
cc cs_top cs_bot 48f
cd sum vout 196f

* amplifier
eamp vout vcm vcm sum {gain}

.control
set num_threads=1
foreach value 398 1000
  alterparam gain = $value
  reset
  echo gain = $value
  tran 0.1n 430n

  * vout at the end of phase 2 of cycles 1 to 3, after the top plate has left sum
  meas tran out1 find v(vout) at=224n
  meas tran out2 find v(vout) at=324n
  meas tran out3 find v(vout) at=424n
  let rise = out2 - out1
  let fall = out3 - out2
  let coeff = (rise - fall)/0.8
  let coeff_dev_pct = 100*(coeff/0.25 - 1)
  print coeff coeff_dev_pct
end
.endc

.end
