* bias_ib_load: IB into a 0.9 V hold against IB into the ota's stacked diodes MBC and MB

* supplies
Vdd VDD 0 {vdd}
Vss VSS 0 0

* Two copies of the cell, so the deck is run without mismatch.

* IB held at 0.9 V, as bias_op held it for the ota's single diode MB
Vibh IBH IBHOLD 0
Vibhold IBHOLD VSS 0.9
Vib2h IB2H IB2HOLD 0
Vib2hold IB2HOLD VSS 0.9
xheld VREFH IBH IB2H VDD VSS bias

* IB into copies of MBC on MB, bodies on VSS as in the ota
Vib IB IBD 0
XMBC IBD IBD IBL VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=2 nf=1 m=2 mult=2
XMB IBL IBL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=2 nf=1 m=2 mult=2
Vib2 IB2 IB2HOLDS 0
Vib2holds IB2HOLDS VSS 0.9
xdut VREF IB IB2 VDD VSS bias

.control
op
let ib_held_a = i(vibh)
let ib_stack_a = i(vib)
let ib_stack_v = v(IB)
let ib_ratio = ib_stack_a / ib_held_a
let ib2_held_a = i(vib2h)
let ib2_stack_a = i(vib2)
let mpb_vsd_v = v(VDD) - v(IB)
let mpb_vdsat_v = abs(@m.xdut.xmpb.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
let mpb_margin_v = mpb_vsd_v - mpb_vdsat_v
let mpb_held_vdsat_v = abs(@m.xheld.xmpb.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
print ib_held_a ib_stack_a ib_stack_v ib_ratio ib2_held_a ib2_stack_a
print mpb_vsd_v mpb_vdsat_v mpb_margin_v mpb_held_vdsat_v
.endc

.end
