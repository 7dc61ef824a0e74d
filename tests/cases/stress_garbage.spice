* garbled stand-in: a line inside pair that is no spice element
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=0.15
r_leak d s 1g
.ends sky130_fd_pr__nfet_01v8

.subckt pair d1 g1 s1 d2 g2 s2 b
xone d1 g1 s1 b sky130_fd_pr__nfet_01v8 w=1 l=0.15
garbage here
xtwo d2 g2 s2 b sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends pair
