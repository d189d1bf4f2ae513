# hoyampsizer

`hoy` designs analog blocks on the SKY130 thick-oxide devices (nfet_g5v0d10v5, pfet_g5v0d10v5, res_high_po and cap_mim_m3_1).
It reads a block as a typed device tree, writes its SPICE netlist, draws its GDS and LEF in Rust, and hands the result to the machine's sign-off.
The first block is the low-noise QPC current read-out of the spin-qubit read-out thesis: a resistive-feedback transimpedance amplifier built on a cascode-compensated two-stage OTA, with a gm-constant bias.

Today `hoy char` characterises the four devices over corners and temperature, `hoy size` sizes the OTA and the feedback network from `specs/qpc_readout.toml` and the char tables into `designs/tia.toml`, `hoy verify` puts the sizer's predictions beside ngspice, and `hoy gen` draws the OTA, the bias and the top cell.
The bias cell is designed by hand in `designs/bias.toml` (see `doc/bias.md`), and the top cell is described in `doc/tia.md`.
Every binding row of the read-out, and the project's own rows (IB2 after each start-up ramp and the loop margin with the QPC pinched off), are met on the extracted netlists at the specification's 30 points and at the 54 points of the corner-crossing study (`doc/review/corner_crossings.toml`, run outside CI), and CI holds each row at its worst crossing point (`signoff/tia_crossings.toml`). `hoy datasheet` writes the read-out's datasheet (`doc/tia_datasheet.md`) from a whole sign-off run. The stretch rows, the supply ring, the Monte Carlo part of `hoy verify` and the LDO are still to come.
Everything that is not built or not met yet is listed in `signoff/pending`.

## Use

From a clone, `make test` and `make` are all that is needed. The Makefile finds cargo and its toolchain (`RUSTUP_HOME`, `/root/.rustup` unless set), the kit (`PDK_ROOT`, `/opt/pdk` unless set) and a crates folder of its own under `build/`, as `.ci/run` does.

```sh
make          # build hoy, draw the cells into build/tia, reduce their extraction and sign them off with both configurations
make test     # the project's own tests, after making the char tables that they read when build/char has none
make hoy      # build the binary target/release/hoy only
make char     # gm/ID, noise and passive tables of every device into build/char (about 7 minutes on 2 cores)
make size     # rewrite designs/tia.toml from the specification (about 6 minutes on 4 cores)
make verify   # the prediction table of the committed design, and 40 mismatch samples of its benches
make datasheet  # doc/tia_datasheet.md and its plots from the last whole sign-off run in build/signoff/tia (25 s on 2 cores)
make rings    # every 5 V gate of the drawn cells inside a closed tap ring of the right type on its supply
make rc       # signoff's RC extraction of the drawn cells, reduced into build/extracted_rc, which sign-off simulates
make compare  # each row's worst point of the last sign-off again on signoff's own extraction (after make)
make layout_faults  # the faults that short or open a net, judged by signoff sim on each faulted layout's own extraction
```

The commands below are written as `hoy ...`, which is the binary `target/release/hoy` that `make hoy` builds.

`hoy char --dev nfet_g5v0d10v5,pfet_g5v0d10v5 --temps -40,27,125 --corners tt,ss,ff,sf,fs` writes one CSV table for each device, corner and temperature under `build/char/`, with `--jobs` ngspice runs at a time (one a core unless told otherwise).
The tables, the grid and what the kit's models show in them are described in `doc/char.md`.
A bad device, corner or temperature, a missing `PDK_ROOT`, or an output or run folder that cannot be written stops it before any run, and a failed run names its deck and log under `build/run/`.
Nothing is written to `build/char/` unless every run passed.

`hoy size tia specs/qpc_readout.toml --cpar 2.5p` searches for the least power that meets every binding row at its hardest point, checks each design it finds with the prediction benches in ngspice, and writes `designs/tia.toml` (with the hand-designed bias cell of `designs/bias.toml` copied in as it is), `build/size/report.md` and the noise-versus-width plot `build/size/noise_vs_width.svg`.
A garbled or incomplete specification stops it with the file, the key and the expected unit, and nothing is written.
A missing `PDK_ROOT` or model file stops it the same way before the first search, and so does an output, run or design file folder that cannot be written.
`hoy verify tia` simulates the committed design's netlists with the `benches/predict_*` decks at tt, 27 C and prints each prediction beside ngspice's figure.
A prediction within 20 % passes, a miss must have its own `hoy:verify:tia:FIGURE` row in `signoff/pending`, and the command exits non-zero for any other miss, or for a listed row whose prediction now passes.
A missing `PDK_ROOT`, or an output or run folder that cannot be written, stops it before any netlist is written.
`hoy verify tia --mc 40 --seed 7` then runs 40 mismatch samples of the same benches and of `predict_bias` with the kit's mismatch models, the sample of seed S in `build/run/mc-N/seed-S` with one ngspice thread. For each line of the table it prints the nominal prediction, the samples' mean, sigma and worst sample, and how many samples meet the line's row. It predicts the ota's input offset sigma and the spreads of IB and IB2 from the kit's Pelgrom terms and holds each prediction to the samples' sigma under the same 20 % rule (rows `hoy:verify:tia:mc_offset_sigma`, `mc_ib_spread` and `mc_ib2_spread`). The sample of seed S runs again alone with `--mc 1 --seed S`, and the same seed gives the same text. The table goes to `build/verify/monte_carlo.md` (`doc/mismatch.md`).
The model, the search and their figures are described in `doc/size.md`.

