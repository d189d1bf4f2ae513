* ota_offset: offset of the ota in unity gain

* supplies, and the bias cell feeding IB and IB2 as in the read-out
Vdd VDD 0 {vdd}
Vss VSS 0 0
xbias VREF IB IB2 VDD VSS bias

* input at VREF, and the follower loop
Vinp INP VREF 0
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
