* two pieces of net A wired only to each other, with 1 fF to VSS, and no wire to the rest of A
.subckt cell A VSS
X0 VSS A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
Rw0 A__n1 A__n2 10
Cw0 A__n1 VSS 1f
.ends
