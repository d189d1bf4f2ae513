# An instance of a cell the design does not define.
[[cell]]
name = "top"
ports = ["A", "VSS"]
[[cell.instance]]
name = "X1"
cell = "nothere"
pins = { A = "A" }
