* predict_noise: input-referred current noise and the noise on IN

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

* OUT noise over the transimpedance, integrated in the band
* A decade sweep would stop short of 10 MHz, so the band is swept in 10 kHz steps.
noise v(OUT) Iin lin 981 200e3 10e6
let in_rms_a = inoise_total
print in_rms_a

* density at 1 MHz
* A single-point run leaves only the spectrum plot, so the value is read from it.
noise v(OUT) Iin lin 1 1e6 1e6
let in_1meg_a = inoise_spectrum
print in_1meg_a

* noise on IN
noise v(IN) Iin dec 50 1e3 10e9
let vin_rms_v = onoise_total
print vin_rms_v
.endc

.end
