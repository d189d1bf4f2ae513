# The read-out cell

The tia cell is the whole read-out: the ota holds IN at VREF, Rf and Cf feed OUT back to IN, and the bias cell gives the ota its two currents and VREF.
FB, the output end of Rf and Cf, is a port of its own, so that a loop probe can sit between OUT and FB. Every bench but `tia_loop` ties FB to OUT, and a user must join them outside the cell.
The cell is written by `hoy size` into `designs/tia.toml` and netlisted by `hoy gen`. It is not drawn yet, so signoff judges its rows on the schematic netlist only.

| port | direction | description |
|---|---|---|
| IN | input | QPC current input, held at VREF |
| OUT | output | VREF plus the input current times Rf |
| FB | input | output end of Rf and Cf, joined to OUT outside the cell |
| VREF | output | input common-mode reference, for gates only (about 1.36 MOhm) |
| VDD | supply | 3.0 V to 3.6 V |
| VSS | supply | ground and substrate |

| element | value |
|---|---|
| ota, bias | as in `doc/ota.md` and `doc/bias.md` |
| Rf | 20 res_high_po segments of 1.41 x 20.505 um, 100.0 kOhm at tt, 27 C |
| Cf | cap_mim_m3_1, 8.795 um square, 0.160 pF at tt, 27 C |

## Benches

`tia_op`, `tia_ac` and `tia_loop` share the QPC source model of `benches/qpc_source.inc`: Cpar to VSS, a noiseless 25 kOhm to a far node that is a fixed source set to the operating-point V(IN) plus 180 uV, and 1 pF on OUT.

| bench | prints |
|---|---|
| tia_op | power_w, the supply's power |
| tia_ac | zt_ohm at 100 kHz, bw_hz where the gain is 3 dB under it, and peak_db, the closed-loop peak over zt_ohm |
| tia_loop | pm_deg from Tian's probe between OUT and FB, read from the unwrapped loop phase, and fc_hz |

## Results on the schematic

From `signoff run signoff/tia.toml` at commit e9f8c3e, at all 30 points (ss with high R and C, ff with low ones):

| row | worst | where | limit |
|---|---|---|---|
| bandwidth | 10.19 MHz | ss, 125 C, 3.0 V | at least 10 MHz |
| transimpedance | 83.4 kOhm | ff, -40 C, 3.0 V | at least 20 kOhm |
| phase_margin | 45.8 degrees | ff, 27 C, 3.0 V | at least 45 degrees |
| power | 0.943 mW | ff, 125 C, 3.6 V | at most 1 mW |
| phase_margin_20p (stretch) | 23.0 degrees | ff, -40 C, 3.0 V | at least 45 degrees, missed as design review R12 expects |

Every binding row that these benches measure is met on the schematic, with little to spare in bandwidth and phase margin.
With 20 pF at the input the margin falls from 45.8 to 58.2 degrees to 23.0 to 29.1 degrees, so cpar reaches the loop.

The loop margin is read from the probe, not from the closed-loop peak, because Cf's own pole flattens the peak (design review R21).
At tt, 27 C, 3.0 V `tia_loop` reads 51.7 degrees and `tia_ac` a peak of 0.27 dB. A plain second-order loop with that peak would have about 60 degrees, so both readings place the margin near 50 to 60 degrees and neither near 35.
At ff, 27 C, 3.0 V, the worst point, the probe reads 45.8 degrees and the peak of 0.90 dB would suggest 54 degrees, so here the peak hides about 8 degrees (`signoff sim signoff/tia.toml tia_ac --corner tt` and `... tia_loop`, and the same at ff, at commit 653b9ce).

The power at ff, 125 C, 3.6 V, summed by hand from the bias cell's schematic figures at that point (`doc/bias.md`), agrees with `tia_op` within 0.2 %:

| branch | current there |
|---|---|
| first-stage tail, 5 x IB | 72.7 uA |
| second stage, 12 x IB2 | 138.4 uA |
| bias cell, every branch with the IB and IB2 outputs | 50.4 uA |
| total, at 3.6 V | 261.5 uA, 0.941 mW |
| tia_op | 0.943 mW |

## What is left

The layout and LEF of the cell, its rows on the netlist extracted with R and C, and the faults rf_short and mim_open (all on `signoff/pending`).
