# The read-out cell

The tia cell is the whole read-out: the ota holds IN at VREF, Rf and Cf feed OUT back to IN, and the bias cell gives the ota its two currents and VREF.
FB, the output end of Rf and Cf, is a port of its own, so that a loop probe can sit between OUT and FB. Every bench but `tia_loop` ties FB to OUT, and a user must join them outside the cell.
The cell is written by `hoy size` into `designs/tia.toml` and drawn by `hoy gen` (`src/layout/tia.rs`).

| port | direction | description |
|---|---|---|
| IN | input | QPC current input, held at VREF |
| OUT | output | VREF plus the input current times Rf |
| FB | input | output end of Rf and Cf, joined to OUT outside the cell |
| VREF | output | input common-mode reference, for gates only (about 1.36 MOhm) |
| VDD | supply | 3.0 V to 3.6 V |
| VSS | supply | ground and substrate |

| element | value |
|---|---|
| ota, bias | as in `doc/ota.md` and `doc/bias.md` |
| Rf | 20 res_high_po segments of 1.41 x 11.82 um, 60.0 kOhm at tt, 27 C |
| Cf | cap_mim_m3_1, 10.805 um square, 0.247 pF at tt, 27 C |

Rf is 60 kOhm rather than the plan's 100 kOhm, which trades Rf against GBW as the power budget allows (see the phase margin below).

## Layout

The ota and the bias cell are drawn as they are and copied flat into the top cell, the ota at the origin and the bias 2 um to its right, with their top edges level so that every pin of both is a met1 trunk end at one height.
Above them run eight met2 tracks, one a net (VSS and VDD 2 um wide, then IB, IB2, VREF, IN, OUT and FB), and each pin's trunk is carried up to its track with via1 there.
Rf (20 straight res_high_po segments in series) and Cf sit above the tracks, and their exits drop to the IN and FB tracks on met1 risers.
The six ports are their whole met2 tracks, and SU keeps the bias cell's label in the top cell.
The cell is 137.93 um by 374.745 um (51,689 um2) with the cascode ota, from `make gen` at commit b7a6ebb.

![tia layout](tia_layout.png)

The picture is made by `klayout -zz -rd cell=tia -r doc/layout_picture.py` from `build/tia/tia.gds` of the same run. The ota is the short stack at the left and the bias cell the tall one at the right, with Rf and Cf above both. The large squares in the bias cell are its VREF filter's MiM capacitors and the long strips its resistors. The empty region under the ota is what the area row misses by.

## Benches

Every tia bench shares the QPC source model of `benches/qpc_source.inc`: Cpar to VSS, a noiseless 25 kOhm to a far node that is a fixed source set to the operating-point V(IN) plus 180 uV, and 1 pF on OUT.

| bench | prints |
|---|---|
| tia_op | power_w, the supply's power |
| tia_ac | zt_ohm at 100 kHz, bw_hz where the gain is 3 dB under it, and peak_db, the closed-loop peak over zt_ohm |
| tia_loop | pm_deg from Tian's probe between OUT and FB, read from the unwrapped loop phase, and fc_hz |
| tia_noise | in_rms_a, the noise on OUT referred to the input current through the transimpedance at each frequency, from 200 kHz to 10 MHz, and vin_rms_v, the noise on IN from 1 kHz to 10 GHz |
| tia_offset | vin_vref_v, V(IN) minus VREF at the operating point of one mismatch sample |
| tia_startup | vref_fast_v and su_v 200 us after a 10 us supply ramp from 0 V, vref_slow_v 2 ms after the start of a 1 ms ramp, and IB2 after each ramp (ib2_fast_a, ib2_slow_a) over its value from an op at the final supply (ib2_fast_ratio, ib2_slow_ratio) |

## Results

From the `signoff run signoff/tia.toml` of `.ci/run` on a clean clone of commit 2345f79, on the netlists extracted with R and C, at all 30 points (ss with high R and C, ff with low ones):

