* probe, written for the net_capacitance test
.subckt probe A B G VSS
X0 a__t1 G B VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=4 as=1 ps=4 w=1 l=1
C0 a__t1 VSS 1.5e-15
C1 A__n2 VSS 2f
C2 a__t1 B
+ 0.25f
C3 A a__t1 7f $ both ends on A
C4 B__label0xt3 VSS
R0 A a__t1 10
.ends probe
