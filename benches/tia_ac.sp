* tia_ac: transimpedance at 100 kHz and the closed-loop bandwidth

Vdd VDD 0 {vdd}
Vss VSS 0 0

.include qpc_source.inc
Iin VSS IN dc 0 ac 1
Vfb FB OUT 0

xdut IN OUT FB VREF VDD VSS tia

.control
* far node
op
let vfar_v = v(IN) + 180u
alter vfar dc = vfar_v

ac dec 50 1k 1g
meas ac zt_ohm find vm(OUT) at=100e3
let edge_db = db(zt_ohm) - 3
meas ac bw_hz when vdb(OUT)=$&edge_db fall=1

* closed-loop peak over the value at 100 kHz, to set beside tia_loop's margin
meas ac peak_ohm max vm(OUT) from=1e3 to=1e9
let peak_db = db(peak_ohm) - db(zt_ohm)
print peak_db
.endc

.end
