* Stand-in read-out for tia_startup whose bias cell has no net SU to probe

.param ib2_after=10u

.subckt bias VREF IB IB2 VDD VSS
Vref VREF VSS 1.5
Vnot NOT_SU VSS 20m
Iib2 VDD IB2 dc 10u pwl(0 0 5u {ib2_after})
Rib IB VSS 1meg
.ends bias

.subckt tia IN OUT FB VREF VDD VSS
xbias VREF IB IB2 VDD VSS bias
XMB2 IB2 IB2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=2 nf=1 m=2 mult=2
Rin IN VREF 1k
Rfb FB IN 60k
Rout OUT VSS 1meg
.ends tia
