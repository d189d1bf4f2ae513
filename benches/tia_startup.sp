* tia_startup: VREF, the injector and IB2 after a 10 us and after a 1 ms supply ramp

* Draft for issue 10, timed on the rc netlist only. Its figures have not been
* checked at every point yet.

.param tramp=10u

* The dc value serves the op that sets the far node, and the ramp serves tran.
Vdd VDD 0 dc {vdd} pwl(0 0 {tramp} {vdd})
Vss VSS 0 0

.include qpc_source.inc
Vfb FB OUT 0

xdut IN OUT FB VREF VDD VSS tia

.control
* far node, from an op at the final supply
op
let vfar_v = v(IN) + 180u
alter vfar dc = vfar_v

* fast ramp, largest step a 2000th of the run
* IB2 is read as its mirror's gate voltage, because the extracted cell has no
* place for a current probe.
tran 0.1u 200u 0 0.1u
meas tran vref_fast_v find v(VREF) at=200u
meas tran su_v find v(xdut.xbias.SU) at=200u
meas tran ib2_fast_v find v(xdut.IB2) at=200u

* slow ramp, largest step a 2000th of the run
* reset drops the altered far node, so the op is made again.
alterparam tramp=1m
reset
op
let vfar_v = v(IN) + 180u
alter vfar dc = vfar_v
tran 1u 2m 0 1u
meas tran vref_slow_v find v(VREF) at=2m
meas tran ib2_slow_v find v(xdut.IB2) at=2m
.endc

.end
