# Run time

## CI

CI must end within 55 minutes on 2 cores (`taskset -c 0,1` on a clean clone), which keeps 5 minutes of the 60 that design review R14 allows.
`.ci/run` on a clean clone of commit 289e57f, pinned to 2 cores with an empty HOME (`env -i HOME=... taskset -c 0,1 .ci/run`), took 2,727 s (45.5 minutes) and ended with exit 0:

| step | time on 2 cores |
|---|---|
| `make char` | 430 s |
| `make test` | 121 s |
| `make gen`, `make rings` | 8 s |
| `hoy verify tia --mc 40 --seed 7` | 65 s |
| `make rc` | 29 s |
| `signoff run signoff/tia.toml` (drc, lvs, pex, spec 670 s, faults 662 s) | 1,333 s |
| `signoff run signoff/tia_crossings.toml` | 209 s |
| `make layout_faults` (rf_short at one point, mim_open at the 30 points of its row) | 335 s |
| `make compare` | 202 s |

The supply benches (30 tia_psrr and 15 tia_step decks) and the Monte Carlo of `hoy verify` came in with that commit, and mim_open's stand-in grew from one point to its whole row.
The same command on a clean clone of 83a6cba, where ota_ac's load became Rf and Cf (issue 28), took 1,454 s (24 minutes) and ended with exit 0: char 202 s, test 52 s, `hoy verify tia --mc 40 --seed 7` 26 s, rc 11 s, `signoff/tia.toml` 738 s (spec 364 s, faults 373 s), the crossings 123 s, `make layout_faults` 191 s and `make compare` 110 s.
Steps that the change does not touch fell by about the same factor against 289e57f (char 202 s against 430 s, test 52 s against 121 s), so the drop is not the change's.
The same run at 28b8d8c, before the loop benches' sweep was cut to 10 kHz to 1 GHz and with another run on the other two cores for its first half hour, took 3,184 s.

On all 8 cores of this machine the run at c402b34 (289e57f with the datasheet and the table above) took 1,283 s (21 minutes): char 88 s, test 66 s, `hoy verify tia --mc 40 --seed 7` 20 s, `signoff/tia.toml` 689 s (spec 237 s, faults 450 s), the crossings 106 s, `make layout_faults` 204 s and `make compare` 85 s.

## Deck by deck

A landing runs about 600 ngspice decks once the read-out is complete.
The figures below were measured as the read-out grew, each on the commit it names. With the ota as it stood at commit a2d1018:

| what | time | measured with |
|---|---|---|
| one whole signoff run on 2 cores (drc, lvs, pex, lef, 30 ota_ac and 40 ota_offset decks) | 30.7 s | `time taskset -c 0,1 signoff run signoff/tia.toml` |
| one ngspice run of signoff's decks, model loading included, averaged over the 70 decks of that run | 1.09 s | `cd build/signoff/tia/spec && time (for d in */*/; do (cd $d && taskset -c 7 ngspice -b run.sp >/dev/null 2>&1); done)`, 76.2 s for 70 decks |
| one ngspice run of `ota_ac` through `.lib .../combined/sky130.lib.spice tt`, averaged over 10 | 5.6 s | `/usr/bin/time -f %e ngspice -b` on a wrapper deck, ten times in a row |

signoff loads the kit's continuous model files directly rather than through the `.lib` sections, which is what keeps its runs near 1 s.
`hoy char` does the same, and CI runs it whole: `make char` took 362.9 s on 2 cores at commit 842bd7c (`/usr/bin/time taskset -c 0,1 make char`).
Since char includes only the bins of each job's size from the kit's MOS subcircuit (`doc/char.md`, Model cut), the same command with `--jobs 2` takes 254 to 305 s on 2 cores, against 661 s without the cut (`/usr/bin/time taskset -c 6,7`, with sign-off runs on the other cores).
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

## The reduced netlist

Since commit 5381342 the read-out's decks take most of CI. On signoff's own rc netlist one tia_loop deck takes 23 s on one core (tt, 27 C, 3.0 V, design of 7630d99), and 3 s of that is loading the kit's model files. With every wire resistor shorted the same deck takes 4.2 s and reads the margin 0.008 degrees higher, and with only VDD's and VSS's wire resistors shorted it takes 5.7 s and reads 0.007 degrees higher. The supplies hold 7,312 of the tia's 9,322 wire resistors, in dense meshes through the tap rings whose pieces carry no current, and they cost most of the deck's time. The benches feed both supplies from ideal sources at the ports.

