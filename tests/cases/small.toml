# A small tree for the netlist writer's test.

[[cell]]
name = "stage"
ports = ["IN", "OUT", "VDD", "VSS"]

[[cell.device]]
name = "MN"
device = "nfet_g5v0d10v5"
w = 4.2
l = 0.5
fingers = 2
d = "OUT"
g = "IN"
s = "VSS"
b = "VSS"

[[cell.device]]
name = "MP"
device = "pfet_g5v0d10v5"
w = 10
l = 0.5
d = "OUT"
g = "IN"
s = "VDD"
b = "VDD"

[[cell.device]]
name = "RL"
device = "res_high_po"
w = 0.69
l = 12.5
segments = 3
p = "OUT"
n = "VDD"
b = "VSS"

[[cell.device]]
name = "CL"
device = "cap_mim_m3_1"
w = 10
l = 12.05
top = "OUT"
bottom = "VSS"

[[cell]]
name = "pair"
ports = ["A", "Y", "VDD", "VSS"]

[[cell.instance]]
name = "S1"
cell = "stage"
pins = { VSS = "VSS", IN = "A", OUT = "MID", VDD = "VDD" }

[[cell.instance]]
name = "S2"
cell = "stage"
pins = { IN = "MID", OUT = "Y", VDD = "VDD", VSS = "VSS" }
