* stand-in ota_fc, two poles: 62 dB, a unity stage with its pole at 100 MHz, then 1 mS into 1.258925 Mohm
.subckt ota_fc inp inn out vdd vss ibias
e_mid mid vss vdd vss 0.5
g_first mid first inp inn 1m
r_first first mid 1k
c_first first mid 1.591549p
g_out mid out first mid 1m
r_out out mid 1.258925meg
r_bias ibias vss 10k
.ends ota_fc
