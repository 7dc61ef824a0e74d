* written by tclsh ricstray.tcl ota -fclk 10meg -settle 1m -cload from_coeff
.subckt ota_fc inp inn out vdd vss ibias

* input pair and tail
xm1 fl inp tail vss sky130_fd_pr__nfet_01v8 w=64.5 l=0.5 nf=3 ad=12.47 as=12.47 pd=87.16 ps=87.16
xm2 fr inn tail vss sky130_fd_pr__nfet_01v8 w=64.5 l=0.5 nf=3 ad=12.47 as=12.47 pd=87.16 ps=87.16
xm5 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=80.0 l=1 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.7

* fold sources and pfet cascodes
xm6 fl vbpf vdd vdd sky130_fd_pr__pfet_01v8 w=230.0 l=2 nf=10 ad=33.35 as=40.02 pd=232.9 ps=279.5
xm7 fr vbpf vdd vdd sky130_fd_pr__pfet_01v8 w=230.0 l=2 nf=10 ad=33.35 as=40.02 pd=232.9 ps=279.5
xm8 mir vcp fl vdd sky130_fd_pr__pfet_01v8 w=175.0 l=1 nf=7 ad=29 as=29 pd=202.3 ps=202.3
xm9 out vcp fr vdd sky130_fd_pr__pfet_01v8 w=175.0 l=1 nf=7 ad=29 as=29 pd=202.3 ps=202.3

* nfet cascodes and mirror
xm10 mir vcn nl vss sky130_fd_pr__nfet_01v8 w=48.0 l=1 nf=2 ad=6.96 as=13.92 pd=48.58 ps=97.16
xm11 out vcn nr vss sky130_fd_pr__nfet_01v8 w=48.0 l=1 nf=2 ad=6.96 as=13.92 pd=48.58 ps=97.16
xm12 nl mir vss vss sky130_fd_pr__nfet_01v8 w=44.0 l=1 nf=2 ad=6.38 as=12.76 pd=44.58 ps=89.16
xm13 nr mir vss vss sky130_fd_pr__nfet_01v8 w=44.0 l=1 nf=2 ad=6.38 as=12.76 pd=44.58 ps=89.16

* reference and fold source gate
xb1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=8.0 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xb4 vbpf ibias vss vss sky130_fd_pr__nfet_01v8 w=8.0 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xb3 vbpf vbpf vdd vdd sky130_fd_pr__pfet_01v8 w=17.7 l=2 nf=1 ad=5.133 as=5.133 pd=35.98 ps=35.98

* pfet cascode gate
xb7 vcp ibias vss vss sky130_fd_pr__nfet_01v8 w=8.0 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xb5 yp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xb6 vcp vcp yp vdd sky130_fd_pr__pfet_01v8 w=21.9 l=1 nf=1 ad=6.351 as=6.351 pd=44.38 ps=44.38

* nfet cascode gate
xb8 vcn vbpf vdd vdd sky130_fd_pr__pfet_01v8 w=17.7 l=2 nf=1 ad=5.133 as=5.133 pd=35.98 ps=35.98
xb9 vcn vcn yn vss sky130_fd_pr__nfet_01v8 w=6.0 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xb10 yn vcn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=2 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

.ends ota_fc
