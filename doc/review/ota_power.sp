* ota_power: supply current of the ota with its reference current scaled as the gm-constant core's

* supplies
Vdd VDD 0 3.6
Vss VSS 0 0
Vsense VDD VDDOTA 0

* reference currents
* 14.8 uA is 10 uA times 1.48, the growth of a weak-inversion gm-constant core
* at ff, 125 C and low R, and 11.0 uA is IB2's flat reference there (1/R).
* The second op runs both at 10 uA.
Ibias VDD IB 14.8u
Ibias2 VDD IB2 11.0u

* follower at the read-out's operating point
Vinp INP 0 1.5
Vfb OUT INN 0
Cload OUT VSS 1p

xdut INP INN OUT IB IB2 VDDOTA VSS ota

.control
op
let idd_scaled_a = i(Vsense)
let power_scaled_w = 3.6 * idd_scaled_a
let out_scaled_v = v(OUT)
print idd_scaled_a power_scaled_w out_scaled_v

alter Ibias dc = 10u
alter Ibias2 dc = 10u
op
let idd_nominal_a = i(Vsense)
let power_nominal_w = 3.6 * idd_nominal_a
let out_nominal_v = v(OUT)

print idd_nominal_a power_nominal_w out_nominal_v
.endc

.end
