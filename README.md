# hoyampsizer

`hoy` designs analog blocks on the SKY130 thick-oxide devices (nfet_g5v0d10v5, pfet_g5v0d10v5, res_high_po and cap_mim_m3_1).
It reads a block as a typed device tree, writes its SPICE netlist, draws its GDS and LEF in Rust, and hands the result to the machine's sign-off.
The first block is the low-noise QPC current read-out of the spin-qubit read-out thesis: a resistive-feedback transimpedance amplifier built on a cascode-compensated two-stage OTA, with a gm-constant bias.

Today `hoy char` characterises the four devices over corners and temperature, `hoy size` sizes the OTA and the feedback network from `specs/qpc_readout.toml` and the char tables into `designs/tia.toml`, `hoy verify` puts the sizer's predictions beside ngspice, and `hoy gen` draws the OTA, the bias and the top cell.
The bias cell is designed by hand in `designs/bias.toml` (see `doc/bias.md`), and the top cell is described in `doc/tia.md`. Every binding row of the read-out was measured on the extracted netlists and met with the earlier Miller-compensated OTA. The cascode OTA is drawn and passes the layout checks, and its sizes in `designs/tia.toml` are interim until `hoy size` covers it; the stretch rows, the supply ring, the Monte Carlo part of `hoy verify`, the datasheet and the LDO are still to come.
Everything that is not built or not met yet is listed in `signoff/pending`.

## Use

```sh
make          # build hoy, draw the cells into build/tia and sign them off
make char     # gm/ID, noise and passive tables of every device into build/char
make test     # the project's own tests; the sizer's tests read build/char, so run make char first
make size     # rewrite designs/tia.toml from the specification (about 5 minutes on 6 cores)
make verify   # the prediction table of the committed design
make rings    # every 5 V gate of the drawn cells inside a closed tap ring of the right type on its supply
make rc       # the drawn cells' reduced RC netlists into build/extracted_rc, for signoff's extracted key
```

`hoy char --dev nfet_g5v0d10v5,pfet_g5v0d10v5 --temps -40,27,125 --corners tt,ss,ff,sf,fs` writes one CSV table for each device, corner and temperature under `build/char/`, with `--jobs` ngspice runs at a time (one a core unless told otherwise).
The tables, the grid and what the kit's models show in them are described in `doc/char.md`.
A bad device, corner or temperature, or a missing `PDK_ROOT`, stops it before any run, and a failed run names its deck and log under `build/run/`.
Nothing is written to `build/char/` unless every run passed.

`hoy size tia specs/qpc_readout.toml --cpar 2.5p` searches for the least power that meets every binding row at its hardest point, checks each design it finds with the prediction benches in ngspice, and writes `designs/tia.toml` (with the hand-designed bias cell of `designs/bias.toml` copied in as it is), `build/size/report.md` and the noise-versus-width plot `build/size/noise_vs_width.svg`.
A garbled or incomplete specification stops it with the file, the key and the expected unit, and nothing is written.
`hoy verify tia` simulates the committed design's netlists with the `benches/predict_*` decks at tt, 27 C and prints each prediction beside ngspice's figure.
A prediction within 20 % passes, a miss must have its own `hoy:verify:tia:FIGURE` row in `signoff/pending`, and the command exits non-zero for any other miss, or for a listed row whose prediction now passes.
The model, the search and their figures are described in `doc/size.md`.

`make` runs `hoy gen tia --out build/tia`, which writes the SPICE, GDS and LEF of the ota, the bias and the tia cells and the netlist `feedback.spice`, and then `signoff run signoff/tia.toml`.
A design file with a fault (an unknown device, a garbled or off-grid size, a missing terminal) stops `hoy gen` with the file, the key and what was expected, and nothing is written.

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
| `src/pdk` | device names, model library, corners, layers and rule values |
| `src/spice` | ngspice runs, output parsing and the pool of run folders (`build/run/`) |
| `src/char` | the sweep plans and tables of `hoy char` |
| `src/model` | the continuous inversion-coefficient model fitted to the char tables |
| `src/size` | the specification file, the small-signal and noise model, the search, the report and its plot |
| `src/verify` | the prediction benches' runner and the prediction table |
| `src/design` | the typed device tree and its netlist writer |
| `src/layout` | geometry, device generators, the ota, bias and tia cells, GDS and LEF writers |
| `specs/` | the read-out's specification for the sizer |
| `rules/` | our own rule deck for the guard rings (KLayout Python), and the reduced RC extraction (Magic Tcl and Python) |
| `designs/` | design files (`tia.toml`, written by `hoy size`) |
| `benches/` | ngspice decks judged by signoff (`ota_*`, `bias_op`, `tia_*`), the bias cell's start-up deck, and the prediction benches of `hoy verify` (`predict_*`), with their shared source model `qpc_source.inc` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of our own code, `tests/cases/` (inputs we wrote), `tests/fixtures/` (files taken from elsewhere) and `tests/faults/` (deliberate test bugs as patches) |
| `examples/` | the benchmark's two programs, run by `doc/bench/noise_grid.sh` |
| `doc/` | design review with the decks of its studies (`doc/review/`), notes on each cell and tool, and the sizer's benchmark (`doc/bench/`) |

