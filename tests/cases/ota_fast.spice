* stand-in ota_fc, one pole: 100 mS into 12.58925 kohm, 62 dB, unity gain near 7.2 GHz with the bench's 2.2 pF
.subckt ota_fc inp inn out vdd vss ibias
e_mid mid vss vdd vss 0.5
g_in mid out inp inn 100m
r_out out mid 12.58925k
r_bias ibias vss 10k
.ends ota_fc
