* bootsw: bootstrapped nfet_01v8 switch, a is the tracked side, on while clk is high
.subckt bootsw a b clk clk_b vdd vss

* main switch and input tracking
xsw a g b vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2
xin a g bot vss sky130_fd_pr__nfet_01v8 w=1 l=0.15

* boost capacitor, top plate on the boosted node; its size holds the boost
* at or under 1.5 V at ss with high capacitance and the lowest tracked level
xboost top bot sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2

* precharge while off; xbot is slow so that the gate falls before the
* top plate, which keeps xconn's drain junction off
xbot bot clk_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5
xcharge top g vdd top sky130_fd_pr__pfet_01v8 w=1 l=0.15

* gate drive while on, pg follows bot so that xconn sees only the boost
xconn g pg top top sky130_fd_pr__pfet_01v8 w=3 l=0.35
xpgup up clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
xpgcas pg vss up vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
xpgclk pg clk bot vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
xpgtrack pg g bot vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15

* gate discharge; mid is held at vdd while on and pulled down slowly, so
* that xoff1 never sees the boosted gate against vss
xoff1 g vdd mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xoff2 mid clk_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
xmidup mid clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
* mid decoupling, or the clk_b edge lifts mid past 1.98 V
xmidcap vss mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5

.ends bootsw
