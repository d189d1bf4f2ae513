* predict_bias: the bias cell's output currents and its own supply current

* supplies
Vdd VDD 0 {vdd}
Vss VSS 0 0

* outputs as in bias_op: IB into copies of the ota's stacked diodes MBC and MB, IB2 held at
* 0.9 V, both behind current meters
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
let idd_a = -i(vdd)
print ibias_a ib2_a idd_a
.endc

.end
