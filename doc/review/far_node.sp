* far_node: gain from VREF to OUT with the QPC far node on VREF and with it fixed

* supplies and bias
Vdd VDD 0 3.3
Vss VSS 0 0
Ibias VDD IB 10u
Ibias2 VDD IB2 10u

* reference on the non-inverting input
Vref VREF 0 dc 1.5 ac 1

* feedback, OUT tied to FB
Rf IN OUT 100k
Cf IN OUT 0.15p

* QPC source model and load
Cpar IN VSS 2.5p
Rqpc IN FAR 25k noisy=0
Vfar FAR 0 dc 1.50018 ac 1
Cload OUT VSS 1p

xdut VREF IN OUT IB IB2 VDD VSS ota

.control
* far node follows VREF
op
let in_follow_v = v(IN)
let far_fixed = v(IN) + 180u
set far_dc = $&far_fixed
print in_follow_v
ac lin 1 100k 100k
let gain_far_on_vref_db = db(v(OUT) / v(VREF))
print gain_far_on_vref_db

* far node fixed at the operating-point V(IN) plus 180 uV
alter Vfar dc = $far_dc
alter Vfar acmag = 0
op
let in_fixed_v = v(IN)
let far_fixed_v = v(FAR)
print in_fixed_v far_fixed_v
ac lin 1 100k 100k
let gain_far_fixed_db = db(v(OUT) / v(VREF))
print gain_far_fixed_db
.endc

.end
