* no w on the second device
.subckt pair inp vss
xm1 fl inp tail vss sky130_fd_pr__nfet_01v8 w=64.5 l=0.5 nf=3
xm5 tail ibias vss vss sky130_fd_pr__nfet_01v8 l=1 nf=4
.ends pair
