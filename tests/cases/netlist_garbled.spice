* a garbled tail line, its width typed in among the nodes
.subckt pair inp vss
xm5 tail ibias w=80 vss vss sky130_fd_pr__nfet_01v8 l=1 nf=4
.ends pair
