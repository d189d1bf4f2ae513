* tia_noise: input-referred current noise and the noise on IN

* Draft for issue 10, timed on the rc netlist only. Its figures have not been
* checked against the noise budget yet.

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

* OUT noise referred to Iin through the transimpedance at each frequency
noise v(OUT) Iin dec 20 1e3 10e9
setplot previous

* in_rms_a, trapezoids over the spectrum in the band
* The band starts at the first grid point above 200 kHz (224 kHz), which drops
* about 0.25 % of a flat band.
let frequency_hz = frequency
let density_sq = inoise_spectrum^2
let in_sq = 0
let k = 1
while k < length(frequency_hz)
  if (frequency_hz[k-1] ge 200e3) and (frequency_hz[k] le 10.001e6)
    let in_sq = in_sq + (density_sq[k-1] + density_sq[k]) * (frequency_hz[k] - frequency_hz[k-1]) / 2
  end
  let k = k + 1
end
let in_rms_a = sqrt(in_sq)
print in_rms_a

* noise on IN
noise v(IN) Iin dec 20 1e3 10e9
let vin_rms_v = onoise_total
print vin_rms_v
.endc

.end
