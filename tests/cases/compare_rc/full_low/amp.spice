* amp, full: the gain is 998 / 1998 = 0.4994995
.subckt amp in out vss
R1 in out 1k
R2 out vss 998
Cw0 out vss 10.102f
Cw1 in vss 1f
.ends amp
