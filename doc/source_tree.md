# Source tree

| folder | contents |
|---|---|
| `src/pdk` | device names, model library, corners, layers, rule values and the nm unit |
| `src/spice` | ngspice runs, output parsing, the pool of run folders (`build/run/`) and the cut of a kit MOS subcircuit to the bins of one size |
| `src/char` | the sweep plans and tables of `hoy char` |
| `src/model` | the continuous inversion-coefficient model fitted to the char tables |
| `src/bench` | the prediction benches' runner, which `size` and `verify` share, and the wiring allowance it adds to the schematic netlists |
| `src/size` | the specification file, the small-signal and noise model and its predictions, the search, the report and its plot |
| `src/verify` | the prediction table |
| `src/datasheet` | `hoy datasheet`: the reading of a sign-off run, the datasheet's own ngspice runs and plots, and the markdown |
| `src/design` | the typed device tree and its netlist writer |
| `src/layout` | geometry, device generators, the ota, bias and tia cells, GDS and LEF writers |
| `specs/` | the read-out's specification for the sizer |
| `rules/` | our own rule deck for the guard rings (KLayout Python), the reduction of signoff's RC extraction and its comparison with the full one (`reduce_rc.py`, `compare_rc.py`), and the sums of extracted capacitance on each net that the sizer's wiring allowance is fitted to (`net_capacitance.py`) |
| `designs/` | design files (`tia.toml`, written by `hoy size`) |
| `benches/` | ngspice decks judged by signoff (`ota_*`, `bias_op`, `tia_*`), the bias cell's start-up deck, and the prediction benches of `hoy verify` (`predict_*`), with their shared source model `qpc_source.inc` |
| `signoff/` | the sign-off configurations (`tia.toml`, `tia_crossings.toml`, `tia_full.toml` for runs on signoff's own extraction, and `tia_pex.toml` for `make rc`'s), the locked limits, the reduced netlist's bounds and the pending list |
| `tests/` | tests of our own code, `tests/cases/` (inputs we wrote), `tests/fixtures/` (files taken from elsewhere) and `tests/faults/` (deliberate test bugs as patches) |
| `examples/` | the benchmark's two programs, run by `doc/bench/noise_grid.sh` |
| `doc/` | design review with the decks and configurations of its studies (`doc/review/`, the corner crossings among them), notes on each cell and tool, the run times (`doc/run_time.md`), and the sizer's benchmark (`doc/bench/`) |

gds21 0.2.0, lef21 0.2.0 and plotters 0.3.7 come from the Rust package registry at the versions in `Cargo.lock`.
The ota cell, its floorplan and its figures are described in `doc/ota.md`, and the plan's review in `doc/design_review.rst`.
The size tables of `doc/ota.md` and `doc/bias.md` are written from the design files by `python3 doc/size_tables.py`, and `tests/doc_tables.rs` fails when they are stale.

