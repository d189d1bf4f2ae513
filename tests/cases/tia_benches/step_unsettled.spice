* tia stand-in for tia_step: VREF rises by 1 % of VDD behind a 100 us filter, too slow for the bench

.subckt tia IN OUT FB VREF VDD VSS
Esense SENSE VSS VDD VSS 0.01
Rfilter SENSE FILTERED 1meg
Cfilter FILTERED VSS 100p
Vbase BASE VSS 1.47
Evref VREF BASE FILTERED VSS 1
Eamp OUT VSS VREF IN 1e8
Rf IN FB 100k
.ends tia
