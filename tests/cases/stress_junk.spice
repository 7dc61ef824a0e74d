* garbled stand-in: a junk line of three words inside a subcircuit
.subckt junk d g s b
xdev d g s b sky130_fd_pr__nfet_01v8 w=1 l=0.15
garbage here now
.ends junk
