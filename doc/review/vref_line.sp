* vref_line: where VDD enters VREF, from the bias cell's branch currents at {vdd} and 0.6 V above

* Run at vdd = 3.0 for tia_step's levels.
Vdd VDD 0 dc {vdd}
Vss VSS 0 0

.include ../../benches/qpc_source.inc
Vfb FB OUT 0

xdut IN OUT FB VREF VDD VSS tia

.control
* far node
op
let vfar_v = v(IN) + 180u
alter vfar dc = vfar_v

* lower supply
op
let core_low = @m.xdut.xbias.xmp2.msky130_fd_pr__pfet_g5v0d10v5[id]
let flat_low = @m.xdut.xbias.xmpd.msky130_fd_pr__pfet_g5v0d10v5[id]
let ptat_low = @m.xdut.xbias.xmpr.msky130_fd_pr__pfet_g5v0d10v5[id]
let vgsr_low = @m.xdut.xbias.xmprd.msky130_fd_pr__pfet_g5v0d10v5[id]
let vref_low = v(VREF)

* 0.6 V higher
alter vdd dc = {vdd} + 0.6
op
let core_change = @m.xdut.xbias.xmp2.msky130_fd_pr__pfet_g5v0d10v5[id] / op2.core_low - 1
let flat_change = @m.xdut.xbias.xmpd.msky130_fd_pr__pfet_g5v0d10v5[id] / op2.flat_low - 1
let ptat_change = @m.xdut.xbias.xmpr.msky130_fd_pr__pfet_g5v0d10v5[id] / op2.ptat_low - 1
let vgsr_change = @m.xdut.xbias.xmprd.msky130_fd_pr__pfet_g5v0d10v5[id] / op2.vgsr_low - 1
let vref_shift_v = v(VREF) - op2.vref_low
let vdd_high_v = v(VDD)
print core_change flat_change ptat_change vgsr_change vref_shift_v vdd_high_v
.endc

.end
