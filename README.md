# hoyampsizer

`hoy` designs analog blocks on the SKY130 thick-oxide devices (nfet_g5v0d10v5, pfet_g5v0d10v5, res_high_po and cap_mim_m3_1).
It characterises the devices over corners and temperature, sizes a block from its specification with one continuous inversion-coefficient model, writes its SPICE netlist, draws its GDS and LEF, and hands the result to the machine's sign-off.
The first block is the low-noise QPC current read-out of the spin-qubit read-out thesis: a resistive-feedback transimpedance amplifier built on a cascode-compensated two-stage OTA, with a gm-constant bias.
Its figures over corners, temperature and mismatch are in `doc/tia_datasheet.md`, and the cells are described in `doc/tia.md`, `doc/ota.md` and `doc/bias.md`.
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
Its supply rejection section tabulates and plots tia_psrr at the typical point and where the psrr row is worst, with the 100 kHz figure there held to the run's within 0.1 dB, and draws OUT over tia_step's supply step where the supply_step row is worst, with that figure held to the run's within 1 %. A run without either row's figures gets the section without that part, and says so.
A missing or garbled `spec/values.csv`, `report.json` or Monte Carlo study stops it, and nothing is written.

`hoy gen tia --out build/tia` writes the SPICE, GDS and LEF of the ota, the bias and the tia cells and the netlist `feedback.spice`.
A design file with a fault (an unknown device, a garbled or off-grid size, a missing terminal) stops it with the file, the key and what was expected, and nothing is written.
The views are written into a new folder beside `build/tia`, which then takes its place, so a failed write leaves `build/tia` as it was.

## Sign-off

`make` draws the cells, reduces signoff's RC extraction of them (`make rc`) and runs `signoff run signoff/tia.toml` and `signoff run signoff/tia_crossings.toml`.
`signoff` is the machine's sign-off command, and the project writes no checks of its own in its place.
Its last line is the verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is on the pending list, which is where `signoff/tia.toml` ends today.
What each configuration judges, and the stand-ins for what signoff can't judge, are in `doc/signoff.md`.

## Tools it needs

| tool | what for |
|---|---|
| Rust (cargo) | builds `hoy`; crates come from the Rust package registry, pinned in `Cargo.lock` |
| sky130A under `PDK_ROOT` | models (`libs.tech/combined/sky130.lib.spice`) and rule decks |
| ngspice, Magic, netgen, KLayout | run by `signoff` |
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification table over corners |
| Python 3 with pandas | one test reads the char tables the way a designer would |
| KLayout's Python module (`$PYTHON_EXE`, `/opt/eda/bin/python3` by default) | the guard-ring rule deck `rules/guard_ring.py` |

The source tree is described in `doc/source_tree.md`, and CI's run time on 2 cores and on all cores in `doc/run_time.md`.
