* w=abc, a width that is no number
.subckt pair inp vss
xm5 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=abc l=1 nf=4
.ends pair
