* stand-in cap_array, one plain capacitor of its own value for each pair of nets
.subckt cap_array cs_top cs_bot sum vout vss
c_top_bot cs_top cs_bot 1000f
c_sum_vout sum vout 4010f
c_bot_sum cs_bot sum 1f
c_bot_vout cs_bot vout 2f
c_bot_vss cs_bot vss 3f
c_top_sum cs_top sum 4f
c_top_vout cs_top vout 5f
c_top_vss cs_top vss 6f
c_sum_vss sum vss 7f
c_vout_vss vout vss 8f
.ends cap_array
