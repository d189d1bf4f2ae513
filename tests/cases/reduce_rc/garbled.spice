* a resistor with no value on line 5
.subckt cell A VSS
X0 VSS A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1

Rw0 A A__t1
.ends
