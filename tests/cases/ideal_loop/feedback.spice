* feedback stand-in: ideal Rf 100 kOhm parallel Cf 0.15 pF

.subckt feedback IN FB VSS
Rf IN FB 100k
Cf IN FB 0.15p
.ends feedback