gds21 0.2.0, lef21 0.2.0 and plotters 0.3.7 come from the Rust package registry at the versions in `Cargo.lock`.
The ota cell, its floorplan and its figures are described in `doc/ota.md`, and the plan's review in `doc/design_review.rst`.

## Run time

CI must end within 60 minutes on 2 cores, with about 600 ngspice decks a landing once the read-out is complete (design review R14).
On this machine, with the ota as it stands at commit a2d1018:

| what | time | measured with |
|---|---|---|
| one whole signoff run on 2 cores (drc, lvs, pex, lef, 30 ota_ac and 40 ota_offset decks) | 30.7 s | `time taskset -c 0,1 signoff run signoff/tia.toml` |
| one ngspice run of signoff's decks, model loading included, averaged over the 70 decks of that run | 1.09 s | `cd build/signoff/tia/spec && time (for d in */*/; do (cd $d && taskset -c 7 ngspice -b run.sp >/dev/null 2>&1); done)`, 76.2 s for 70 decks |
| one ngspice run of `ota_ac` through `.lib .../combined/sky130.lib.spice tt`, averaged over 10 | 5.6 s | `/usr/bin/time -f %e ngspice -b` on a wrapper deck, ten times in a row |

signoff loads the kit's continuous model files directly rather than through the `.lib` sections, which is what keeps its runs near 1 s.
`hoy char` does the same, and CI runs it whole: `make char` took 362.9 s on 2 cores at commit 842bd7c (`/usr/bin/time taskset -c 0,1 make char`).
Its speed-up with the number of workers is in `doc/char.md`.
The OTA decks are short AC and operating-point runs, so the TIA's noise and transient decks will take longer.

Since commit 71db8c9 the specification is judged on netlists extracted with wire resistance (`parasitics = "rc"`, about 16,700 resistors in the ota), and ngspice solves them with KLU (`[spice] options = "klu"` in `signoff/tia.toml`):

| what | time | measured with |
|---|---|---|
| spec stage, 70 ota decks on 8 cores, C only | 8 s | `signoff run signoff/tia.toml --only drc,lvs,pex,spec`, design of commit 2d0e16f |
| the same with R and C, default solver | 171 s | the same command with `parasitics = "rc"` |
| the same with R and C and KLU | 74 s | the same command with `[spice] options = "klu"`, while other runs shared the machine (30 s at 71db8c9 on a quieter machine) |
| one ota_ac deck on the rc netlist, one core | 7.8 s, 2.8 s with KLU | `cd build/signoff/tia/spec/ota_ac/tt_temp_27_vdd_3.0 && time taskset -c 7 ngspice -b run.sp`, without and with `.options klu`; the gain agreed to 0.01 dB |
| one ota_offset deck on the rc netlist with KLU, one core | 4.0 s | the same on `ota_offset/tt_sample_1` |
| whole signoff run on 2 cores with R and C and KLU, the ota alone | 169 s, of which spec 158 s | `time taskset -c 0,1 signoff run signoff/tia.toml` at 8ed96c8 |
| the same with the drawn bias cell (100 decks: 30 ota_ac, 40 ota_offset, 30 bias_op) | 247 s, of which spec 196 s and faults 51 s | the same command at a110841 |

The rc decks are about 20 times slower than the C-only ones, and KLU wins back a factor of 2.3 to 2.8.

