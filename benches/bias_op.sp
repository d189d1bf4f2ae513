* bias_op: operating point of the bias cell with IB and IB2 held at a diode voltage

* supplies
Vdd VDD 0 {vdd}
Vss VSS 0 0

* outputs
* The ota's bias diodes (5 um by 2 um, two fingers) sit between 0.84 V and 1.1 V
* over the corners, so both outputs are held at 0.9 V behind a current meter.
Vib IB IBHOLD 0
Vibhold IBHOLD VSS 0.9
Vib2 IB2 IB2HOLD 0
Vib2hold IB2HOLD VSS 0.9

xdut VREF IB IB2 VDD VSS bias

.control
op
let ibias_a = i(vib)
let ib2_a = i(vib2)
let vref_v = v(VREF)
let su_v = v(xdut.SU)
print ibias_a ib2_a vref_v su_v
.endc

.end
