* predict_bias: the bias cell's output currents and its own supply current

* supplies
Vdd VDD 0 {vdd}
Vss VSS 0 0

* outputs held at a diode voltage behind current meters, as in bias_op
Vib IB IBHOLD 0
Vibhold IBHOLD VSS 0.9
Vib2 IB2 IB2HOLD 0
Vib2hold IB2HOLD VSS 0.9

xdut VREF IB IB2 VDD VSS bias

.control
op
let ibias_a = i(vib)
let ib2_a = i(vib2)
let idd_a = -i(vdd)
print ibias_a ib2_a idd_a
.endc

.end
