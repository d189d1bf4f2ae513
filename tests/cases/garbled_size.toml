# A design whose input pair width is garbled.

[[cell]]
name = "ota"
ports = ["INP", "INN", "OUT", "IB", "VDD", "VSS"]

[[cell.device]]
name = "M1"
device = "nfet_g5v0d10v5"
w = "10 um"
l = 2
fingers = 20
d = "N1"
g = "INN"
s = "TAIL"
b = "VSS"
