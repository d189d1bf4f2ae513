* a port reaching a gate through three wire pieces, and a pair in parallel between two drains
.subckt cell IN OUT VSS
X0 OUT IN.t1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
X1 OUT.t2 OUT.t3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
R0 IN IN.n1 20
R1 IN.n1 IN.n2 20
R2 IN.n2 IN.t1 20
R3 OUT.t2 OUT 20
R4 OUT.t2 OUT 20
R5 OUT OUT.t3 9.99
C0 IN.n1 VSS 2f
C1 IN.n2 VSS 2f $ **FLOATING
C2 OUT VSS 1.5f
.ends