| row | worst | where | limit | margin |
|---|---|---|---|---|
| bandwidth | 10.28 MHz | ss, 125 C, 3.0 V | at least 10 MHz | 2.8 % |
| transimpedance | 51.4 kOhm | ff, -40 C, 3.0 V | at least 20 kOhm | 157 % |
| phase_margin | 45.24 degrees | ff, 27 C, 3.0 V | at least 45 degrees | 0.5 % |
| power | 0.969 mW | ff, 125 C, 3.6 V | at most 1 mW | 3.1 % |
| startup | 1.6009 V | fs, 125 C, 3.6 V | 1.2 V to 1.8 V | 0.199 V |
| startup_slow_ramp | 1.6009 V | fs, 125 C, 3.6 V | 1.2 V to 1.8 V | 0.199 V |
| startup_release | 41.5 mV | ff, -40 C, 3.6 V | at most 0.3 V | 0.258 V |
| ib2_operating (own) | 9.09 uA to 11.79 uA | least at ss, -40 C, 3.0 V | 8 uA to 13 uA | 1.09 uA |
| ib2_after_fast_ramp (own) | 1.00044 | ff, -40 C, 3.6 V | 0.98 to 1.02 | 0.0196 |
| ib2_after_slow_ramp (own) | 0.99996 | fs, -40 C, 3.6 V | 0.98 to 1.02 | 0.0200 |
| ota_dc_gain | 65.9 dB | ff, 125 C, 3.0 V | at least 62 dB | 3.9 dB |
| phase_margin_20p (stretch) | 22.2 degrees | ff, 27 C, 3.0 V | at least 45 degrees, missed at every point as design review R12 expects | |
| area (stretch) | 54,319 um2 | | at most 50,000 um2, missed | |
| input_noise | 5.81 nA | ss, 125 C, 3.0 V | at most 6 nA | 3.1 % |
| input_node_noise | 95.7 uV | ff, 125 C, 3.0 V | at most 180 uV | 47 % |
| input_offset_sigma (stretch) | 1.70 mV sigma of 40 samples (mean 0.38 mV) | tt, 27 C, 3.3 V | at most 180 uV, missed | |

Every binding row is met, the phase margin by a quarter of a degree and the input noise by 3.1 % at their worst points.
The input offset is the ota's own offset, which the loop puts on IN. It stays unmet until the trim release (design review R8), and until then the QPC bias must be referenced to the sensed IN level.

## The phase margin after extraction

