# Run time

CI must end within 55 minutes on 2 cores, with about 600 ngspice decks a landing once the read-out is complete (design review R14 allows 60).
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
