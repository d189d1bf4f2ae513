# A design file cut off inside a device table
[[cell]]
name = "ota"
ports = ["INP", "INN", "OUT", "IB", "IB2", "VDD", "VSS"]

[[cell.device]]
name = "M1"
device = "nfet_g5v0d10v5"
w = 10
l = 0.9
fingers = 20
d = "N1C
