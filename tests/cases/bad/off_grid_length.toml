# L of 0.502 um is off the kit's 5 nm grid.
[[cell]]
name = "ota"
ports = ["A", "VSS"]
[[cell.device]]
name = "M1"
device = "nfet_g5v0d10v5"
w = 10
l = 0.502
d = "A"
g = "A"
s = "VSS"
b = "VSS"
