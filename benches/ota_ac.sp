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
* the next stage's 1 pF. Rf and Cf are the tia cell's (designs/tia.toml): Rf in its 20
* res_high_po segments, so that the load follows the resistor corner, with its body on VSS.
* HOLD follows VREF's DC and carries no signal, as IN does in the closed loop.
Ehold HOLD 0 VREF 0 1
XRf_0 OUT Rf_1 VSS sky130_fd_pr__res_high_po_1p41 L=11.82
XRf_1 Rf_1 Rf_2 VSS sky130_fd_pr__res_high_po_1p41 L=11.82
XRf_2 Rf_2 Rf_3 VSS sky130_fd_pr__res_high_po_1p41 L=11.82
XRf_3 Rf_3 Rf_4 VSS sky130_fd_pr__res_high_po_1p41 L=11.82
XRf_4 Rf_4 Rf_5 VSS sky130_fd_pr__res_high_po_1p41 L=11.82
XRf_5 Rf_5 Rf_6 VSS sky130_fd_pr__res_high_po_1p41 L=11.82
XRf_6 Rf_6 Rf_7 VSS sky130_fd_pr__res_high_po_1p41 L=11.82
XRf_7 Rf_7 Rf_8 VSS sky130_fd_pr__res_high_po_1p41 L=11.82
XRf_8 Rf_8 Rf_9 VSS sky130_fd_pr__res_high_po_1p41 L=11.82
XRf_9 Rf_9 Rf_10 VSS sky130_fd_pr__res_high_po_1p41 L=11.82
XRf_10 Rf_10 Rf_11 VSS sky130_fd_pr__res_high_po_1p41 L=11.82
XRf_11 Rf_11 Rf_12 VSS sky130_fd_pr__res_high_po_1p41 L=11.82
XRf_12 Rf_12 Rf_13 VSS sky130_fd_pr__res_high_po_1p41 L=11.82
XRf_13 Rf_13 Rf_14 VSS sky130_fd_pr__res_high_po_1p41 L=11.82
XRf_14 Rf_14 Rf_15 VSS sky130_fd_pr__res_high_po_1p41 L=11.82
XRf_15 Rf_15 Rf_16 VSS sky130_fd_pr__res_high_po_1p41 L=11.82
XRf_16 Rf_16 Rf_17 VSS sky130_fd_pr__res_high_po_1p41 L=11.82
XRf_17 Rf_17 Rf_18 VSS sky130_fd_pr__res_high_po_1p41 L=11.82
XRf_18 Rf_18 Rf_19 VSS sky130_fd_pr__res_high_po_1p41 L=11.82
XRf_19 Rf_19 HOLD VSS sky130_fd_pr__res_high_po_1p41 L=11.82
XCf HOLD OUT sky130_fd_pr__cap_mim_m3_1 W=9.335 L=9.335
Cload OUT VSS 1p

xdut INP INN OUT IB IB2 VDD VSS ota

.control
ac dec 10 1 1e9
meas ac dc_gain_db find vdb(OUT) at=10
.endc

.end
