* tia_offset: V(IN) against VREF from mismatch

Vdd VDD 0 {vdd}
Vss VSS 0 0

.include qpc_source.inc
Vfb FB OUT 0

xdut IN OUT FB VREF VDD VSS tia

.control
* far node, from this sample's own operating point
op
let vfar_v = v(IN) + 180u
alter vfar dc = vfar_v
op

let vin_vref_v = v(IN) - v(VREF)
print vin_vref_v
.endc

.end
