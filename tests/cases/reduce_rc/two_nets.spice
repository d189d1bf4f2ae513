* a wire resistor of 1 ohm from net A to net B
.subckt cell A B VSS
X0 A B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
Rw0 A B 1
.ends
