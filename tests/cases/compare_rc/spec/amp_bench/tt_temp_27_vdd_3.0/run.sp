* amp_bench at tt: a divider whose gain the cell sets
V1 a 0 1
x1 a out 0 amp
.include cells.spice
.control
op
let gain = v(out)
print gain
.endc
.end
