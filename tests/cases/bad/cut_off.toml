# Cut off at its end, where the resistor's width is due.
[[cell]]
name = "ota"
ports = ["A", "VSS"]
[[cell.device]]
name = "R1"
device = "res_high_po"
w = 