# a small configuration for tests/test_simtable.py: one row of each kind that make sim prints

[[spec]]
name = "gain"
figure = "sp.gain_db"
min = 11
unit = "dB"

[[spec]]
name = "noise"
figure = "noise.nf_db"
max = 4.3
unit = "dB"

[[spec]]
name = "ratio"
figure = "mirror.ratio"
min = 0.97
max = 1.03
at = { vdd = [1.08, 1.32] }

[[spec]]
name = "match"
figure = "sp_lg.s11_max_db"
max = -9
unit = "dB"
at = { lgscale = [0.85, 1.15] }

[[spec]]
name = "reach"
figure = "model.iip3_dbm"
min = -10
unit = "dBm"
stretch = true

[[spec]]
name = "spread"
figure = "mirror.ratio"
samples = 20
statistic = "sigma/mean"
max = 0.05
