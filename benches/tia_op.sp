* tia_op: supply power of the read-out with its bias

Vdd VDD 0 {vdd}
Vss VSS 0 0

.include qpc_source.inc
Vfb FB OUT 0

xdut IN OUT FB VREF VDD VSS tia

.control
* far node
op
let vfar_v = v(IN) + 180u
alter vfar dc = vfar_v
op

let power_w = -v(VDD) * i(vdd)
print power_w
.endc

.end
