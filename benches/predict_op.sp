* predict_op: operating point of the closed read-out loop

* supplies, bias and reference
Vdd VDD 0 {vdd}
Vss VSS 0 0
Ibias VDD IB {ib}
Ibias2 VDD IB2 {ib2}
Vref VREF VSS 1.5

.include qpc_source.inc

xdut VREF IN OUT IB IB2 VDD VSS ota
xfb IN OUT VSS feedback

.control
* far node
op
let vfar_v = v(IN) + 180u
alter vfar dc = vfar_v
op

* ngspice multiplies the m of the kit's subcircuit into its device, and reports
* gm, gds and id for all fingers together
let gm1_s = @m.xdut.xm1.msky130_fd_pr__nfet_g5v0d10v5[gm]
let gds1_s = @m.xdut.xm1.msky130_fd_pr__nfet_g5v0d10v5[gds]
let id1_a = @m.xdut.xm1.msky130_fd_pr__nfet_g5v0d10v5[id]
let gm3_s = @m.xdut.xm3.msky130_fd_pr__pfet_g5v0d10v5[gm]
let gds3_s = @m.xdut.xm3.msky130_fd_pr__pfet_g5v0d10v5[gds]
let id3_a = @m.xdut.xm3.msky130_fd_pr__pfet_g5v0d10v5[id]
let gm6_s = @m.xdut.xm6.msky130_fd_pr__pfet_g5v0d10v5[gm]
let gds6_s = @m.xdut.xm6.msky130_fd_pr__pfet_g5v0d10v5[gds]
let id6_a = @m.xdut.xm6.msky130_fd_pr__pfet_g5v0d10v5[id]
let id5_a = @m.xdut.xm5.msky130_fd_pr__nfet_g5v0d10v5[id]
let id7_a = @m.xdut.xm7.msky130_fd_pr__nfet_g5v0d10v5[id]
print gm1_s gds1_s id1_a gm3_s gds3_s id3_a gm6_s gds6_s id6_a id5_a id7_a

* nodes and supply
let vin_v = v(IN)
let vout_v = v(OUT)
let vqpc_v = v(FAR) - v(IN)
let ivdd_a = -i(Vdd)
print vin_v vout_v vqpc_v ivdd_a
.endc

.end
