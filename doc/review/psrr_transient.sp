* psrr_transient: VDD to OUT from a 10 mV, 100 kHz sine on VDD, beside tia_psrr's AC reading

Vdd VDD 0 dc {vdd} sin({vdd} 10m 100k)
Vss VSS 0 0

.include ../../benches/qpc_source.inc
Vfb FB OUT 0

xdut IN OUT FB VREF VDD VSS tia

.control
* far node
op
let vfar_v = v(IN) + 180u
alter vfar dc = vfar_v

* ten periods after VREF's filter has settled
* The first 100 us are left out, which is over six of the filter's time constants.
tran 50n 200u 0 50n
linearize v(OUT) v(VDD)
let window = time[2000,3999]
let out_ac = v(OUT)[2000,3999] - mean(v(OUT)[2000,3999])
let vdd_ac = v(VDD)[2000,3999] - mean(v(VDD)[2000,3999])

* fundamental by a Fourier sum over whole periods
let phase = 2 * pi * 100e3 * window
let out_amp_v = 2 * sqrt(mean(out_ac * sin(phase))^2 + mean(out_ac * cos(phase))^2)
let vdd_amp_v = 2 * sqrt(mean(vdd_ac * sin(phase))^2 + mean(vdd_ac * cos(phase))^2)
let psrr_tran_db = db(vdd_amp_v / out_amp_v)

* half the swing, as a second reading
let out_half_swing_v = (maximum(out_ac) - minimum(out_ac)) / 2
let psrr_swing_db = db(vdd_amp_v / out_half_swing_v)
print out_amp_v vdd_amp_v psrr_tran_db out_half_swing_v psrr_swing_db
.endc

.end
