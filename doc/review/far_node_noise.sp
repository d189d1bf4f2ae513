* far_node_noise: tia_noise with the QPC far node on VREF instead of fixed, for design review R16

Vdd VDD 0 {vdd}
Vss VSS 0 0

* QPC source model with the far node following VREF plus 180 uV
* A noiseless controlled source copies VREF, because a direct tie would hang the
* 25 kOhm on VREF's 1.36 MOhm output and load the reference itself.
Cpar IN VSS {cpar}
Rqpc IN FAR 25k noisy=0
Efar FAR OFFSET VREF VSS 1
Voffset OFFSET VSS dc 180u
Cload OUT VSS 1p

Iin VSS IN dc 0 ac 1
Vfb FB OUT 0

xdut IN OUT FB VREF VDD VSS tia

.control
* ngspice 45 refuses a noise analysis under KLU
option sparse

noise v(OUT) Iin lin 246 200e3 10e6
let in_rms_a = inoise_total
print in_rms_a

noise v(IN) Iin dec 20 1e3 10e9
let vin_rms_v = onoise_total
print vin_rms_v
.endc

.end
