# Noise grid benchmark

The first step of the sizer's search sweeps the input pair over 8 lengths and 24 finger counts and keeps the quietest pair at each length.
We ran that same grid through the sizer's continuous model and through ngspice on the `predict_noise` bench, one design variant per point, and timed both.
The ngspice figures also give the model's error on the input-referred noise over the whole grid.

## Setup

Every variant is `designs/tia.toml` with M1, M2 and the dummy MDP at the point's L, and M1 and M2 at the point's finger count.
The finger W stays at 10 um and MDP keeps its 4 fingers.
Everything else (the 80 uA tail, the mirror, the second stage, Rf, Cf, Cc and Rz) is as in the design file.

| quantity | values |
|---|---|
| L (um) | 0.5, 0.7, 0.9, 1, 1.5, 2, 3, 4 |
| fingers per side | 4 to 96 in steps of 4 |
| points | 192 |
| operating point | tt, 27 C, 3.3 V, nominal R and C |
| Cpar | 2.5 pF |
| noise band | 200 kHz to 10 MHz |

The model side (`examples/noise_grid.rs`) calls `Sizer::figures` without the loop, as the search does, with no margins and no corrections.
It makes two passes over the grid in one process on one thread.
The first pass includes reading the tables and making the fits, which `hoy size` also does once per run.
In the second pass the fits are cached, so it shows the cost of the model alone.

The ngspice side (`examples/noise_spice.rs`) calls `bench::simulate` with one worker on the netlists that `hoy gen` wrote for the variant, so the deck is the same one that `hoy verify` builds.
Before it runs, it checks that M1, M2 and MDP in the variant carry the point's sizes.
One ngspice process runs at a time, with `num_threads=1` and `OMP_NUM_THREADS=1`.
Note that ngspice runs the whole deck at every point, which holds an operating point, the in-band sweep of 981 frequencies, the 1 MHz point and a 351-frequency sweep of the noise on IN.
The model computes every figure but the loop's at each point, so neither side is trimmed to the one number we compare.

## Running it

```
export PDK_ROOT=/opt/pdk
doc/bench/noise_grid.sh /work/main/build/char
```

The argument is the folder of the char tables.
The script builds hoy and both examples, writes everything under `build/bench/`, and ends by printing `build/bench/summary.txt`.
It runs these commands in order, where L, F and J stand for the point's length, its finger count and the thread count:

```
target/release/examples/noise_grid TABLES > build/bench/model.csv
target/release/hoy gen tia --design build/bench/grid/lL_fF/tia.toml --out build/bench/grid/lL_fF
target/release/examples/noise_spice build/bench/grid/lL_fF/tia.toml build/bench/grid/lL_fF build/bench/run L F
target/release/examples/noise_grid compare build/bench/model.csv build/bench/spice.csv
target/release/hoy size tia specs/qpc_readout.toml --cpar 2.5p --tables TABLES --design build/bench/tia-J.toml --out build/bench/size-J --jobs J
```

The second and third lines run once per point, in the order of `model.csv`, and the GDS and LEF that `hoy gen` also writes are deleted at once.
The last line runs with J = 1 and then J = 8.
The points for ngspice are read from `model.csv`, so both sides always cover the same grid, and the comparison fails if a point is missing on either side.

| file in build/bench | contents |
|---|---|
| model.csv | l_um, fingers, model_a, and the two pass times |
| spice.csv | l_um, fingers, spice_a, and the seconds spent in `bench::simulate` |
| compare.csv | both figures and the error at every point, and the summary |
| summary.txt | commit, load averages, times and the error summary |
| size-1, size-8, tia-1.toml, tia-8.toml | report and design of `hoy size` at 1 and 8 threads |

The examples' own tests run with `cargo test --release --example noise_grid --example noise_spice`, because a plain `cargo test` builds examples without running their tests.

## Times

