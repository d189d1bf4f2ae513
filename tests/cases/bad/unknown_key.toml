# A misspelt key on a MOS device.
[[cell]]
name = "ota"
ports = ["A", "VSS"]
[[cell.device]]
name = "M1"
device = "nfet_g5v0d10v5"
w = 1
l = 1
fingerz = 4
d = "A"
g = "A"
s = "VSS"
b = "VSS"
