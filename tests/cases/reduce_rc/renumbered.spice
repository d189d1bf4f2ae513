* chain.spice with its pieces numbered apart, as a second extraction of one layout numbers them
.subckt cell IN OUT VSS
X0 OUT IN__t7 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
X1 OUT__t5 OUT__t4 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
Rw0 IN IN__n1 20
Rw1 IN__n1 IN__n2 20
Rw2 IN__n2 IN__t7 20
Rw3 OUT__t5 OUT 20
Rw4 OUT__t5 OUT 20
Rw5 OUT OUT__t4 9.99
Cw0 IN__n1 VSS 2f
Cw1 IN__n2 VSS 2f
Cw2 OUT VSS 1.5f
.ends
