# A design naming a device that no kit here has.

[[cell]]
name = "ota"
ports = ["INP", "INN", "OUT", "IB", "VDD", "VSS"]

[[cell.device]]
name = "M1"
device = "nokit_fet"
w = 10
l = 2
d = "N1"
g = "INN"
s = "TAIL"
b = "VSS"