The run below was made at commit b77182e on an 8-core AMD EPYC machine that other jobs were using at the same time.
The load average was 5.9 at the start, 5.2 before `hoy size --jobs 1`, 4.0 before `--jobs 8` and 8.1 at the end.
Every wall time is therefore inflated by an unknown amount, and the 2.7 ms model pass is the least reliable figure of all.

| what | wall time | per point |
|---|---|---|
| model, first pass (tables read, fits made) | 2.756 s | 14.4 ms |
| model, second pass | 2.72 ms | 14.2 us |
| ngspice, time in `bench::simulate` | 46.91 s | 244 ms (158 ms to 386 ms) |
| ngspice loop with `hoy gen` and process starts | 53.31 s | 278 ms |
| `hoy size`, 1 thread | 824.4 s | |
| `hoy size`, 8 threads | 235.7 s | |

Per point, ngspice took about 17,000 times as long as the model once the fits were made (46.91 s against 2.72 ms).
Against the first pass, which carries the one-off reading of the tables, the ratio is 17.

`hoy size` evaluated 1,572,064 candidates in its three searches, and each search was followed by the five prediction benches.
With 8 threads it ran 3.5 times as fast as with one, and it wrote the same design file both times.
It chose L = 1.5 um with 40 fingers and gave up phase margin (-40.8 % at ff, 125 C), with power also over its limit.
That outcome belongs to the sizer and does not change the times above.

## Model error

The error is the model's figure over ngspice's, minus one.

| | value |
|---|---|
| points | 192 |
| rms error | 20.4 % |
| mean error | -17.2 % |
| largest error | -35.6 % at L = 2 um, 96 fingers |
| points beyond the 20 % tolerance of `hoy verify` | 86 |

The model reads low at all but 7 points, and the shortfall grows with the finger count at every length.
Up to 12 fingers it stays within 8 %, while at 96 fingers it is 31.8 % to 35.6 % low, whatever the length.
The 7 points where it reads high lie at 0.9 um to 1.5 um with 8 to 16 fingers, by 1.3 % at most.

| L (um) | fingers | model (nA) | ngspice (nA) | error |
|---|---|---|---|---|
| 0.5 | 4 | 4.051 | 4.207 | -3.7 % |
| 0.5 | 20 | 2.951 | 3.119 | -5.4 % |
| 0.5 | 96 | 3.067 | 4.677 | -34.4 % |
| 1 | 8 | 3.507 | 3.498 | +0.2 % |
| 1.5 | 40 | 3.367 | 3.874 | -13.1 % |
| 2 | 20 | 3.720 | 3.850 | -3.4 % |
| 2 | 96 | 4.251 | 6.601 | -35.6 % |
| 4 | 4 | 5.290 | 5.667 | -6.7 % |
| 4 | 96 | 6.992 | 10.310 | -32.2 % |

L = 2 um with 20 fingers is the hand-written design, and L = 1.5 um with 40 fingers is the pair that `hoy size` chose in this run.

Because the error grows with width, the model finds the quietest pair at more fingers than ngspice does at every length but 4 um.

| L (um) | quietest, model | quietest, ngspice |
|---|---|---|
| 0.5 | 36 fingers, 2.873 nA | 20 fingers, 3.119 nA |
| 0.7 | 40 fingers, 2.835 nA | 20 fingers, 3.066 nA |
| 0.9 | 36 fingers, 3.041 nA | 20 fingers, 3.167 nA |
| 1 | 32 fingers, 3.129 nA | 20 fingers, 3.238 nA |
| 1.5 | 48 fingers, 3.356 nA | 20 fingers, 3.534 nA |
| 2 | 24 fingers, 3.716 nA | 16 fingers, 3.830 nA |
| 3 | 16 fingers, 4.236 nA | 12 fingers, 4.473 nA |
| 4 | 12 fingers, 4.669 nA | 12 fingers, 5.055 nA |

The search judges noise at ss, 125 C, 3 V, not at this point, so this table shows the trend rather than the pairs that the search keeps.
