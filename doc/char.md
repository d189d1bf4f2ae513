# Device characterisation

`hoy char` runs ngspice on the kit's own models and writes the tables that the sizer reads: operating points and gate capacitances of the two 5 V MOS devices, their noise, and the spreads of res_high_po and cap_mim_m3_1.
The models are the continuous files of the kit's combined library, included directly for each corner, which loads in about 0.2 s where the library's `.lib` sections take about 7 s.
A test runs the same pfet operating point both ways and gets the same current to 1e-9.

```sh
hoy char --dev nfet_g5v0d10v5,pfet_g5v0d10v5 --temps -40,27,125 --corners tt,ss,ff,sf,fs
```

| option | meaning | default |
|---|---|---|
| `--dev` | devices, comma separated | none, must be given |
| `--temps` | temperatures in C, from -40 to 125 | `-40,27,125` |
| `--corners` | process corners | `tt,ss,ff,sf,fs` |
| `--widths` | MOS finger widths in um | `5,10` |
| `--jobs` | ngspice runs at a time, one thread each | one a core |
| `--out` | table folder | `build/char` |
| `--run-dir` | worker folders (`char-1`, `char-2`, ...) | `build/run` |

Every argument is checked before the first run, and a bad one stops the command with the option and the value at fault.
Each worker keeps its decks, logs, data and model cut in its own folder, and a failed run stops the pool and names that deck and log.
The tables are written only after every run has passed, in a fixed order, so one worker and eight write the same bytes.

Resistors and capacitors take the corner that the specification pairs with the process corner: high R and C at ss, low at ff, and nominal at tt, sf and fs.
The crossed pairings belong to the corner-crossing study.

The figures quoted below come from `hoy char --dev nfet_g5v0d10v5,pfet_g5v0d10v5,res_high_po,cap_mim_m3_1` (what `make char` runs) at commit 1330e5f, read from its tables with pandas, unless a test or another run is named.

## MOS tables

Each device gets a folder with two tables for every corner and temperature (`tt_27c.csv`, `ss_-40c.csv`, and a `_noise` table beside each), `bins.csv` and `bin_steps.csv`.
One finger is simulated at a time, source grounded, and every current, conductance and capacitance is divided by the finger width.
For the pfet the biases are applied negative and tabulated as magnitudes.

| axis | points |
|---|---|
| W (um) | 5 and 10, the ota's finger widths |
| L (um) | 0.5, 0.55, 0.59, 0.61, 0.7, 0.79, 0.81, 0.9, 0.99, 1.01, 1.5, 1.99, 2.01, 3, 3.99, 4.01, 6, 7.99, 8.01, 14, 20 |
| VDS (V) | 0.1, 0.3, 0.6, 1.0, 1.65 |
| VSB (V) | 0, 0.2, 0.4, 0.8 |
| VGS (V) | 0 to 3.3 in 10 mV steps |

Each (VDS, VSB) pair is an instance of its own, so one DC sweep of the gate gives a whole length.

| column | unit | content |
|---|---|---|
| `id_a_um` | A/um | channel current |
| `gm_s_um`, `gds_s_um`, `gmb_s_um` | S/um | small-signal conductances at the terminals |
| `cgg_f_um`, `cgs_f_um`, `cgd_f_um` | F/um | gate capacitances at the terminals, with overlap |
| `vth_v`, `vdsat_v` | V | threshold and saturation voltage |
| `isub_a_um` | A/um | impact-ionisation current from drain to body |

BSIM4's operating-point `cgg` is the intrinsic part only.
The overlap capacitances (`cgso`, `cgdo`, `cgbo` at the bias point) are added, so `cgg_f_um` is what an AC run sees at the gate (design review R20).
The drain terminal carries `isub` on top of ID, 0.26 % of it for the pfet at VGS = 1.2 V, VDS = 1 V, VSB = 0.4 V.

