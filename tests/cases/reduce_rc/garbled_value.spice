* a capacitor whose value is no number, on line 4
.subckt cell A VSS
X0 VSS A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
Cw0 A VSS 2ff
.ends
