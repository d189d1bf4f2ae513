* tia stand-in for tia_offset: an ideal amplifier with 1 mV of offset on its non-inverting input

.subckt tia IN OUT FB VREF VDD VSS
Vref VREF VSS 1.5
Vos INP VREF 1m
Eamp OUT VSS INP IN 1e8
Rf IN FB 100k
.ends tia
