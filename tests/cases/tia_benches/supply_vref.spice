* tia stand-in for tia_psrr: an ideal amplifier whose VREF moves by 1 % of VDD

.subckt tia IN OUT FB VREF VDD VSS
Vbase BASE VSS 1.467
Evref VREF BASE VDD VSS 0.01
Eamp OUT VSS VREF IN 1e8
Rf IN FB 100k
.ends tia
