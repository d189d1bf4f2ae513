* noise_network: the read-out's input network around an ideal amplifier, for the noise integral

* The amplifier's input voltage noise is the thermal noise of Rn in series with its
* non-inverting input. Rqpc is noiseless, as in the benches.
Vref REF 0 1.5
Rn REF INP {rn}
Eamp OUT 0 INP IN 1e8
Rf IN OUT {rf}
Cf IN OUT {cf}
Cin IN 0 {cin}
Rqpc IN FAR {rqpc} noisy=0
Vfar FAR 0 1.5
Iin 0 IN dc 0 ac 1

.control
* the band in 10 kHz steps, so that it ends at 10 MHz exactly
noise v(OUT) Iin lin 981 200e3 10e6
print inoise_total
.endc

.end
