* tia stand-in: the stand-in ota and feedback network wired as the read-out, with an ideal VREF

.subckt tia IN OUT FB VREF VDD VSS
Vref VREF VSS 1.5
Iib VDD IB 10u
Iib2 VDD IB2 10u
Xota VREF IN OUT IB IB2 VDD VSS ota
Xfb IN FB VSS feedback
.ends tia
