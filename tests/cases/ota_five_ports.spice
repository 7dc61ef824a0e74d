* garbled stand-in ota_fc: ibias is missing from the port list
.subckt ota_fc inp inn out vdd vss
e_mid mid vss vdd vss 0.5
g_in mid out inp inn 1m
r_out out mid 1.258925meg
.ends ota_fc
