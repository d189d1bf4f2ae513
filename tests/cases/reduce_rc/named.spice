* net SU from one gate to another, through its own named node and one bare piece
.subckt cell A VSS
X0 VSS SU__t1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
X1 A SU__t2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
Rw0 SU__t1 SU 20
Rw1 SU SU__n1 20
Rw2 SU__n1 SU__t2 20
.ends
