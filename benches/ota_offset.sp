* ota_offset: offset of the ota in unity gain

* supplies and bias
Vdd VDD 0 {vdd}
Vss VSS 0 0
Ibias VDD IB 10u
Ibias2 VDD IB2 10u

* input and follower loop
Vinp INP 0 1.5
Vfb OUT INN 0

* load
Vload LOAD 0 1.5
Rload OUT LOAD 100k
Cload OUT LOAD 1p

xdut INP INN OUT IB IB2 VDD VSS ota

.control
op
let vos_v = v(OUT) - v(INP)
print vos_v
.endc

.end
