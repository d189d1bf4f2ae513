# the one-bench project with its reduced netlists named
name = "fake"

[library]
extracted = "reduced/{cell}.spice"

[[spec]]
name = "gain_least"
figure = "amp_bench.gain"
min = 0.4
