* nf=0 on the tail
.subckt pair inp vss
xm5 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=0
.ends pair
