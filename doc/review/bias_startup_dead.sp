* bias_startup_dead: bias_startup with the start-up injector held off, a study of a dead start

.param tramp=10u

* supplies
Vdd VDD 0 pwl(0 0 {tramp} {vdd})
Vss VSS 0 0

* loads
* The ota's own diodes rather than fixed sources, which would feed VDD through
* the drain junctions of the output pfets while the supply is still low. IB feeds
* MBC stacked on MB, and IB2 feeds MB2.
Vib IB IBD 0
XMBC IBD IBD IBL VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=2 nf=1 m=2 mult=2
XMB IBL IBL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=2 nf=1 m=2 mult=2
Vib2 IB2 IB2D 0
XMB2 IB2D IB2D VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=2 nf=1 m=2 mult=2

xdut VREF IB IB2 VDD VSS bias

* injector held off
Vhold xdut.SU VSS 0

.control
* fast ramp, largest step a 2200th of the run
tran 0.1u 220u 0 0.1u
meas tran vref_fast_v find v(VREF) at=200u
meas tran ib2_fast_a find i(vib2) at=200u

* slow ramp, largest step a 2000th of the run
alterparam tramp=1m
reset
tran 1u 2m 0 1u
meas tran vref_slow_v find v(VREF) at=2m
meas tran ib2_slow_a find i(vib2) at=2m
.endc

.end
