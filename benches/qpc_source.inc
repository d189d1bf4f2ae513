* QPC source model at IN and the next stage's load on OUT, shared by the read-out benches

* The far node is a fixed source, never a node that follows VREF. Each bench sets it
* to the operating-point V(IN) plus 180 uV with alter after a first op.
Cpar IN VSS {cpar}
Rqpc IN FAR 25k noisy=0
Vfar FAR VSS dc 1.5

Cload OUT VSS 1p
