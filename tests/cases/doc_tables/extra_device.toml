
# A device that no row of doc/size_roles.toml names, appended to a copy of the bias cell
[[cell.device]]
name = "MX"
device = "nfet_g5v0d10v5"
w = 5
l = 2
fingers = 2
d = "VSS"
g = "VSS"
s = "VSS"
b = "VSS"
