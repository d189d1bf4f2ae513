* tia stand-in for the datasheet's supply rejection: an ideal amplifier whose VREF moves by 1 % of VDD behind a 5 us filter

.subckt tia IN OUT FB VREF VDD VSS
Esense SENSE VSS VDD VSS 0.01
Rfilter SENSE FILTERED 1meg
Cfilter FILTERED VSS 5p
Vbase BASE VSS 1.467
Evref VREF BASE FILTERED VSS 1
Eamp OUT VSS VREF IN 1e8
Rf IN FB 100k
.ends tia
