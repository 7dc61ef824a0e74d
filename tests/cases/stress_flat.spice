* a flat extraction: xa/n is written xa_n and no instance keeps its name
.subckt top a b g vdd vss
X0 a xa_g b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X1 xa_g vdd xa_top vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X2 b xb_g a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
X3 a g b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
X4 b g a vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
X5 a g vdd vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
X6 vdd xa_top sky130_fd_pr__cap_mim_m3_1 w=2 l=2
C0 xa_g vss 1f
X7 xab_n g a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
