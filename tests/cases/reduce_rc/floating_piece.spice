* a piece of net A with capacitance and no wire to the rest of A
.subckt cell A VSS
X0 VSS A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
Cw0 A__n9 VSS 1f
.ends
