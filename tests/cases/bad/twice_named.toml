# Two devices under one name.
[[cell]]
name = "ota"
ports = ["A", "VSS"]
[[cell.device]]
name = "C1"
device = "cap_mim_m3_1"
w = 4
l = 4
top = "A"
bottom = "VSS"
[[cell.device]]
name = "C1"
device = "cap_mim_m3_1"
w = 5
l = 5
top = "A"
bottom = "VSS"
