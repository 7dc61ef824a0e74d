* stand-in extraction without any capacitor on cs_top
.subckt blk vin vcm vout vdd vss
X0 vcm cs_bot sky130_fd_pr__cap_mim_m3_1 l=15.5 w=15.5
X1 sum vout sky130_fd_pr__cap_mim_m3_1 l=15.5 w=15.5
X2 sum g cs_bot vss sky130_fd_pr__nfet_01v8 ad=0.66 pd=4.33 as=0.66 ps=4.33 w=4 l=0.15
C0 cs_bot vss 1e-14
C1 vdd cs_bot 2f
C2 cs_bot vcm 3.0e-15
C4 sum vss 1f
C5 vcm sum 2f
C6 cs_bot sum 0.5f
C7 sum cs_bot 0.25f
C8 cs_bot sum 6f
C9 cs_bot vout 1f
C10 vin cs_bot 2f
C11 g vss 9f
.ends
