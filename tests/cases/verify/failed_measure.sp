* failed_measure: a measure that finds nothing

* supplies, bias and reference
Vdd VDD 0 {vdd}
Vss VSS 0 0
Ibias VDD IB {ib}
Ibias2 VDD IB2 {ib2}
Vref VREF VSS 1.5

.include ../../../benches/qpc_source.inc

xdut VREF IN OUT IB IB2 VDD VSS ota
xfb IN OUT VSS feedback

Iin VSS IN dc 0 ac 1

.control
op
ac dec 10 1k 1g
meas ac never_hz when vm(OUT)=1e9
.endc

.end
