* good: two devices inside the subcircuit, a continuation line, another subcircuit left alone
.subckt other a b
xo a b a b sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
.ends other

.subckt pair inp inn vdd vss
* the pair
xm1 fl inp tail vss sky130_fd_pr__nfet_01v8 w=64.5 l=0.5 nf=3
+ ad=12.47 as=12.47
xm6 fl vb vdd vdd sky130_fd_pr__pfet_01v8 w=230.0 l=2 nf=10 pd=232.9
.ends pair
