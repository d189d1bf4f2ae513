* good: the read-out loop on the stand-in cells, printing two figures

* supplies, bias and reference
Vdd VDD 0 {vdd}
Vss VSS 0 0
Ibias VDD IB {ib}
Ibias2 VDD IB2 {ib2}
Vref VREF VSS 1.5

.include ../../../benches/qpc_source.inc

xdut VREF IN OUT IB IB2 VDD VSS ota
xfb IN OUT VSS feedback

* uses the supply without defining it
.param headroom = {vdd - 1.5}

.control
op
let vfar_v = v(IN) + 180u
alter vfar dc = vfar_v
op
let vin_v = v(IN)
let vqpc_v = v(FAR) - v(IN)
print vin_v vqpc_v
.endc

.end
