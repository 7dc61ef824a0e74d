* stand-in netlist for the line reader: a parameter line and a mos written as m
.subckt with_param d g s b
.param wide=2
m1 d g s b sky130_fd_pr__nfet_01v8 w={wide} l=0.15
.ends with_param
