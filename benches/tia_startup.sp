* tia_startup: VREF, the start-up injector and IB2 after a 10 us and after a 1 ms supply ramp

* With KLU's default pivot threshold (1e-3) the run stalls on the rc netlist once the
* read-out settles, because Newton no longer converges at each step. A threshold of 0.1
* gives Sparse's figures in a third of its time.
.options pivrel=0.1

.param tramp=10u

* supplies
* The dc value serves the op that sets the far node, and the ramp serves tran.
Vdd VDD 0 dc {vdd} pwl(0 0 {tramp} {vdd})
Vss VSS 0 0

.include qpc_source.inc
Vfb FB OUT 0

xdut IN OUT FB VREF VDD VSS tia

* IB2 replica
* The extracted cell has no place for a current probe, so a copy of the ota's diode MB2
* is held at IB2's voltage and its current stands in for IB2.
Eib2 VSS IB2R VSS xdut.IB2 1
XMB2R IB2R IB2R VSS VSS sky130_fd_pr__nfet_g5v0d10v5 W=5 L=2 nf=1 m=2 mult=2

.control
* far node and IB2, from an op at the final supply
op
let vfar_v = v(IN) + 180u
let ib2_op_a = i(eib2)
print ib2_op_a
alter vfar dc = vfar_v

* fast ramp, largest step a 1000th of the run
tran 0.2u 200u 0 0.2u
meas tran vref_fast_v find v(VREF) at=200u
meas tran su_v find v(xdut.xbias.SU) at=200u
meas tran ib2_fast_a find i(eib2) at=200u
let ib2_fast_ratio = ib2_fast_a / op1.ib2_op_a
print ib2_fast_ratio

* slow ramp, largest step a 1000th of the run
* reset drops the altered far node, so it is set again.
alterparam tramp=1m
reset
alter vfar dc = op1.vfar_v
tran 2u 2m 0 2u
meas tran vref_slow_v find v(VREF) at=2m
meas tran ib2_slow_a find i(eib2) at=2m
let ib2_slow_ratio = ib2_slow_a / op1.ib2_op_a
print ib2_slow_ratio
.endc

.end
