* VSS reaching two bodies through 1 kOhm pieces; 1 fF between two VSS pieces and 2 fF from one to A
.subckt cell A VSS
X0 A A VSS__t1 VSS__t1 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
X1 A A VSS__t2 VSS__t2 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
Rw0 VSS VSS__t1 1000
Rw1 VSS VSS__t2 1000
Cw0 VSS__t1 VSS__t2 1f
Cw1 VSS__t2 A 2f
.ends
