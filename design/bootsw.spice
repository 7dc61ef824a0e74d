* bootsw: bootstrapped nfet_01v8 switch between a and b, on while clk is high
.subckt bootsw a b ref clk clk_b vdd vss

* main switch in three 4 um fingers, written apart so that ngspice bins
* each finger as the extraction does
xsw1 a g b vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
xsw2 a g b vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
xsw3 a g b vss sky130_fd_pr__nfet_01v8 w=4 l=0.15

* the boost capacitor's bottom plate sits on ref while on, so its charge
* comes from ref and not through a from the signal path
xin ref g bot vss sky130_fd_pr__nfet_01v8 w=1 l=0.15

* boost capacitor, top plate on the boosted node; its size holds the boost
* at or under 1.5 V at ss with high capacitance and the lowest tracked level
xboost top bot sky130_fd_pr__cap_mim_m3_1 w=6.37 l=6.37

* bot decoupling, or the charge that top gives to g at closing pulls bot
* below vss and xpgclk's gate-source past 1.98 V
xbotcap bot vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* precharge while off, an nfet so that no n-well sits on top's charging
* path; xbot is slow so that the gate falls before the top plate
xbot bot clk_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1
xcharge vdd pump top vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15

* holds top a threshold below vdd through power-up, where xoff1 would
* otherwise lift g above an uncharged top and forward-bias xconn's drain
xstart vdd vdd top vss sky130_fd_pr__nfet_01v8 w=1 l=0.15

* clock booster for the precharge gate, pump near 3.3 V while off; the
* start devices hold both pump nodes a threshold below vdd at the operating
* point, or the first kick takes them below vss
xstart_pump vdd vdd pump vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xstart_pump_b vdd vdd pump_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xpump pump pump_b vdd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xpump_b pump_b pump vdd vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xkick pump kick sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xkick_b pump_b kick_b sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* local drivers of the booster, so that it does not couple clk into clk_b;
* kick follows kick_b, because with clk on this driver pump rose while pump_b
* was still high and xpump clamped it to vdd in the integrator at ss -40 C
xkickup kick kick_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
xkickdn kick kick_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xkickup_b kick_b clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
xkickdn_b kick_b clk_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
* kick decoupling; the first edge after a stopped clock charges the other
* pump node through its restore device and would lift kick past 1.98 V
xkickcap kick vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xkickcap_b kick_b vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* gate drive while on, pg follows bot so that xconn sees only the boost
xconn1 g pg top top sky130_fd_pr__pfet_01v8 w=2.25 l=0.35
xconn2 g pg top top sky130_fd_pr__pfet_01v8 w=2.25 l=0.35
xpgup up clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
xpgcas pg vss up vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
xpgclk pg clk bot vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
xpgtrack pg g bot vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15

* gate discharge; mid is held at vdd while on and pulled down slowly, so
* that xoff1 never sees the boosted gate against vss
xoff1 g vdd mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
xoff2 mid clk_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
xmidup mid clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15
* mid decoupling, or the clk_b edge lifts mid past 1.98 V
xmidcap vss mid vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5

.ends bootsw
