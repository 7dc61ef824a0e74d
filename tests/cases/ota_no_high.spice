* stand-in ota_fc without an operating point above 1.2 V: its gain takes the square root of 1.2 V - v(out)
.subckt ota_fc inp inn out vdd vss ibias
e_mid mid vss vdd vss 0.5
b_in mid out i = 1u * pow(10, (62 + sqrt(1.2 - v(out)) - sqrt(0.3)) / 20) * (v(inp) - v(inn))
r_out out mid 1meg
r_bias ibias vss 10k
.ends ota_fc