BSIM4 reports its conductances and capacitances at the device's internal nodes, behind the kit's source and drain diffusion resistance (sheet resistance times NRS and NRD).
At full drive on the shortest gate the internal gm stands 1.4 % (nfet) and 3.3 % (pfet) above what the terminals see (a plain deck at W = 10 um, L = 0.5 um, VGS = 3.3 V, VDS = 1.65 V, tt, 27 C, comparing BSIM4's gm with a central difference of the source current), so char converts every one of them to the terminals.
Rs and Rd are read from the drop between the applied and the internal VGS and VDS at the sweep's largest current, and are listed in `bins.csv`.

| finger | nfet Rs = Rd | pfet Rs = Rd |
|---|---|---|
| 5 um | 12.9 Ohm | 43.7 Ohm |
| 10 um | 6.3 Ohm | 21.4 Ohm |

gm, gds and gmb are divided by 1 + (gm + gmb) Rs + gds (Rs + Rd), and the capacitances move by the share of the signal that the drops take from the internal source and drain.
The tests compare these with central differences of the source current and with AC gate currents of a plain deck, and agree to 2e-5, at full drive as well.

## Noise tables

The drain current's noise is read through a 1 Ohm current-controlled source in a `.noise` run, on a grid of VGS from 0.2 V to 3.3 V in 0.1 V steps at VDS = 1.0 V and 1.65 V with VSB = 0.
A point is taken only in saturation (VDS at least VDSAT + 0.1 V, from the DC sweep) and above 100 pA/um.
For a fully-on nfet_g5v0d10v5 (VGS = 3.3 V, VDS = 0.1 V) the white part comes out negative, and ngspice prints -nan for its density from 1 MHz up (a plain deck at L = 1 um, tt, 27 C).
Any non-finite or negative density is an error that names the deck and the bias point.

The density is read at 10 Hz and 10 kHz and split into a white part and a flicker part falling as 1/f^ef, where ef is the model's own exponent (0.89 for the nfet, 0.88 for the pfet), so the split is exact for BSIM4's flicker model.
Higher frequencies would not do, because the noise of BSIM4's body resistors reaches the drain through the device capacitances and rises as f^2 above about 100 kHz.
At 10 kHz it is far below the flicker part, while an earlier char run that split at 1 kHz and 10 MHz read it as negative flicker noise for a pfet of L = 20 um at tt, 125 C.

| column | unit | content |
|---|---|---|
| `thermal_a2_hz_um` | A^2/Hz per um | white drain current noise |
| `flicker_1hz_a2_hz_um` | A^2/Hz per um | flicker part at 1 Hz, falling as 1/f^`flicker_exponent` |
| `gamma` | | thermal / (4 k T gm) |

The white part is the noise at the drain terminal, so it is the channel's thermal noise plus that of the series resistors, which adds about 0.06 % at the point that the tests compare with ngspice's own list of noise sources.
gamma uses the terminal gm from the same run.

What the kit's models give, over every corner, temperature and width:

| device | gm/ID 15 to 40 | gm/ID 8 to 15 | gm/ID 3 to 8 | gm/ID under 3 |
|---|---|---|---|---|
| nfet_g5v0d10v5 | gamma 0.62 to 1.52 | 0.66 to 1.56 | 0.93 to 1.57 | 1.04 to 21.5 |
| pfet_g5v0d10v5 | 0.29 to 0.57 | 0.31 to 0.64 | 0.41 to 0.64 | 0.34 to 1.09 |

In weak inversion the nfet sits near the textbook n/2 (0.71 against 0.72 at L = 1.01 um, VGS = 0.6 V, a test).
The nfet's gamma at 94 nA/um, L = 1 um, tt, 27 C is 0.98, where the plan read about 0.96 (design review R3).
The kit's pfet gives only 0.28 to 0.46 times the shot noise 2 q ID where gm/ID is above 18, below what weak-inversion theory allows, so a sizer that trusts it will find the PMOS mirror quieter than it is.
The nfet's gamma climbs to 7 to 21 at the shortest lengths at full gate drive, far above the long-channel 2/3.

## Passive tables

`res_high_po.csv` has one row for every corner, temperature and allowed width (0.35, 0.69, 1.41, 2.85 and 5.73 um).
Resistors of 10, 40 and 160 um are fitted to R = rsh L / W + head with the drawn sizes, so `head_ohm` also holds the body's length offset.
`rsh_over_27c` is the body's drift against 27 C.
`cap_mim_m3_1.csv` has C = area W L + perimeter 2 (W + L) + corner, fitted through three capacitors of different shape, with `c_area_over_27c` likewise.
The kit's MiM model has no temperature coefficient, so the capacitor's ratio is 1 at every temperature.

At 1.41 um, against tt and 27 C:

| point | rsh | C per area | R C |
|---|---|---|---|
| ff, -40 C, low R and C | x0.835 | x0.890 | x0.743 |
| ff, 125 C | x0.912 | x0.890 | x0.812 |
| ss, -40 C | x1.097 | x1.115 | x1.224 |
| ss, 125 C, high R and C | x1.199 | x1.115 | x1.337 |

The plan's budgets assumed x0.82 to x1.20 for Rf and x0.73 to x1.33 for Rf Cf.
The narrowest resistor (0.35 um) spreads less (x0.857 to x1.169), because its width offset weighs more.

## Bin edges

The kit bins both devices at L = 0.6, 0.8, 1, 2, 4 and 8 um, and in W at edges that differ between the two (the nfet's 5 um finger sits in its 3 to 5 um bin, the pfet's in its 3 to 7 um bin).
The tables show the steps as they are.
A length or width exactly on an edge takes the shorter or narrower bin, so L = 2 um uses the 1 to 2 um bin.
`bin_steps.csv` compares the points 10 nm either side of every length edge at VGS = 1.5 V, VDS = 1.65 V, VSB = 0, for each width.
The length change alone moves ID by `length_step_pct`, so a step is the difference between that and `id_step_pct`.

At W = 10 um, tt, 27 C:

| edge (um) | nfet Vth step (mV) | nfet ID step beyond 1/L (%) | pfet Vth step (mV) | pfet ID step beyond 1/L (%) |
|---|---|---|---|---|
| 0.6 | -0.84 | -1.41 | 2.33 | -1.56 |
| 0.8 | -0.84 | -0.35 | 2.03 | -1.09 |
| 1 | -0.75 | -0.29 | 1.53 | -0.76 |
| 2 | -0.06 | -0.01 | 0.00 | -0.15 |
| 4 | -0.03 | 0.00 | -0.01 | -0.05 |
| 8 | -0.01 | -0.01 | 0.01 | -0.01 |

Over every corner, temperature and both widths, the steps below 1 um reach 3.3 mV and 2.7 % for the nfet and 4.9 mV and 3.5 % for the pfet.
From 2 um up they stay within 0.65 mV and 0.25 %.
So a gate between 0.5 and 1 um is best sized on its own bin's points, and the sizer must not interpolate across an edge there.

The finger width matters more than the length bins for the pfet.
At L = 2.01 um, VGS = 1.2 V, VDS = 1 V and tt, 27 C, its current per um is 7.9 % higher on a 5 um finger than on a 10 um one, while the nfet's is the same to 0.1 %.
So char sweeps the finger widths that the cells are drawn with (`--widths`), and the sizer should keep to them.

## Model cut

A MOS job's two decks do not include the whole models_fet.spice.
ngspice parses all 2 MB of that file for every deck, and it copies every model card of a device's subcircuit (56 bins for the nfet, 49 for the pfet) for each instance, so loading took more than half of a DC deck with its 20 instances.
Instead, char cuts the device's own subcircuit out of the file, keeps only the cards whose bin holds the job's W and L, and writes the result as `models.spice` beside the decks.
ngspice counts a size within 1 nm of a bin limit as inside the bin and decides between two such bins by their order, so the cut keeps every card within 2 nm of the size, in the kit's order.
For example, a 10 um nfet finger of L = 1.0005 um keeps nhv_model.18 and nhv_model.19, and ngspice takes nhv_model.19 from the cut as it does from the whole file.

The cut prints the same digits as the whole file, and `make char` writes the same bytes with it.
A subcircuit that cannot be cut (no `.ends`, a card without readable bin limits, or no card that holds the size) stops the job with the kit file and the card or size named.

We also tried putting all 21 lengths of one corner, temperature and width into one DC deck and one noise run, so that the models would be loaded once for the 21.
That was slower, because ngspice's parse and its saved `@` vectors cost more than in proportion to the instance count (36 s for the 420-instance DC deck against 12 s for 21 decks of 20 instances).
It also changed the DC results, since all instances of a deck share the Newton iterations, which moved `isub` by up to 1.4e-5 of its value.

## Checks

| test in `tests/char.rs` | compares | agreement |
|---|---|---|
| `nfet_table_point_with_body_bias_matches_an_operating_point`, the pfet's, and `pfet_table_point_at_full_drive_is_taken_at_the_terminals` | one table point (VSB = 0.4 V, and full drive at L = 0.5 um) with a plain deck: ID from the source current, gm, gds and gmb from central differences, Cgg, Cgs and Cgd from AC gate currents, Vth and VDSAT | within 2e-5 |
| `nfet_noise_split_matches_the_kits_noise_sources`, and the pfet's | the split at one point with ngspice's own channel and flicker terms, and 4 k T gamma gm (T worked out in the test) with the channel term | within 0.07 % |
| `weak_inversion_nfet_noise_is_near_shot_noise` | gamma at a weak-inversion point with n/2, n = 1 + gmb/gm | limit 25 %, 1.4 % off |
| `passives_match_the_kits_formulas` | rsh, head, area, perimeter and corner terms, and the 27 C ratio, with the kit's formulas worked by hand | within 1e-4 |
| `header_matches_the_kits_lib_section` | our corner files with the kit's `.lib ss` | 1e-9 |
| `fully_on_nfet_noise_fails_naming_deck_and_bias` | the noise at VGS = 3.3 V, VDS = 0.1 V must fail | fails as required |
| `one_worker_and_three_write_identical_tables_that_pandas_reads` | bytes of two runs, and pandas reading every table | identical |
| `subcircuit_cut_prints_what_the_whole_model_file_prints` | an operating point and its bin with the model cut and with the whole models_fet.spice, inside a bin and on and beside bin edges | identical |

## Run time

Both MOS devices at three temperatures, five corners and both widths make 1260 jobs of a DC sweep and a noise run each.
On this 8-core machine, with the binary of commit 1330e5f and an empty output folder, one run at a time:

| `--jobs` | wall time | CPU time | speed-up |
|---|---|---|---|
| 1 | 666.5 s | 582.5 s | 1 |
| 2 | 349.1 s | 609.4 s | 1.91 |
| 4 | 152.1 s | 525.5 s | 4.38 |
| 8 | 80.6 s | 537.4 s | 8.27 |

Each line is `/usr/bin/time hoy char --dev nfet_g5v0d10v5,pfet_g5v0d10v5 --temps -40,27,125 --corners tt,ss,ff,sf,fs --widths 5,10 --jobs N`.
A speed-up above N shows how much the machine's own state moves these figures.
The same benchmark at commit 803aeef, with other light work on the machine, gave 600.1, 354.8, 193.8 and 109.7 s, so a single figure is good to about 25 %.
The passives take 0.1 s for all corners and temperatures, and the tables of a whole `make char` fill 1.2 GB under `build/char/`, which is never committed.

The figures above were taken before the model cut.
With it, `hoy char --dev nfet_g5v0d10v5,pfet_g5v0d10v5,res_high_po,cap_mim_m3_1 --jobs 2` pinned to two cores (`taskset -c 6,7`, while sign-off runs used the other six) took 305 s, 276 s and 254 s in three runs, where the same command without the cut took 661 s.
A DC deck now takes about 0.2 s of CPU and a noise deck about 0.05 s, against 0.5 s and 0.2 s.
`doc/bench/compare_char.py REFERENCE NEW` compares two table folders file by file and gives the largest difference of any number, and it found all 66 files written with the cut byte-identical to those written without it.
