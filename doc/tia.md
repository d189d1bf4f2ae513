# The read-out cell

The tia cell is the whole read-out: the ota holds IN at VREF, Rf and Cf feed OUT back to IN, and the bias cell gives the ota its two currents and VREF.
FB, the output end of Rf and Cf, is a port of its own, so that a loop probe can sit between OUT and FB. Every bench but `tia_loop` ties FB to OUT, and a user must join them outside the cell.
The cell is written by `hoy size` into `designs/tia.toml` and drawn by `hoy gen` (`src/layout/tia.rs`).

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

## Layout

The ota and the bias cell are drawn as they are and copied flat into the top cell, the ota at the origin and the bias 2 um to its right, with their top edges level so that every pin of both is a met1 trunk end at one height.
Above them run eight met2 tracks, one a net (VSS and VDD 2 um wide, then IB, IB2, VREF, IN, OUT and FB), and each pin's trunk is carried up to its track with via1 there.
Rf (20 straight res_high_po segments in series) and Cf sit above the tracks, and their exits drop to the IN and FB tracks on met1 risers.
The six ports are their whole met2 tracks, and SU keeps the bias cell's label in the top cell.
The cell is 144.95 um by 383.43 um (55,578 um2).

## Benches

`tia_op`, `tia_ac` and `tia_loop` share the QPC source model of `benches/qpc_source.inc`: Cpar to VSS, a noiseless 25 kOhm to a far node that is a fixed source set to the operating-point V(IN) plus 180 uV, and 1 pF on OUT.

| bench | prints |
|---|---|
| tia_op | power_w, the supply's power |
| tia_ac | zt_ohm at 100 kHz, bw_hz where the gain is 3 dB under it, and peak_db, the closed-loop peak over zt_ohm |
| tia_loop | pm_deg from Tian's probe between OUT and FB, read from the unwrapped loop phase, and fc_hz |

## Results

From `signoff run signoff/tia.toml` on the netlists extracted with R and C, at all 30 points (ss with high R and C, ff with low ones), at commit 544871f:

| row | worst | where | limit | on the schematic |
|---|---|---|---|---|
| bandwidth | 10.04 MHz | ss, 125 C, 3.0 V | at least 10 MHz | 10.19 MHz |
| transimpedance | 84.7 kOhm | ff, -40 C, 3.0 V | at least 20 kOhm | 83.4 kOhm |
| phase_margin | 41.8 degrees, missed at all six ff points | ff, 27 C, 3.0 V | at least 45 degrees | 45.8 degrees |
| power | 0.939 mW | ff, 125 C, 3.6 V | at most 1 mW | 0.943 mW |
| phase_margin_20p (stretch) | 21.8 degrees | ff, -40 C, 3.0 V | at least 45 degrees, missed as design review R12 expects | 23.0 degrees |
| area (stretch) | 55,578 um2 | | at most 50,000 um2, missed | |

The phase margin is the one binding row that extraction breaks.
To find where the 4 degrees go, tia_loop was run at ff, 27 C, 3.0 V on copies of the extracted netlist with groups of wiring capacitors removed (diagnosis only, through signoff's `extracted` key on a configuration outside the project):

| netlist | phase margin |
|---|---|
| full extraction | 41.76 degrees |
| the ota's inner wiring capacitance removed | 45.66 degrees |
| only node X's removed | 44.5 degrees |
| only node N1's removed | 43.8 degrees |
| only the tail's removed | 43.0 degrees |
| the IN, OUT and FB wiring removed | 41.2 degrees |
| Rf's body capacitance (68 fF) removed | 42.2 degrees |

So the loss sits in the ota's own wiring on X, N1 and the tail, and the top-level routing costs nothing measurable.
The sizer's model has no wiring capacitance, and its margin taken from the schematic did not cover it.
No attempt to mend it has been made yet. The levers are the ota's floorplan (shorter X and N1 wiring), a wiring allowance in the sizer's loop model, and Cf and the second stage as the budgets name them.

On the schematic, before the cell was drawn, every row above but the stretch ones was met (`signoff run` at commit e9f8c3e).
With 20 pF at the input the margin falls to 21.8 to 28.0 degrees, so cpar reaches the loop.

The loop margin is read from the probe, not from the closed-loop peak, because Cf's own pole flattens the peak (design review R21).
On the schematic, at tt, 27 C, 3.0 V `tia_loop` reads 51.7 degrees and `tia_ac` a peak of 0.27 dB. A plain second-order loop with that peak would have about 60 degrees, so both readings place the margin near 50 to 60 degrees and neither near 35.
At ff, 27 C, 3.0 V, the worst point, the probe reads 45.8 degrees and the peak of 0.90 dB would suggest 54 degrees, so here the peak hides about 8 degrees (`signoff sim signoff/tia.toml tia_ac --corner tt` and `... tia_loop`, and the same at ff, at commit 653b9ce).

The power at ff, 125 C, 3.6 V, summed by hand from the bias cell's schematic figures at that point (`doc/bias.md`), agrees with `tia_op` on the schematic (at e9f8c3e) within 0.2 %:

| branch | current there |
|---|---|
| first-stage tail, 5 x IB | 72.7 uA |
| second stage, 12 x IB2 | 138.4 uA |
| bias cell, every branch with the IB and IB2 outputs | 50.4 uA |
| total, at 3.6 V | 261.5 uA, 0.941 mW |
| tia_op | 0.943 mW |

## What is left

Mending the phase margin after extraction, the faults rf_short and mim_open, a supply ring and a more compact floorplan (all on `signoff/pending`).
