* own_cpar: defines the capacitance that the point sets

.param cpar = 1p
* supplies, bias and reference
Vdd VDD 0 {vdd}
Vss VSS 0 0
Ibias VDD IB {ib}
Ibias2 VDD IB2 {ib2}
Vref VREF VSS 1.5

.include ../../../benches/qpc_source.inc

xdut VREF IN OUT IB IB2 VDD VSS ota
xfb IN OUT VSS feedback

.control
op
let vin_v = v(IN)
print vin_v
.endc

.end
