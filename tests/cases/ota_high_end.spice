* stand-in ota_fc whose gain follows its dc output: 58 dB at 0.45 V, 62 dB at 0.9 V, 54 dB at 1.35 V
.subckt ota_fc inp inn out vdd vss ibias
e_mid mid vss vdd vss 0.5

* level is out filtered over 1e6 s, so the gain follows the dc output and not the signal
e_copy copy vss out vss 1
r_level copy level 1meg
c_level level vss 1

b_in mid out i = 1u * pow(10, pwl(v(level), 0.45, 58, 0.9, 62, 1.35, 54) / 20) * (v(inp) - v(inn))
r_out out mid 1meg
r_bias ibias vss 10k
.ends ota_fc
