* tia stand-in for the datasheet's transimpedance: an ideal amplifier around 60 kOhm and 0.2 pF

.subckt tia IN OUT FB VREF VDD VSS
Vref VREF VSS 1.5
Eamp OUT VSS VREF IN 1e6
Rf IN FB 60k
Cf IN FB 0.2p
.ends tia
