# Sign-off of the read-out

The read-out is signed off by the machine's `signoff` command with four configurations in `signoff/`.
Each includes the locked limits `signoff/tia.limits.toml`, whose five corners and rows are the specification's.

| configuration | what it judges | run by |
|---|---|---|
| `tia.toml` | DRC, LVS, extraction and LEF of the tia, ota and bias cells, every row of the specification at its points, and the faults | `make`, CI |
| `tia_crossings.toml` | the same rows at the corner crossings (passives against transistors), each at the point of its worst crossing figure, and the start-up release with mismatch | `make`, CI |
| `tia_full.toml` | single benches on signoff's own full RC extraction | `make layout_faults`, `make compare` |
| `tia_pex.toml` | the extraction alone, which `make rc` reduces | `make rc` |

`signoff/tia.toml` ends in `SIGNOFF OPEN` today. One fault (quarter_input_pair_bandwidth) no longer breaks its row on the cascode ota and stands in `signoff/pending` as a listed miss, and two layout faults can't be judged on the reduced netlists (below).

## Own rows and the crossings

The specification's corners never pair a slow resistor with fast transistors, but the specification asks that a case found harder than its corners stay as a row.
So the crossing corners, the rows of `tia_crossings.toml` (copies of the specification's limits, and the start-up release with mismatch) and the own rows of `tia.toml` (the open-QPC margin, IB2 after each ramp) are ours (`doc/tia.md`, The crossings in sign-off).
The whole crossing study, `signoff run doc/review/corner_crossings.toml --only drc,lvs,pex,spec`, runs every row at all 54 crossing points outside CI.

## The reduced netlists

`tia.toml` and `tia_crossings.toml` simulate the reduced netlists of `make rc`.
These are signoff's own RC extraction with the supplies' wire resistance shorted and bare wire nodes eliminated, every capacitor kept (`rules/reduce_rc.py`).
`make compare` runs each row's worst point again on the full extraction and fails past the bounds of `signoff/rc_bounds.toml` (`doc/run_time.md`, The reduced netlist).

## Layout faults

The two layout faults that short or open a net (rf_short, mim_open) fail in `tia.toml`, because signoff refuses a project netlist that does not match the schematic, also in a fault's run.
They are listed in `signoff/pending` with a reason that starts with 'tool:', and `make layout_faults` stands in for them with `signoff sim` on signoff's own extraction of each faulted layout (`doc/tia.md`, Faults).
