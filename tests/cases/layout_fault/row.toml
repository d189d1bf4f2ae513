# Two corners, and a row over two supplies and two temperatures: eight points
[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ff"
process = "ff"
vdd = 3.6
temp = -40

[[spec]]
name = "phase_margin"
figure = "tia_loop.pm_deg"
cell = "tia"
min = 45
unit = "deg"
at = { vdd = [3.0, 3.6], temp = [-40, 125], cpar = "2.5p" }
