* a bare node N__n1 with four neighbours, which stays
.subckt cell VSS
X0 VSS N__t1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
X1 VSS N__t2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
X2 VSS N__t3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
X3 VSS N__t4 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
Rw0 N__n1 N__t1 10
Rw1 N__n1 N__t2 20
Rw2 N__n1 N__t3 30
Rw3 N__n1 N__t4 40
Cw0 N__n1 VSS 6f
.ends
