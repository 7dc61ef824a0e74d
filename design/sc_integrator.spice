* sc_integrator: stray-insensitive switched-capacitor integrator, non-inverting
.subckt sc_integrator vin vcm vout clk rst ibias vdd vss

* capacitors, top plates on cs_top and sum
xarray cs_top cs_bot sum vout vss cap_array

* each switch's third port is its boost reference: the tracked side for the
* bottom plate, vcm for the top plate, so that no boost charge reaches cs_top

* phase 1: top plate to vcm first, bottom plate to vin after it
xs1 vcm cs_top vcm p1 p1_b vdd vss bootsw
xs1d vin cs_bot vin p1d p1d_b vdd vss bootsw

* phase 2: top plate to the summing node first, bottom plate to vcm after it
xs2 cs_top sum vcm p2 p2_b vdd vss bootsw
xs2d vcm cs_bot vcm p2d p2d_b vdd vss bootsw

* reset across cf, a plain nfet with its gate on rst_buf
xreset sum rst_buf vout vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=2

* amplifier, vcm on the non-inverting input
xota vcm sum vout vdd vss ibias ota_fc

* phases and the reset buffer
xclock clk rst p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b rst_buf vdd vss clkgen

.ends sc_integrator
