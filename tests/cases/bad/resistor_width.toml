# res_high_po 1 um wide: both decks pass it, but the kit allows five widths only.
[[cell]]
name = "ota"
ports = ["A", "VSS"]
[[cell.device]]
name = "R1"
device = "res_high_po"
w = 1
l = 10
p = "A"
n = "VSS"
b = "VSS"
