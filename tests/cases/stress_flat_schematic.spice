* the schematic of the flat extraction in stress_flat.spice
.subckt top a b g vdd vss
xa a b vdd vss sw
xb b a vdd vss sw
xr a g b vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2
xq vdd g vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends top
