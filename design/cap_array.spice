* cap_array: Cs and Cf of the integrator as unit cap_mim_m3_1, top plate first
.subckt cap_array cs_top cs_bot sum vout vss
xcs1 cs_top cs_bot sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
xcs2 cs_top cs_bot sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
xcf1 sum vout sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
xcf2 sum vout sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
xcf3 sum vout sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
xcf4 sum vout sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
xcf5 sum vout sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
xcf6 sum vout sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
xcf7 sum vout sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
xcf8 sum vout sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5
.ends cap_array
