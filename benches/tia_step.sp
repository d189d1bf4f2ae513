* tia_step: output deviation for a supply step from 3.0 V to 3.6 V in 1 us

* The step spans the whole supply range at every point, so the deck never reads {vdd}.
Vdd VDD 0 dc 3.0 pwl(0 3.0 1u 3.6)
Vss VSS 0 0

.include qpc_source.inc
Vfb FB OUT 0

xdut IN OUT FB VREF VDD VSS tia

.control
* far node, from an op at 3.0 V
op
let vfar_v = v(IN) + 180u
alter vfar dc = vfar_v

* step
* OUT follows VREF's shift through VREF's filter, whose time constant is about 21 us at
* ss, 125 C, the slowest point. After 150 us OUT is within 0.1 % (0.04 mV) of where a
* 300 us run ends at every point, and it never overshoots that value.
tran 0.1u 150u 0 0.1u
let out_before = v(OUT)[0]
let deviation = abs(v(OUT) - out_before)
let out_dev_v = maximum(deviation)
print out_dev_v

* DC part and settling
meas tran out_end_v find v(OUT) at=150u
meas tran out_late_v find v(OUT) at=130u
meas tran vref_end_v find v(VREF) at=150u
let out_shift_v = out_end_v - out_before
let vref_shift_v = vref_end_v - v(VREF)[0]
let out_drift_v = out_end_v - out_late_v
print out_shift_v vref_shift_v out_drift_v

* A run whose OUT still moves by over 0.1 mV in its last 20 us is void, because its peak
* would be read short of the final shift.
if abs(out_drift_v) > 1e-4
  echo "Error: OUT has not settled, it moved $&out_drift_v V over the last 20 us"
end
.endc

.end
