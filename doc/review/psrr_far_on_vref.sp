* psrr_far_on_vref: tia_psrr and the step's DC shift with the QPC far node following VREF

Vdd VDD 0 dc {vdd} ac 1
Vss VSS 0 0

* QPC source model with the far node on VREF plus 180 uV
* A noiseless controlled source copies VREF, because a direct tie would hang the
* 25 kOhm on VREF's 1.36 MOhm output and load the reference itself.
Cpar IN VSS {cpar}
Rqpc IN FAR 25k noisy=0
Efar FAR OFFSET VREF VSS 1
Voffset OFFSET VSS dc 180u
Cload OUT VSS 1p
Vfb FB OUT 0

xdut IN OUT FB VREF VDD VSS tia

.control
ac dec 10 1k 100meg
let rejection_db = db(vm(VDD)) - db(vm(OUT))
meas ac psrr_10k_db find rejection_db at=10e3
meas ac psrr_db find rejection_db at=100e3
meas ac psrr_1meg_db find rejection_db at=1e6
meas ac psrr_10meg_db find rejection_db at=10e6

* DC shift of OUT from 3.0 V to 3.6 V
alter vdd dc = 3.0
op
let out_low = v(OUT)
alter vdd dc = 3.6
op
let out_shift_dc_v = v(OUT) - op1.out_low
print out_shift_dc_v
.endc

.end
