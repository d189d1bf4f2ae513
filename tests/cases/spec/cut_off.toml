# The good case cut off at its end, where the power row's limit is due.

[source]
cpar_pf = 2.5
rqpc_kohm = 25
far_node_offset_uv = 180

[readout]
rf_kohm = 100
cload_pf = 1
ib_ua = 10

[range]
vdd_min_v = 3.0
vdd_max_v = 3.6
temp_min_c = -40
temp_max_c = 125

[noise]
input_noise_hz = [200e3, 10e6]
input_node_noise_hz = [1e3, 10e9]

[[row]]
name = "bandwidth"
min = 10
unit = "MHz"
at = [{ process = "ss", temp_c = 125, vdd_v = 3.0, rescap = "high" }]

[[row]]
name = "transimpedance"
min = 20
unit = "kOhm"
frequency_khz = 100
at = [{ process = "ff", temp_c = -40, vdd_v = 3.6, rescap = "low" }]

[[row]]
name = "phase_margin"
min = 45
unit = "deg"
at = [{ process = "ff", temp_c = 27, vdd_v = 3.3, rescap = "nom" }]

[[row]]
name = "input_noise"
max = 6
unit = "nA"
at = [{ process = "tt", temp_c = 27, vdd_v = 3.3, rescap = "nom" }]

[[row]]
name = "power"
max = 