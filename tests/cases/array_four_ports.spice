* garbled stand-in: vss is missing from the port list
.subckt cap_array cs_top cs_bot sum vout
c_top_bot cs_top cs_bot 1000f
c_sum_vout sum vout 4000f
.ends cap_array
