* amp, full: the gain is 1002 / 2002 = 0.5004995
.subckt amp in out vss
R1 in out 1k
R2 out vss 1.002k
Cw0 out vss 10.1f
Cw1 in vss 1f
.ends amp