`hoy datasheet tia build/signoff/tia` writes `doc/tia_datasheet.md` and its plots in `doc/tia_datasheet/` from one whole run of `signoff/tia.toml`: the ports, the operating range, power and area, each row's least, typical and greatest figure with the point where it is worst, and the Monte Carlo study that `hoy verify tia --mc` writes (`--mc`, `build/verify/monte_carlo.md` by default).
It names the commit of the tree it runs in, and it refuses a run that was not whole (PARTIAL, or a check left out) or whose tracked inputs (benches, fault patches) differ from the tree's files or from that commit's.
The plots (transimpedance, loop gain, input noise and the fast start-up) come from its own ngspice runs of the project's benches on the run's extracted netlist, with `--jobs` runs at a time (2 unless told otherwise), and every figure that it draws at a point of the run must agree with the run's within 1 %, the transimpedance at 100 kHz from its own printed vector among them.
A missing or garbled `spec/values.csv`, `report.json` or Monte Carlo study stops it, and nothing is written.

`make` runs `hoy gen tia --out build/tia`, which writes the SPICE, GDS and LEF of the ota, the bias and the tia cells and the netlist `feedback.spice`, and then `signoff run signoff/tia.toml`.
It ends in `SIGNOFF OPEN` today, because one fault (quarter_input_pair_bandwidth) no longer breaks its row on the cascode ota and stands in `signoff/pending` as a listed miss, and two layout faults can't be judged on the reduced netlists (below).
`signoff run signoff/tia_crossings.toml` judges the same rows at the corner crossings (passives against transistors), which the specification's corners do not pair, each at the point of its worst crossing figure, with limits copied from the specification, and CI runs it after `signoff/tia.toml`. The five corners and the rows of the locked `signoff/tia.limits.toml` are the specification's. The crossing corners, the rows of `signoff/tia_crossings.toml` (copies of the specification's limits, and the start-up release with mismatch) and the own rows of `signoff/tia.toml` (the open-QPC margin, IB2 after each ramp) are ours, because the specification asks that a case found harder than its corners stay as a row (`doc/tia.md`, The crossings in sign-off). The whole study, `signoff run doc/review/corner_crossings.toml --only drc,lvs,pex,spec`, runs every row at all 54 crossing points outside CI.
The two layout faults that short or open a net (rf_short, mim_open) fail in `signoff/tia.toml`, because signoff refuses a project netlist that does not match the schematic, also in a fault's run; they are listed in `signoff/pending`, and `make layout_faults` stands in for them with `signoff sim` on signoff's own extraction of each faulted layout (`doc/tia.md`, Faults).
Both other configurations simulate the reduced netlists of `make rc`: signoff's own RC extraction with the supplies' wire resistance shorted and bare wire nodes eliminated, every capacitor kept. `make compare` runs each row's worst point again on the full extraction and fails past the bounds of `signoff/rc_bounds.toml` (`doc/run_time.md`, The reduced netlist).
A design file with a fault (an unknown device, a garbled or off-grid size, a missing terminal) stops `hoy gen` with the file, the key and what was expected, and nothing is written.
The views are written into a new folder beside `build/tia`, which then takes its place, so a failed write leaves `build/tia` as it was.

## Tools it needs

| tool | what for |
|---|---|
| Rust (cargo) | builds `hoy`; crates come from the Rust package registry, pinned in `Cargo.lock` |
| sky130A under `PDK_ROOT` | models (`libs.tech/combined/sky130.lib.spice`) and rule decks |
| ngspice, Magic, netgen, KLayout | run by `signoff` |
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification table over corners |
| Python 3 with pandas | one test reads the char tables the way a designer would |
| KLayout's Python module (`$PYTHON_EXE`, `/opt/eda/bin/python3` by default) | the guard-ring rule deck `rules/guard_ring.py` |

`signoff` is the machine's sign-off command, and the project writes no checks of its own in its place.
Its last line is the verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is on the pending list.

## Layout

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

## Run time

CI must end within 55 minutes on 2 cores (`taskset -c 0,1` on a clean clone), which keeps 5 minutes of the 60 that design review R14 allows.
`.ci/run` on a clean clone of commit f67872e, pinned to 2 cores with an empty HOME (`env -i HOME=... taskset -c 0,1 .ci/run`), took 2,595 s (43 minutes) and ended with exit 0:

| step | time on 2 cores |
|---|---|
| `make char` | 417 s |
| `make test` | 88 s |
| `make gen`, `make rings`, `make verify` | 8 s |
| `make rc` | 27 s |
| `signoff run signoff/tia.toml` (drc, lvs, pex, spec 744 s, faults 683 s) | 1,428 s |
| `signoff run signoff/tia_crossings.toml` | 244 s |
| `make layout_faults` | 139 s |
| `make compare` | 244 s |

On all 8 cores of this machine the same run took 1,197 s (20 minutes): char 117 s, test 52 s, `signoff/tia.toml` 687 s (spec 232 s, faults 453 s), the crossings 101 s, `make layout_faults` 125 s and `make compare` 84 s.

The measurements behind these figures, deck by deck and solver by solver, are in `doc/run_time.md`.
