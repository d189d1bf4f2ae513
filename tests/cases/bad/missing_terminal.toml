# A resistor with no n terminal.
[[cell]]
name = "ota"
ports = ["A", "VSS"]
[[cell.device]]
name = "R1"
device = "res_high_po"
w = 0.69
l = 10
p = "A"
b = "VSS"
