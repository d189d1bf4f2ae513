* tia stand-in for tia_noise: a noiseless amplifier whose only input noise is Rn, around a noisy Rf

.subckt tia IN OUT FB VREF VDD VSS
Vref VREF VSS 1.5
Rn VREF INP 1k
Eamp OUT VSS INP IN 1e8
Rf IN FB 100k
.ends tia
