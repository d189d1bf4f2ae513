* predict_ac: transimpedance and bandwidth of the closed read-out loop

* supplies, bias and reference
Vdd VDD 0 {vdd}
Vss VSS 0 0
Ibias VDD IB {ib}
Ibias2 VDD IB2 {ib2}
Vref VREF VSS 1.5

.include qpc_source.inc
Iin VSS IN dc 0 ac 1

xdut VREF IN OUT IB IB2 VDD VSS ota
xfb IN OUT VSS feedback

.control
* far node
op
let vfar_v = v(IN) + 180u
alter vfar dc = vfar_v

ac dec 50 1k 1g
meas ac zt_ohm find vm(OUT) at=100e3
let edge_db = db(zt_ohm) - 3
meas ac bw_hz when vdb(OUT)=$&edge_db fall=1
.endc

.end
