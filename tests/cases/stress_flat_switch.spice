* the switch of stress_flat_schematic.spice, in a file of its own
.subckt sw p q vdd vss
xm p g q vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xc g vdd top vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xcap vdd top sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends sw
