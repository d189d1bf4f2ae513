* tia_psrr: supply rejection from VDD to OUT at 10 kHz, 100 kHz, 1 MHz and 10 MHz

Vdd VDD 0 dc {vdd} ac 1
Vss VSS 0 0

.include qpc_source.inc
Vfb FB OUT 0

xdut IN OUT FB VREF VDD VSS tia

.control
* far node
op
let vfar_v = v(IN) + 180u
alter vfar dc = vfar_v

* VDD to OUT, ten points a decade so that each reading falls on a point
ac dec 10 1k 100meg
let rejection_db = db(vm(VDD)) - db(vm(OUT))
meas ac psrr_10k_db find rejection_db at=10e3
meas ac psrr_db find rejection_db at=100e3
meas ac psrr_1meg_db find rejection_db at=1e6
meas ac psrr_10meg_db find rejection_db at=10e6
.endc

.end
