* a wire node with 10 ohm towards A and 30 ohm towards B
.subckt cell A B VSS
X0 A B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
Rw0 A A__n1 10
Rw1 A__n1 B 30
Cw0 A__n1 VSS 4f
.ends
