# a sign-off configuration with one row of one bench, for rules/compare_rc.py
name = "fake"

[[spec]]
name = "gain_least"
figure = "amp_bench.gain"
min = 0.4

[[spec]]
name = "gain_stretch"
figure = "amp_bench.gain"
min = 0.9
stretch = true

[[spec]]
name = "gain_mismatch"
figure = "amp_bench.gain"
max = 1
samples = 40
