* tia_noise: input-referred current noise and the noise on IN

Vdd VDD 0 {vdd}
Vss VSS 0 0

.include qpc_source.inc
Iin VSS IN dc 0 ac 1
Vfb FB OUT 0

xdut IN OUT FB VREF VDD VSS tia

.control
* ngspice 45 refuses a noise analysis under KLU, which the sign-off sets for
* every run, so this deck goes back to the Sparse 1.3 solver.
option sparse

* far node
op
let vfar_v = v(IN) + 180u
alter vfar dc = vfar_v

* OUT referred to Iin, 200 kHz to 10 MHz
* The band is swept linearly because a decade sweep stops at its last point
* under 10 MHz (9.57 MHz at 50 a decade) and loses a tenth of the noise power.
* The referred density is integrated here by trapezoids rather than read from
* inoise_total, whose power-law steps give nan once one extracted wire resistor's
* share is zero at some frequency (fs, high R and C, -40 C, 3.6 V), and which
* reads about 0.1 % high because it takes each step's transimpedance at its
* upper end.
noise v(OUT) Iin lin 246 200e3 10e6
setplot noise1
let density = inoise_spectrum * inoise_spectrum
let area = integ(density)
let in_rms_a = sqrt(area[length(area) - 1])
print in_rms_a

* noise on IN, 1 kHz to 10 GHz
noise v(IN) Iin dec 20 1e3 10e9
let vin_rms_v = onoise_total
print vin_rms_v
.endc

.end
