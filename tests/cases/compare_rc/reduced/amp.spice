* amp, reduced: 10 fF on out, 5 fF of it from two pieces, and 2 fF inside out that no net sees
.subckt amp in out vss
R1 in out 1k
R2 out vss 1k
Cw0 out vss 5f
Cw1 out__x1_0 vss 5f
Cw2 out out__x1_0 2f
Cw3 in vss 1f
.ends amp
