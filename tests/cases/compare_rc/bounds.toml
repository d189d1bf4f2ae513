# the reduced gain may read 0.001 under and 0.001 over the full one
[[bound]]
figure = "amp_bench.gain"
relative = false
under = 0.001
over = 0.001
