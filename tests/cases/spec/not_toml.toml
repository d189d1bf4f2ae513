# A row table left open.
[source]
cpar_pf = 2.5

[[row]
name = "bandwidth"
