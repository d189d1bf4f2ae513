* ota_ac: open-loop gain of the ota at 10 Hz, loaded as in the read-out

* supplies, and the bias cell feeding IB and IB2 as in the read-out
Vdd VDD 0 {vdd}
Vss VSS 0 0
xbias VREF IB IB2 VDD VSS bias

* input, at VREF
Vinp INP VREF dc 0 ac 1

* DC feedback
* 1 MH and 1 F close the loop at DC only. At 10 Hz the inductor is 63 MOhm and
* returns 2.5e-10 of OUT to INN, so the gain read there is the open-loop gain.
Lfb OUT INN 1e6
Cfb INN 0 1

* load: in the read-out OUT drives Rf and Cf into IN, which the loop holds at VREF, and
* the next stage's 1 pF. The feedback cell that hoy gen writes from designs/tia.toml holds
* the tia's Rf, in its res_high_po segments so that the load follows the resistor corner,
* and its Cf, with the top plate on the IN side. HOLD follows VREF's DC and carries no signal,
* as IN does in the closed loop.
.include ../build/tia/feedback.spice
Ehold HOLD 0 VREF 0 1
xfb HOLD OUT VSS feedback
Cload OUT VSS 1p

xdut INP INN OUT IB IB2 VDD VSS ota

.control
ac dec 10 1 1e9
meas ac dc_gain_db find vdb(OUT) at=10
.endc

.end
