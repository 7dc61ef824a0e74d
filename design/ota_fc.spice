* written by tclsh ricstray.tcl ota -fclk 10meg -settle 1m -cload from_coeff
.subckt ota_fc inp inn out vdd vss ibias

* input pair and tail
xm1 fl inp tail vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
xm2 fr inn tail vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
xm5 tail ibias vss vss sky130_fd_pr__nfet_01v8 w=100 l=1 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5

* fold sources and pfet cascodes
xm6 fl vbpf vdd vdd sky130_fd_pr__pfet_01v8 w=260 l=2 nf=13 ad=40.6 as=40.6 pd=284.1 ps=284.1
xm7 fr vbpf vdd vdd sky130_fd_pr__pfet_01v8 w=260 l=2 nf=13 ad=40.6 as=40.6 pd=284.1 ps=284.1
xm8 mir vcp fl vdd sky130_fd_pr__pfet_01v8 w=180 l=1 nf=9 ad=29 as=29 pd=202.9 ps=202.9
xm9 out vcp fr vdd sky130_fd_pr__pfet_01v8 w=180 l=1 nf=9 ad=29 as=29 pd=202.9 ps=202.9

* nfet cascodes and mirror
xm10 mir vcn nl vss sky130_fd_pr__nfet_01v8 w=60 l=1 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
xm11 out vcn nr vss sky130_fd_pr__nfet_01v8 w=60 l=1 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
xm12 nl mir vss vss sky130_fd_pr__nfet_01v8 w=50 l=1 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74
xm13 nr mir vss vss sky130_fd_pr__nfet_01v8 w=50 l=1 nf=5 ad=8.7 as=8.7 pd=61.74 ps=61.74

* reference and fold source gate
xb1 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xb4 vbpf ibias vss vss sky130_fd_pr__nfet_01v8 w=30 l=1 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16
xb3 vbpf vbpf vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=2 nf=3 ad=11.6 as=11.6 pd=81.16 ps=81.16

* pfet cascode gate
xb7 vcp ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xb5 yp vcp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=2 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xb6 vcp vcp yp vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* nfet cascode gate
xb8 vcn vbpf vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xb9 vcn vcn yn vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xb10 yn vcn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=2 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

.ends ota_fc
