* psrr_paths: tia_psrr with IB, IB2 and VREF held in turn by 100 nF, to split the supply's paths to OUT

Vdd VDD 0 dc {vdd} ac 1
Vss VSS 0 0

.include ../../benches/qpc_source.inc
Vfb FB OUT 0

xdut IN OUT FB VREF VDD VSS tia

* holds, too small to matter until they are altered
Chold_ib xdut.IB VSS 1e-18
Chold_ib2 xdut.IB2 VSS 1e-18
Chold_vref VREF VSS 1e-18

.control
* far node
op
let vfar_v = v(IN) + 180u
alter vfar dc = vfar_v

* nothing held
ac dec 10 1k 100meg
let rejection_db = db(vm(VDD)) - db(vm(OUT))
meas ac base_10k_db find rejection_db at=10e3
meas ac base_100k_db find rejection_db at=100e3
meas ac base_1meg_db find rejection_db at=1e6
meas ac base_10meg_db find rejection_db at=10e6

* VREF's own ripple, and VREF's share of IN's ripple against the ota's
let vref_gain_db = db(vm(VREF))
let vref_over_offset_db = db(vm(VREF)) - db(mag(v(IN) - v(VREF)))
meas ac vref_100k_db find vref_gain_db at=100e3
meas ac vref_over_offset_10k_db find vref_over_offset_db at=10e3
meas ac vref_over_offset_100k_db find vref_over_offset_db at=100e3
meas ac vref_over_offset_1meg_db find vref_over_offset_db at=1e6

* the VREF generator's output before its filter, and the core's PMOS gate against VDD
let vr_gain_db = db(vm(xdut.xbias.VR))
let core_vsg_db = db(mag(v(VDD) - v(xdut.xbias.PG)))
meas ac vr_dc_db find vr_gain_db at=1e3
meas ac vr_100k_db find vr_gain_db at=100e3
meas ac core_vsg_100k_db find core_vsg_db at=100e3

* IB held
alter chold_ib c = 100n
ac dec 10 1k 100meg
let rejection_db = db(vm(VDD)) - db(vm(OUT))
meas ac ib_10k_db find rejection_db at=10e3
meas ac ib_100k_db find rejection_db at=100e3
meas ac ib_1meg_db find rejection_db at=1e6
meas ac ib_10meg_db find rejection_db at=10e6

* IB and IB2 held
alter chold_ib2 c = 100n
ac dec 10 1k 100meg
let rejection_db = db(vm(VDD)) - db(vm(OUT))
meas ac ib_ib2_10k_db find rejection_db at=10e3
meas ac ib_ib2_100k_db find rejection_db at=100e3
meas ac ib_ib2_1meg_db find rejection_db at=1e6
meas ac ib_ib2_10meg_db find rejection_db at=10e6

* IB, IB2 and VREF held: the ota's own rejection and what the bias cell puts on other nets
alter chold_vref c = 100n
ac dec 10 1k 100meg
let rejection_db = db(vm(VDD)) - db(vm(OUT))
meas ac all_10k_db find rejection_db at=10e3
meas ac all_100k_db find rejection_db at=100e3
meas ac all_1meg_db find rejection_db at=1e6
meas ac all_10meg_db find rejection_db at=10e6
.endc

.end
