* predict_ota: open-loop gain of the ota under the read-out's load

* supplies, bias and reference
Vdd VDD 0 {vdd}
Vss VSS 0 0
Ibias VDD IB {ib}
Ibias2 VDD IB2 {ib2}
Vref VREF VSS dc 1.5 ac 1

.include qpc_source.inc

* DC feedback
* The loop is closed at DC only, through 1 MH from IN to INN with INN held by 1 F.
* OUT still drives 1 pF and Rf parallel Cf into Cpar and the QPC as in the read-out.
Lfb IN INN 1e6
Cfb INN VSS 1

xdut VREF INN OUT IB IB2 VDD VSS ota
xfb IN OUT VSS feedback

.control
* far node
op
let vfar_v = v(IN) + 180u
alter vfar dc = vfar_v

* GBW is read at 1 MHz, where the gain should fall at 20 dB a decade (slope_db_dec)
ac dec 50 1 10g
meas ac dc_gain_db find vdb(OUT) at=10
meas ac gain_1meg find vm(OUT) at=1e6
meas ac gain_2meg find vm(OUT) at=2e6
meas ac ugf_hz when vm(OUT)=1 fall=1
let gbw_hz = gain_1meg * 1e6
let slope_db_dec = 20 * log10(gain_2meg / gain_1meg) / log10(2)
print gbw_hz slope_db_dec
.endc

.end
