* stand-in cells for the stress measurement, each fet a 1 Gohm leak and no model
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=0.15
r_leak d s 1g
.ends sky130_fd_pr__nfet_01v8

.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=0.15
r_leak d s 1g
.ends sky130_fd_pr__pfet_01v8

.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1
c_plate c0 c1 1p
.ends sky130_fd_pr__cap_mim_m3_1

* two devices, in either order
.subckt pair d1 g1 s1 d2 g2 s2 b
xone d1 g1 s1 b sky130_fd_pr__nfet_01v8 w=1 l=0.15
xtwo d2 g2 s2 b sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends pair

.subckt pair_swapped d1 g1 s1 d2 g2 s2 b
xtwo d2 g2 s2 b sky130_fd_pr__nfet_01v8 w=1 l=0.15
xone d1 g1 s1 b sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends pair_swapped

* single devices
.subckt one_nfet d g s b
xdev d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends one_nfet

.subckt one_pfet d g s b
xdev d g s b sky130_fd_pr__pfet_01v8 w=1 l=0.15
.ends one_pfet

* nested device, gate on an inner node 1.45 V above c
.subckt outer a b c
vmid mid c 1.45
xsub a mid c 0 inner
xother b c c 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends outer

.subckt inner d g s b
xdev d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends inner

* no mos device
.subckt no_mos a b
r_load a b 1k
xcap a b sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends no_mos
