# the same bench judged against a maximum
name = "fake"

[[spec]]
name = "gain_greatest"
figure = "amp_bench.gain"
max = 0.65
