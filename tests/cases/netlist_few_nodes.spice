* the tail with three nodes, its body left out
.subckt pair inp vss
xm5 tail ibias vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=4
.ends pair
