# L of 0.15 um is a thin-oxide length, below the 5 V devices' 0.5 um.
[[cell]]
name = "ota"
ports = ["A", "VSS"]
[[cell.device]]
name = "M1"
device = "nfet_g5v0d10v5"
w = 1
l = 0.15
d = "A"
g = "A"
s = "VSS"
b = "VSS"