The first drawn design (sized at 8c614fb, Rf 100 kOhm, 50 uA tail, 120 uA second stage) met every row on the schematic, and after extraction its phase margin fell to 41.76 degrees at ff, 27 C, 3.0 V and missed at all six ff points.
To find where the 4 degrees went, tia_loop was run at that point on copies of the extracted netlist with groups of wiring capacitors removed (diagnosis only, through signoff's `extracted` key on a configuration outside the project):

| netlist | phase margin |
|---|---|
| full extraction | 41.76 degrees |
| the ota's inner wiring capacitance removed | 45.66 degrees |
| only node X's removed | 44.5 degrees |
| only node N1's removed | 43.8 degrees |
| only the tail's removed | 43.0 degrees |
| the IN, OUT and FB wiring removed | 41.2 degrees |
| Rf's body capacitance (68 fF) removed | 42.2 degrees |

So the loss sat in the ota's own wiring on X, N1 and the tail, which the sizer's model did not hold. These attempts followed, each sized by `make size` and the last three judged by `signoff run`:

1. **A wiring allowance in the sizer, Rf at 100 kOhm.** The loop model carries each node's wiring capacitance, fitted to Magic's extraction of the generated ota (`doc/size.md`), and the sizer's ngspice rounds take their corrections at each row's hardest point as well as at tt. On the design of 8c614fb the allowance on X, N1 and the tail costs 4.0 degrees in the model, against the 3.9 that extraction cost. With it, no design within 1 mW met the phase margin: the least power that met every other row was 1.177 mW (80 uA tail, 150 uA second stage), so `hoy size` gave up the power row.
2. **A shorter ota wiring.** Three changes to the row and channel generators were tried on copies and extracted, on the design of 8c614fb: met1 columns cut back to the bus lanes (X 89.2 to 79.2 fF, N1 68.8 to 59.2 fF, the tail 122.2 to 101.4 fF), the buses spread over the finger width (X 83.1, N1 62.5, the tail 119.0 fF), and the channel's trunks 1.5 um apart instead of 0.3 um (no change, X 90.1 fF). Most of the wiring is the columns and buses of the pair's own fingers, and each change is worth under a degree by the model, so none was kept.
3. **Rf traded against GBW.** With Rf at 75 kOhm the sizer still gave up power by 17.8 %. At 60 kOhm it met every row at 0.932 mW, and the extracted tia then met the phase margin (46.6 degrees) but missed the bandwidth (9.69 MHz at ss, 125 C, 3.6 V) and the power (1.011 mW at ff, 125 C, 3.6 V). The allowance had no wiring across Cf (15.2 fF between IN and FB along its edge, 6 % of Cf) and no resistance in Rf's contacts (about 62 Ohm a segment), and the model's bias factors put IB2 at 10.97 uA at ff, 125 C, 3.6 V where the bias cell gives 11.45 uA.
4. **The feedback network in the allowance, and the bias cell in the rounds.** The allowance gained the capacitance across Cf and Rf's series resistance, and the rounds took IB, IB2 and the bias cell's own supply current from the bias cell simulated at each hardest point. The extracted tia met bandwidth (10.46 MHz) and power (0.969 mW), and missed the phase margin at 44.24 degrees at ff, 27 C, 3.0 V, because the margin is least at 3.0 V where the specification's points were all at 3.6 V.
5. **The 3.0 V points, and a larger nulling resistor.** The phase margin row was given ff, 27 C, 3.0 V and ff, 125 C, 3.0 V as well, and the rounds take the correction at every point of that row. With Rz at most 3 over gm6 the sizer then gave up power by 5.7 %, and with up to 5 over gm6 it chose Rz = 4 over gm6 (3.15 kOhm) and met every row. This is the design above.

On the schematic with the allowance and the bias cell, `hoy size` put the phase margin at ff, 27 C, 3.0 V at 46.4 degrees against the extracted 45.2, so the allowance still leaves about a degree to extraction there.

## Noise

The input noise is least at ff, -40 C, 3.6 V (3.84 nA) and greatest at ss, 125 C, 3.0 V (5.81 nA), where it leaves 3.1 % to the limit.
Each point's figure comes from one noise run of OUT against the input current source, and ngspice divides OUT's density by the transimpedance at each frequency before it integrates (`inoise_total`).
The band is swept linearly in 40 kHz steps, because a decade sweep stops at its last point under 10 MHz (9.57 MHz at 50 points a decade) and so loses about 9 % of the noise power, since the density rises towards the top of the band.

At ss, 125 C, 3.0 V we checked the integral once against a trapezoid sum over the referred density:

| method | in_rms_a |
|---|---|
| the bench, `inoise_total` over 246 linear points | 5.8133 nA |
| `inoise_total` over 981 linear points | 5.8087 nA |
| trapezoids over 246 or 981 linear points | 5.8072 nA |
| the draft's trapezoids over the points from 224 kHz to 10 MHz of a 20-a-decade sweep from 1 kHz | 5.8086 nA |
| `inoise_total` over a decade sweep, 50 a decade (ends at 9.57 MHz) | 5.5513 nA |

`inoise_total` takes each step's transimpedance at its upper end, so it reads about 0.1 % high at the bench's step, which is on the safe side. On a 1000-a-decade grid it returned nan, which signoff takes as no value.
The noise on IN changed by 0.05 % between 20 and 50 points a decade.

### A hand check

At tt, 27 C the budget's noise table gives 4.39 nA with this design's numbers:

| source | expression | figure |
|---|---|---|
| ota white noise through Ctot | en 2 pi Ctot sqrt((f2^3 - f1^3)/3), Ctot = 3.25 pF | 3.52 nA |
| ota white noise through Rqpc parallel Rf | en sqrt(f2 - f1) / 17.6 kOhm | 1.67 nA |
| Rf's thermal noise | sqrt(4kT (f2 - f1) / 60 kOhm) | 1.65 nA |
| ota flicker noise | the table's 0.5 to 0.8 nA, taken as 0.65 nA | 0.65 nA |
| VREF after its filter | the table's 0.5 to 1.5 nA, taken as 1.0 nA | 1.0 nA |
| sum of squares | | 4.39 nA |

The ota's input noise is en = sqrt(2 x 4kT gamma1 / gm1 x (1 + gamma3 gm3 / (gamma1 gm1))) = 9.42 nV/sqrt(Hz), with gm1 = 388.4 uS and gm3 = 179.8 uS from `build/size/report.md` and the char tables' gamma of 0.753 for the nfet at L = 0.9 um and 0.62 for the pfet at L = 1 um (tt, 27 C).
The mirror adds a factor of 1.18.
Ctot is Cpar (2.5 pF), Cf (0.247 pF), M1's gate capacitance (2.28 fF/um over 200 um, 0.457 pF) and about 50 fF of wiring on IN.

The bench gives 4.69 nA at tt, 27 C, 3.0 V, 7 % over the hand figure:

    taskset -c 2-4 signoff sim signoff/tia.toml tia_noise --corner tt --at temp=27 --at vdd=3.0 --at cpar=2.5p

### The far node on VREF

Design review R16 fixed the QPC's far node, because a far node that follows VREF hides VREF's noise and ripple from the benches.
To see the size of that effect here, `doc/review/far_node_noise.sp` is tia_noise with the far node copied from VREF plus 180 uV by a noiseless controlled source, run at tt, 27 C, 3.0 V through `signoff sim` from a configuration outside the project that adds it as a bench:

| far node | in_rms_a | vin_rms_v |
|---|---|---|
| fixed (tia_noise) | 4.687 nA | 79.10 uV |
| on VREF | 4.671 nA | 79.18 uV |

Following VREF reads the input noise 0.35 % low, so with the far node fixed, VREF's noise through the 25 kOhm adds about 0.4 nA in quadrature at this point.
A first version tied the 25 kOhm straight to VREF and read 4.79 nA and 369 uV, because the resistor then loads VREF's 1.36 MOhm output, so the study deck uses the controlled source.

## Start-up

`tia_startup` ramps VDD from 0 V in 10 us and reads VREF and SU, the start-up injector's gate, 200 us after the ramp starts.
A second run ramps VDD in 1 ms and reads VREF at 2 ms.
Before either run, an op at the final supply sets the QPC far node and gives IB2's operating value (design review R26).
The far node is held at that value from t = 0, so it feeds IN through the 25 kOhm while the supply is still low, as a user's QPC bias would.

IB2 has no current probe on the extracted netlist, so the deck holds a copy of the ota's diode MB2 (5 x 2 um, 2 fingers) at the voltage of net IB2 with a VCVS and reads the copy's current.
The copy must be changed with MB2 in `designs/tia.toml`.
Our own rows in `signoff/tia.toml` hold IB2 within 2 % of its operating value after each ramp (design review R24).
A dead Vgs/R reference would leave IB2 at its PTAT share, about 40 % of its value, which the VREF rows cannot see.

On the full rc netlist at all 30 points, at commit 593e593:

| row | figure | lowest | highest | limit | margin |
|---|---|---|---|---|---|
| startup | vref_fast_v | 1.4252 V (sf, -40 C, 3.0 V) | 1.6009 V (fs, 125 C, 3.6 V) | 1.2 V to 1.8 V | 0.199 V |
| startup_slow_ramp | vref_slow_v | 1.4252 V (sf, -40 C, 3.0 V) | 1.6009 V (fs, 125 C, 3.6 V) | 1.2 V to 1.8 V | 0.199 V |
| startup_release | su_v | 4.3 mV (ss, -40 C, 3.0 V) | 41.5 mV (ff, -40 C, 3.6 V) | at most 0.3 V | 0.258 V |
| ib2_after_fast_ramp (own) | ib2_fast_ratio | 0.99976 (fs, -40 C, 3.0 V) | 1.00044 (ff, -40 C, 3.6 V) | 0.98 to 1.02 | 0.0196 |
| ib2_after_slow_ramp (own) | ib2_slow_ratio | 0.99996 (fs, -40 C, 3.6 V) | 1.00004 (sf, -40 C, 3.0 V) | 0.98 to 1.02 | 0.0200 |

IB2's operating value runs from 9.09 uA (ss, -40 C, 3.0 V) to 11.79 uA (ff, 125 C, 3.6 V), as the bias cell alone gives it.
Both ramps end within 0.2 mV of each other on VREF at every point.

### Solver setting

With KLU at ngspice's default pivot threshold (`pivrel` 1e-3), the deck stalls on the rc netlist once the read-out settles.
From about 100 us into the fast run Newton needs over 30 iterations a step, the solution jumps by about 0.5 mV on OUT from one step to the next, and the step is cut.
The rc netlist holds wire resistors from about 3 Ohm to 1e14 Ohm, and the small pivots that the default threshold accepts lose accuracy over that range.
Sparse and a threshold of 0.1 both solve the same deck in 2 iterations a step.
So the deck sets `.options pivrel=0.1` for itself, and the other benches keep the default.

We timed the fast run alone (200 us, largest step 0.1 us) at ss, -40 C, 3.6 V on one core, on signoff's run folder with the options changed:

| solver | time | VREF at 200 us |
|---|---|---|
| KLU, pivrel 1e-3 | 30.7 s to 100 us, 57.3 s to 120 us, not at 150 us after 352 s | |
| KLU, pivrel 1e-3, `method=gear` | not at 200 us after 150 s | |
| Sparse | 46.1 s | 1.5414889 V |
| Sparse, `method=gear` | 45.6 s | 1.5414890 V |
| KLU, pivrel 0.01 | 19.0 s | 1.5414889 V |
| KLU, pivrel 0.1 | 15.4 s | 1.5414889 V |
| KLU, pivrel 1 | 32.5 s | 1.5414889 V |

The whole deck with the largest step at a 2000th of each run took 35.2 s there, and with a 1000th 18.9 s. The figures agreed within 0.05 mV on VREF and 0.004 % on IB2, so the deck bounds the step at a 1000th of each run.
One deck of the spec stage takes 19.3 s to 21.9 s on one core (`time taskset -c 7 ngspice -b run.sp` in the run folders of ss, -40 C, 3.6 V, of tt, 27 C, 3.0 V and of ff, 125 C, 3.6 V under `build/signoff/tia/spec/tia_startup`), so its 30 points add about 5 minutes to the spec stage on 2 cores.

### A dead start

`doc/review/tia_startup_dead.sp` is the same deck with SU held at VSS by a 0 V source, so the injector never conducts, and `doc/review/tia_startup_dead.toml` runs it under the name tia_startup with the locked start-up rows:

```sh
make gen
signoff sim doc/review/tia_startup_dead.toml tia_startup
```

At every 27 C and 125 C point the read-out starts without the injector within 200 us, on leakage alone.
At -40 C it stays down at 7 of the 10 points after the fast ramp and at one after the slow ramp:

| point | vref_fast_v | ib2_fast_ratio | vref_slow_v | ib2_slow_ratio |
|---|---|---|---|---|
| tt, -40 C, 3.0 V | 0.904 V | 0.132 | 1.503 V | 1.000 |
| ss, -40 C, 3.0 V | 0.848 V | 0.062 | 1.072 V | 0.373 |
| ss, -40 C, 3.6 V | 1.090 V | 0.402 | 1.542 V | 1.000 |
| ff, -40 C, 3.0 V | 0.944 V | 0.231 | 1.480 V | 1.000 |
| sf, -40 C, 3.0 V | 0.334 V | 0.016 | 1.425 V | 1.000 |
| sf, -40 C, 3.6 V | 1.012 V | 0.464 | 1.437 V | 1.000 |
| fs, -40 C, 3.0 V | 1.064 V | 0.285 | 1.581 V | 1.000 |

So startup fails at 7 points, startup_slow_ramp at 1, and the IB2 rows at the same points, while startup_release reads 0 V and passes.
tt, -40 C, 3.6 V reads 1.330 V, still rising at 200 us.
Note that the rows can only see a dead bias at -40 C. At the warmer points a missing or weak injector goes unnoticed.

## Faults

| fault | patch | row | result (`.ci/run` at 2345f79) |
|---|---|---|---|
| rf_short | a met1 strap from Rf's IN end to the join of its last two segments but one, so 18 of 20 segments are bypassed | spec:transimpedance | caught: 5.20 kOhm at ff, -40 C, 3.0 V, all 30 points under 20 kOhm |
| mim_open | the via3 cuts on Cc's top plate dropped in the ota | spec:phase_margin | caught: 24 of 30 tia_loop runs find no crossover |
| quarter_input_pair | M1, M2 and their dummies MDP at a quarter of their finger width (2.5 um) in `designs/tia.toml` | spec:input_noise | caught: 6.53 nA at ss, 125 C, 3.0 V, 9 of 30 points over 6 nA |
| quarter_input_pair_bandwidth | the same | spec:bandwidth | caught: 9.52 MHz at ss, 125 C, 3.0 V, 2 of 30 points under 10 MHz |
| startup_injector_on | MSN's gate on VSS in the bias cell of both design files, so nothing pulls SU down and the injector stays on | spec:startup_release | caught: su_v 1.02 V to 2.09 V at all 30 points, worst at tt, -40 C, 3.6 V |

startup_injector_on changes the design rather than the layout, so that lvs still matches and only the start-up rows can find it. It keeps MSU's gate on SU, the net that su_v reads. With MSU's gate tied to VDD instead, MSN still pulls SU down, and at tt, 27 C su_v read 9.9 mV and 15.1 mV (3.0 V and 3.6 V), so startup_release passed while VREF read 2.87 V and 3.45 V. IB2 read 118 uA and 180 uA there, and its ratio rows passed as well, because the op that gives its operating value carries the same fault. So the row ib2_operating now holds IB2 itself between 8 and 13 uA, which that case would fail.
SU reads 1 V to 2.1 V rather than VDD, because the pull-up's gate follows VR, and VREF rises to 2.26 V to 3.45 V with the injector on.
With the pull-up split into MSP and MSP2 (`doc/bias.md`), the fault on the schematic at bbf8bcb reads su_v from 1.00 V to 1.71 V and VREF from 2.22 V to 3.40 V at the 30 points (`signoff sim doc/review/startup_mismatch.toml tia_startup --schematic` on a copy of the tree with the patch applied).
A strap from end to end would short the ports IN and FB, and signoff does not simulate a cell whose ports are shorted, so the strap stops two segments short of FB.
mim_open is caught because the loop probe finds no crossover at most points, with Cc's plate floating and the operating point meeting a singular matrix there, rather than by reading a negative margin. Over the five runs of this fault so far (three on the design of 03e5aef, two on this one), 22 to 25 of the 30 points lost their value, not always the same ones, and on the design of 03e5aef the points that gave a value read 13.9 to 87.7 degrees.

Design review R9 expected the quarter-width pair to stay under the noise limit, because the pair sits near the flat minimum of noise against width.
With Rf at 60 kOhm the design's own worst point is already at 5.81 nA, so the quarter-width pair's 12 % rise there (`hoy size` predicted 6.77 nA) is enough to break the row.

## The loop probe and the closed-loop peak

The loop margin is read from the probe, not from the closed-loop peak, because Cf's own pole flattens the peak (design review R21).
On the extracted netlist at tt, 27 C, 3.0 V, `tia_loop` reads 50.96 degrees and `tia_ac` a peak of 0.235 dB over zt_ohm. A plain second-order loop with that peak would have a damping of 0.62 and about 60 degrees, so both readings place the margin between 50 and 60 degrees and neither near 35.
At ff, 27 C, 3.0 V, the worst point, the probe reads 45.24 degrees and the peak of 0.845 dB would suggest 55 degrees, so there the peak hides about 10 degrees.
Both pairs are from the run folders of `taskset -c 0,1 signoff run signoff/tia.toml` at commit 63556c6.

## Power

The power at ff, 125 C, 3.6 V, summed by hand from the bias cell's own currents there (`predict_bias` on the schematic, in `build/size/report.md` of `make size` on the tree committed as ce3f7c5) and the ota's mirror ratios, agrees with `tia_op` on the extracted netlist within 0.3 %:

| branch | current there |
|---|---|
| first-stage tail, 4 x IB (IB = 14.54 uA) | 58.15 uA |
| second stage, 14 x IB2 (IB2 = 11.53 uA) | 161.36 uA |
| bias cell, every branch with the IB and IB2 outputs | 50.40 uA |
| total, at 3.6 V | 269.92 uA, 0.972 mW |
| tia_op, extracted | 0.969 mW |

## What is left

The trim that the input offset waits for, a supply ring, a more compact floorplan for the area row, and the rest of `signoff/pending`.
