* pair: written by hoy gen from tests/cases/small.toml

.subckt stage IN OUT VDD VSS
XMN OUT IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=4.2 L=0.5 nf=1 m=2 mult=2
XMP OUT IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 W=10 L=0.5 nf=1 m=1 mult=1
XRL_0 OUT RL_1 VSS sky130_fd_pr__res_high_po_0p69 L=12.5
XRL_1 RL_1 RL_2 VSS sky130_fd_pr__res_high_po_0p69 L=12.5
XRL_2 RL_2 VDD VSS sky130_fd_pr__res_high_po_0p69 L=12.5
XCL OUT VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=12.05
.ends stage

.subckt pair A Y VDD VSS
XS1 A MID VDD VSS stage
XS2 MID Y VDD VSS stage
.ends pair
