* tia stand-in for tia_step: VREF takes 2 % of VDD through a 1 us high-pass and none at DC

.subckt tia IN OUT FB VREF VDD VSS
Chigh VDD HIGH 1p
Rhigh HIGH VSS 1meg
Vbase BASE VSS 1.5
Evref VREF BASE HIGH VSS 0.02
Eamp OUT VSS VREF IN 1e8
Rf IN FB 100k
.ends tia
