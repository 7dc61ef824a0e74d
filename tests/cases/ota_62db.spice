* stand-in ota_fc, one pole: 1 mS into 1.258925 Mohm, 62 dB, its pole set by the bench's 2.2 pF
.subckt ota_fc inp inn out vdd vss ibias
e_mid mid vss vdd vss 0.5
g_in mid out inp inn 1m
r_out out mid 1.258925meg
r_bias ibias vss 10k
.ends ota_fc
