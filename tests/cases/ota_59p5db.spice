* stand-in ota_fc, one pole: 1 mS into 944.061 kohm, 59.5 dB
.subckt ota_fc inp inn out vdd vss ibias
e_mid mid vss vdd vss 0.5
g_in mid out inp inn 1m
r_out out mid 944.061k
r_bias ibias vss 10k
.ends ota_fc