So `make rc` takes signoff's own RC extraction of each cell (`signoff run signoff/tia_pex.toml --only pex`, into `build/rc/pex/netlists`) and `rules/reduce_rc.py` writes `build/extracted_rc`, which signoff simulates through the `extracted` key. `signoff extract` writes the same netlists, which reduce to the same bytes, but it refuses a layout that does not match its schematic, and every layout fault's build must extract its own faulted layout, since signoff would otherwise judge the fault on the reduced netlist copied from the clean build (tried with rf_short: its row passed). The reduction:

- every wire resistor of VDD and VSS is shorted into the port,
- every other bare node (no port, no device terminal, not the net's named node) with at most three neighbours is eliminated by the star-mesh rule, exact at DC, and hands its capacitance to its neighbours in conductance shares,
- every other capacitor is kept as it is, and a kept piece is named after the first device terminal it touches.

The tia keeps 1,993 of 9,322 wire resistors, the ota 814 of 9,221 and the bias 1,151 of 6,467. The capacitance on every net is signoff's own: IN 95.979 fF, OUT 60.959 fF, FB 23.435 fF, X 26.918 fF, XC 87.311 fF, N1 50.880 fF, N1C 52.212 fF (52.213 fF on the full netlist) and the tail 100.302 fF on both, and `make compare` holds these nets within 1 %. The first reducer read Magic's own resistance extraction, which carries the coupling capacitance of the first extraction beside the capacitance that extresist spreads over the pieces, so it counted coupling twice (2,379 fF against 1,932 fF on the tia). Two extractions of one layout number the pieces apart (3,526 lines of the bias netlist differed between two runs of `signoff extract`), and the reducer names every kept piece after its device terminal, so those two reduce to the same bytes. signoff's extraction also differs in substance now and then: over nine extractions of the design of 7630d99 the reduced tia and ota were the same bytes every time, but the bias cell came twice with 6,493 wire resistors instead of 6,467, a different mesh on its net NG, and NG's label on another terminal of one device, so 2,136 lines of the reduced bias differ. Both forms give bias_op's figures at tt within 1e-9 of each other. signoff's own netlist carries the same variation, so the reduced netlist is as repeatable as the full one, but not byte for byte; `make rc_repeat` makes a second extraction and compares the reduced bytes, and it stays out of CI, where it would be a draw.

One deck on one core, tt, 27 C, 3.0 V or 3.3 V, design of 7630d99:

| deck | full rc | reduced |
|---|---|---|
| tia_loop | 23.3 s | 5.4 to 7.9 s |
| tia_loop_open | about 17 s | 4.5 to 6.8 s |
| tia_noise | 31.5 s | 7.9 s |
| tia_startup | 37 s | 11.0 s |
| tia_ac | 10.6 s | 5.1 s |
| tia_op | 14.2 s | 4.4 to 5.5 s |

The spec stage of `signoff/tia.toml` on the reduced netlists took 237 s on 8 cores (1,723 s of CPU), against 1,108 s on 8 cores on the full netlists at 5381342.

Over all 30 points of every row of `signoff/tia.toml` (the spec stage of both runs, design of 7630d99), the reduced netlist reads:

| row | reduced minus full |
|---|---|
| ota_dc_gain | +0.011 to +0.024 dB |
| bandwidth | -0.18 % to -0.08 % |
| transimpedance | 0 to +0.0003 % |
| phase_margin | -0.019 to +0.034 degrees |
| phase_margin_qpc_open | -0.039 to +0.021 degrees |
| input_noise | -0.065 % to +0.064 % |
| input_node_noise | -0.19 % to -0.11 % |
| power | -0.17 % to -0.12 % |
| startup, startup_slow_ramp | -2.4 mV to -1.3 mV |
| startup_release | -0.48 mV to -0.40 mV |
| ib2_operating | -2.6 % to -1.8 % |
| ib2_after_fast_ramp | -0.0013 to +0.0015 |
| ib2_after_slow_ramp | -0.00002 to +0.00002 |

IB2 differs most because the bench's replica takes IB2's gate voltage against the VSS port, so on the full netlist it also reads the drop on the ota's VSS wiring. The bounds in `signoff/rc_bounds.toml` are two to three times these differences, on each side apart. `make compare` (`rules/compare_rc.py`) runs the worst point of each binding and own row of the last sign-off again with the cells of signoff's own extraction in the same deck, and fails when the two figures lie further apart than the bound, when the full figure misses the row's limit, or when the worst reduced figure misses the limit tightened by the bound on the unsafe side. So a margin smaller than the bound can't pass on the reduced netlist's error (design review R36). On the design of 7630d99 all 19 worst points of `signoff/tia.toml` and all 31 of `signoff/tia_crossings.toml` are within their bounds; the largest unsafe differences are +0.036 degrees of phase margin and +0.044 mV of systematic offset.

`make size` took 165.6 s on 8 threads and 624.1 s on one at commit 2d0e16f (`doc/bench/noise_grid.sh`, timings in `doc/bench/noise_grid.md`).
It is not part of CI; `make verify`, which CI runs, takes a few seconds.
The whole signoff run with the tia's decks and four faults took 1,153 s on 2 cores at commit 63556c6 (`time taskset -c 0,1 signoff run signoff/tia.toml`: spec 589 s for 260 decks, faults 563 s), and 460 s on 8 cores on the tree just before it (spec 172 s, faults 287 s).
The whole of `.ci/run` on a clean clone of commit 351e851, pinned to 2 cores (`taskset -c 0,1`, with an empty HOME, while other runs used the other six cores), took 1,853 s: 31 minutes, of which signoff's spec stage took 700 s and its faults 633 s.
With issue 10's decks (30 tia_noise, 40 tia_offset and 30 tia_startup runs) and seven faults, `.ci/run` on a clean clone of commit 2345f79, pinned to 2 cores as above, took 2,726 s (45 minutes), of which signoff's spec stage took 1,042 s and its faults 1,130 s, and ended in SIGNOFF PASS. That is inside the 60 minutes of design review R14 with 15 minutes to spare. The faults stage re-simulates each fault's row at all 30 points, so each further fault on a tia row costs about as much as its bench's share of the spec stage; the reduced netlists of `make rc` are the next lever if that margin runs out.

## CI on 2 cores with the reduced netlists

On the full netlists, `.ci/run` on a clean clone of commit c7b0f6f, pinned to 2 cores, spent 647 s in `make char` and 2,873 s in signoff's spec stage alone, and its faults stage was stopped unfinished; from the stages measured the whole run comes to about 100 minutes.
The first run on the reduced netlists (commit fc7f566, the same setting) took 3,704 s: char 687 s, test 91 s, `make rc_repeat` 59 s, `signoff/tia.toml` 1,371 s (spec 768 s, faults 600 s), `signoff/tia_crossings.toml` 329 s, a configuration that ran rf_short and mim_open whole on signoff's own extraction 868 s until it was stopped, and `make compare` 287 s.
With that configuration replaced by `make layout_faults` and char's cut models, commit f67872e took 2,595 s on 2 cores:

| step | time |
|---|---|
| `make char` | 417 s |
| `make test` | 88 s |
| `make gen`, `make rings`, `make verify` | 8 s |
| `make rc` | 27 s |
| `signoff run signoff/tia.toml`: drc, lvs, pex, lef | about 1 minute |
| its spec stage, 390 decks | 744 s |
| its faults stage, 8 faults | 683 s |
| `signoff run signoff/tia_crossings.toml`, 57 decks | 244 s |
| `make layout_faults` | 139 s |
| `make compare`, 16 decks on the full netlists | 244 s |
| whole run | 2,595 s (43 minutes) |

Since commit e8fb4d7 `make layout_faults` judges mim_open at all 30 points of the phase margin row, and it took 478 s and 488 s on 2 cores against 157 s for the one-point version run the same way (`taskset -c 2,3`, with other runs on the other cores). That adds about 330 s, which would bring the run of f67872e to about 2,920 s (49 minutes).
Every tia deck still spends about 3 s of a core while ngspice expands the kit's subcircuit for each of the tia's 310 devices (0.14 s for a one-device netlist with the same header), which is now the largest share of the spec stage.
On all 8 cores, the same commit took 1,197 s: char 117 s, test 52 s, `make rc` 24 s, `signoff/tia.toml` 687 s (spec 232 s, faults 453 s), the crossings 101 s, `make layout_faults` 125 s and `make compare` 84 s. The faults stage gains least from more cores, because each fault builds hoy and extracts its own layout before its 30 runs.

## The supply benches

tia_psrr adds 30 decks and tia_step 15 to the spec stage of `signoff/tia.toml`, on the reduced netlists. Each deck was run once more on one core in its run folder of `signoff sim signoff/tia.toml tia_psrr tia_step` at commit 0bed66e (`taskset -c N ngspice -b run.sp` on cores 5 to 7, with signoff's start-up file, while other runs loaded the machine):

| deck | one core | all its points |
|---|---|---|
| tia_psrr | 2.5 s to 3.6 s, 3.1 s on average | 93 s for 30 |
| tia_step | 7.3 s to 10.1 s, 9.1 s on average | 136 s for 15 |
| both | | 229 s, about 115 s on 2 cores |

The two rows are stretch rows, so no fault and no configuration but `signoff/tia.toml` runs them, and `make compare` leaves them out. tia_step runs 150 us, the shortest that its settling allows (The read-out cell, Supply rejection).
