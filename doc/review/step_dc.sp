* step_dc: OUT at two operating points, 3.0 V and 3.6 V, beside tia_step's DC part

Vdd VDD 0 dc 3.0
Vss VSS 0 0

.include ../../benches/qpc_source.inc
Vfb FB OUT 0

xdut IN OUT FB VREF VDD VSS tia

.control
* far node, from an op at 3.0 V
op
let vfar_v = v(IN) + 180u
alter vfar dc = vfar_v

* 3.0 V
op
let out_low = v(OUT)
let in_low = v(IN)
let vref_low = v(VREF)
let ib_low = v(xdut.IB)

* 3.6 V, far node held
alter vdd dc = 3.6
op
let out_shift_dc_v = v(OUT) - op2.out_low
let vref_shift_dc_v = v(VREF) - op2.vref_low
let offset_shift_dc_v = v(IN) - v(VREF) - (op2.in_low - op2.vref_low)
let ib_shift_dc_v = v(xdut.IB) - op2.ib_low

* OUT over IN, 1 + Rf/25 kOhm at DC
let in_to_out_gain = out_shift_dc_v / (v(IN) - op2.in_low)
print out_shift_dc_v vref_shift_dc_v offset_shift_dc_v ib_shift_dc_v in_to_out_gain
.endc

.end
