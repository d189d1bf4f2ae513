* The cells of bench amp_bench
* amp, reduced
.subckt amp in out vss
R1 in out 1k
R2 out vss 1k
.ends amp
