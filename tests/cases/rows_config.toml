[[spec]]
name = "gain"
figure = "bench.gain_db"
min = 60
unit = "dB"

[[spec]]
name = "err"
figure = "bench.err_pct"
max = 0.5
unit = "%"
