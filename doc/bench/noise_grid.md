# Noise grid benchmark

The first step of the sizer's search sweeps the input pair over 6 lengths and 24 finger counts and keeps the quietest pair at each length.
We ran that same grid through the sizer's continuous model and through ngspice on the `predict_noise` bench, one design variant per point, and timed both.
The ngspice figures also give the model's error on the input-referred noise over the whole grid.

## Setup

Every variant is `designs/tia.toml` with M1, M2 and the dummy MDP at the point's L, and M1 and M2 at the point's finger count.
The finger W stays at 10 um and MDP keeps its 4 fingers.
Everything else (the 50 uA tail, the mirror, the second stage, Rf, Cf, Cc and Rz) is as in the design file of that commit.

| quantity | values |
|---|---|
| L (um) | 0.9, 1, 1.5, 2, 3, 4 |
| fingers per side | 4 to 96 in steps of 4 |
| points | 144 |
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
doc/bench/noise_grid.sh build/char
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

The examples' own tests run with `make test`, which passes `--examples` to cargo, because a plain `cargo test` builds examples without running their tests.

## Times

The run below was made at commit 2d0e16f on an 8-core machine that other jobs were using at the same time.
The load average was 1.8 at the start, 1.5 before `hoy size --jobs 1`, 1.0 before `--jobs 8` and 4.5 at the end.
Every wall time is one sample, and the cached model pass, the shortest, is the least reliable.

| what | wall time | per point |
|---|---|---|
| model, first pass (tables read, fits made) | 2.178 s | 15.1 ms |
| model, second pass | 14.3 ms | 99 us |
| ngspice, time in `bench::simulate` | 33.41 s | 232 ms |
| ngspice loop with `hoy gen` and process starts | 38.14 s | 265 ms |
| `hoy size`, 1 thread | 624.1 s | |
| `hoy size`, 8 threads | 165.6 s | |

Per point, ngspice took about 2,300 times as long as the model once the fits were made (33.41 s against 14.3 ms), and 15 times as long against the first pass, which carries the one-off reading of the tables.
The model's pass grew from 2.7 ms to 14.3 ms between the two versions, because its noise now goes through the whole small-signal model at each frequency.

`hoy size` evaluated 1,533,744 candidates in its three searches, and each search was followed by the five prediction benches.
With 8 threads it ran 3.8 times as fast as with one, and it wrote the same design file both times, which was also the `designs/tia.toml` committed at 2d0e16f.

## Model error

The error is the model's figure over ngspice's, minus one.

| | value |
|---|---|
| points | 144 |
| rms error | 8.23 % |
| mean error | +7.04 % |
| largest error | +17.5 % at L = 4 um, 36 fingers |
| points beyond the 20 % tolerance of `hoy verify` | 0 |

The model reads high at all but one point (L = 4 um, 4 fingers, -0.4 %), so it errs on the side of more noise.

| L (um) | fingers | model (nA) | ngspice (nA) | error |
|---|---|---|---|---|
| 0.9 | 4 | 4.734 | 4.597 | +3.0 % |
| 0.9 | 24 | 3.995 | 3.780 | +5.7 % |
| 1 | 24 | 4.118 | 3.867 | +6.5 % |
| 1 | 96 | 5.071 | 4.987 | +1.7 % |
| 2 | 20 | 5.020 | 4.532 | +10.8 % |
| 2 | 96 | 7.023 | 6.769 | +3.8 % |
| 4 | 36 | 8.016 | 6.821 | +17.5 % |
| 4 | 96 | 11.334 | 10.678 | +6.1 % |

L = 1 um with 24 fingers is the pair of the design committed at 2d0e16f.

| L (um) | quietest, model | quietest, ngspice |
|---|---|---|
| 0.9 | 20 fingers, 3.995 nA | 20 fingers, 3.779 nA |
| 1 | 20 fingers, 4.111 nA | 20 fingers, 3.864 nA |
| 1.5 | 28 fingers, 4.495 nA | 20 fingers, 4.187 nA |
| 2 | 16 fingers, 4.994 nA | 20 fingers, 4.532 nA |
| 3 | 12 fingers, 5.780 nA | 16 fingers, 5.258 nA |
| 4 | 8 fingers, 6.433 nA | 12 fingers, 5.945 nA |

The search judges noise at ss, 125 C, 3 V, not at this point, so this table shows the trend rather than the pairs that the search keeps.

A first version of the model lumped the pair's capacitance with Cpar in the noise integral. At commit b77182e, over 8 lengths from 0.5 um, it read the noise up to 35.6 % low (at L = 2 um, 96 fingers), with an rms error of 20.4 % and 86 of 192 points beyond the 20 % tolerance. Taking the noise through the whole small-signal model, where M1's Cgd is multiplied by the mirror node, removed that shortfall.
