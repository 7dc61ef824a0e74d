* a .subckt that is never closed
.subckt pair inp vss
xm5 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=80 l=1 nf=4