With the tia cell drawn, one deck on one core on signoff's rc netlist (`taskset -c 6 ngspice -b run.sp` in each run folder, design of 03e5aef) takes 2.3 s for tia_op, 3.3 s for tia_ac, 9.1 s for tia_loop (11.0 s at 20 pF) and 4.9 s for ota_ac.
Issue 10's decks, timed as drafts, take 10.7 s for tia_noise, which must run on the Sparse solver because ngspice refuses a noise analysis under KLU, and 3.0 s a sample for tia_offset.
The first draft of tia_startup did not finish: its first run (ss, -40 C, 3.6 V) passed signoff's 30 minutes a run inside the 10 us ramp, because KLU at ngspice's default pivot threshold stalls on the rc netlist's spread of wire resistances. The finished deck sets `.options pivrel=0.1` for itself and takes 19 to 22 s a point on one core (`doc/tia.md`, Start-up).

`make rc` writes the project's own reduced netlists (`rules/extract_rc.tcl` runs Magic's resistance extraction, and `rules/reduce_rc.py` merges wire resistors under 10 Ohm and joins chains through bare nodes). The tia's netlist shrinks from 13,100 to 3,615 resistors, and signoff's lvs and pex accept it through the `extracted` key (tia 2,379 fF against 1,932 fF in signoff's own).
On the design of 03e5aef the two netlists agree as follows, one deck on one core each:

| deck, point | full rc | reduced | full figure | reduced figure |
|---|---|---|---|---|
| tia_loop, ff, 27 C, 3.0 V | 11.3 s | 3.5 s | 41.76 deg | 41.94 deg |
| tia_loop, ss, 125 C, 3.0 V | 12.9 s | 4.0 s | 53.32 deg | 53.41 deg |
| tia_ac, ff, 27 C, 3.0 V | 3.8 s | 2.3 s | 18.20 MHz | 18.81 MHz |
| tia_ac, ss, 125 C, 3.0 V | 5.5 s | 2.2 s | 10.04 MHz | 10.16 MHz |
| tia_op, fs, -40 C, 3.0 V | 4.7 s | 1.2 s | 0.5846 mW | 0.5839 mW |
| ota_ac, fs, -40 C, 3.0 V | 15.2 s | 3.5 s | 71.11 dB | 71.14 dB |
| tia_noise draft, ss, 125 C, 3.0 V | 11.7 s | 1.8 s | 5.051 nA | 5.059 nA |
| tia_startup draft, ss, -40 C, 3.6 V | over 1,800 s | 8.8 to 9.9 s | none | VREF 1.540 V |

The reduced netlist reads the bandwidth 1.2 % high at ss, 125 C and 3.3 % high at ff, and its inner nets take the top cell's label names (SU rather than xbias_su). Its whole spec stage, with the drafts of issue 10 at every point, took 504 s on 2 cores.
signoff does not use it: every row is judged on signoff's own rc netlist, which the start-up deck can now run on.

`make size` took 165.6 s on 8 threads and 624.1 s on one at commit 2d0e16f (`doc/bench/noise_grid.sh`, timings in `doc/bench/noise_grid.md`).
It is not part of CI; `make verify`, which CI runs, takes a few seconds.
The whole signoff run with the tia's decks and four faults took 1,153 s on 2 cores at commit 63556c6 (`time taskset -c 0,1 signoff run signoff/tia.toml`: spec 589 s for 260 decks, faults 563 s), and 460 s on 8 cores on the tree just before it (spec 172 s, faults 287 s).
The whole of `.ci/run` on a clean clone of commit 351e851, pinned to 2 cores (`taskset -c 0,1`, with an empty HOME, while other runs used the other six cores), took 1,853 s: 31 minutes, of which signoff's spec stage took 700 s and its faults 633 s.
With issue 10's decks (30 tia_noise, 40 tia_offset and 30 tia_startup runs) and seven faults, `.ci/run` on a clean clone of commit 2345f79, pinned to 2 cores as above, took 2,726 s (45 minutes), of which signoff's spec stage took 1,042 s and its faults 1,130 s, and ended in SIGNOFF PASS. That is inside the 60 minutes of design review R14 with 15 minutes to spare. The faults stage re-simulates each fault's row at all 30 points, so each further fault on a tia row costs about as much as its bench's share of the spec stage; the reduced netlists of `make rc` are the next lever if that margin runs out.
