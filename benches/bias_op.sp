* bias_op: operating point of the bias cell, IB into the ota's diode stack and IB2 held at 0.9 V

* supplies
Vdd VDD 0 {vdd}
Vss VSS 0 0

* outputs
* IB feeds copies of the ota's stacked diodes MBC and MB (5 um by 2 um, two fingers each,
* bodies on VSS), which put it between 2.0 V and 2.5 V over the corners. IB2 feeds the
* single diode MB2, between 0.84 V and 1.1 V, so it is held at 0.9 V. Both are read
* through 0 V sources.
Vib IB IBD 0
XMBC IBD IBD IBL VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=2 nf=1 m=2 mult=2
XMB IBL IBL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=2 nf=1 m=2 mult=2
Vib2 IB2 IB2HOLD 0
Vib2hold IB2HOLD VSS 0.9

xdut VREF IB IB2 VDD VSS bias

.control
op
let ibias_a = i(vib)
let ib2_a = i(vib2)
let vref_v = v(VREF)
let su_v = v(xdut.SU)
print ibias_a ib2_a vref_v su_v
.endc

.end
