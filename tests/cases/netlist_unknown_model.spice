* an lvt nfet, which the layout does not draw
.subckt pair inp vss
xm5 tail ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=80 l=1 nf=4
.ends pair
