* net SU from one gate to another, through its own named node and one bare piece
.subckt cell A VSS
X0 VSS SU.t1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
X1 A SU.t2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
R0 SU.t1 SU 20
R1 SU SU.n1 20
R2 SU.n1 SU.t2 20
.ends
