# No fingers at all.
[[cell]]
name = "ota"
ports = ["A", "VSS"]
[[cell.device]]
name = "M1"
device = "nfet_g5v0d10v5"
w = 1
l = 1
fingers = 0
d = "A"
g = "A"
s = "VSS"
b = "VSS"
