# The read-out cell

The tia cell is the whole read-out: the ota holds IN at VREF, Rf and Cf feed OUT back to IN, and the bias cell gives the ota its two currents and VREF.
The ota is cascode compensated (`doc/ota.md`): Cc and Rz run from OUT into the source of the cascode over M2, which keeps the loop stable with the QPC pinched off and at the corner crossings for well under half of the power row.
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
| Cf | cap_mim_m3_1, 9.335 um square, 0.180 pF at tt, 27 C |

Rf is 60 kOhm rather than the plan's 100 kOhm. It was lowered to trade Rf against GBW while the ota was Miller compensated (see the Miller ota's phase margin below), and it keeps the noise row's margin now.

## Layout

The ota and the bias cell are drawn as they are and copied flat into the top cell, the ota at the origin and the bias 2 um to its right, with their top edges level so that every pin of both is a met1 trunk end at one height.
Above them run eight met2 tracks, one a net (VSS and VDD 2 um wide, then IB, IB2, VREF, IN, OUT and FB), and each pin's trunk is carried up to its track with via1 there.
Rf (20 straight res_high_po segments in series) and Cf sit above the tracks, and their exits drop to the IN and FB tracks on met1 risers.
The six ports are their whole met2 tracks, and SU keeps the bias cell's label in the top cell.
The cell holds 50,476 um2 (`signoff run signoff/tia.toml` at commit 5381342).

![tia layout](tia_layout.png)

The picture is made by `klayout -zz -rd cell=tia -r doc/layout_picture.py` from `build/tia/tia.gds` of the same run. The ota is the short stack at the left and the bias cell the tall one at the right, with Rf and Cf above both. The large squares in the bias cell are its VREF filter's MiM capacitors and the long strips its resistors. The empty region under the ota is what the area row misses by.

## Benches

Every tia bench shares the QPC source model of `benches/qpc_source.inc`: Cpar to VSS, a noiseless 25 kOhm to a far node that is a fixed source set to the operating-point V(IN) plus 180 uV, and 1 pF on OUT.

| bench | prints |
|---|---|
| tia_op | power_w, the supply's power |
| tia_ac | zt_ohm at 100 kHz, bw_hz where the gain is 3 dB under it, and peak_db, the closed-loop peak over zt_ohm |
| tia_loop | pm_deg from Tian's probe between OUT and FB, read from the unwrapped loop phase, and fc_hz |
| tia_loop_open | the same with the QPC pinched off: no resistance at IN, only Cpar |
| tia_noise | in_rms_a, the noise on OUT referred to the input current through the transimpedance at each frequency and integrated by trapezoids from 200 kHz to 10 MHz, and vin_rms_v, the noise on IN from 1 kHz to 10 GHz |
| tia_offset | vin_vref_v, V(IN) minus VREF at the operating point of one mismatch sample |
| tia_startup | vref_fast_v and su_v 200 us after a 10 us supply ramp from 0 V, vref_slow_v 2 ms after the start of a 1 ms ramp, and IB2 after each ramp (ib2_fast_a, ib2_slow_a) over its value from an op at the final supply (ib2_fast_ratio, ib2_slow_ratio) |
| tia_psrr | psrr_db, VDD over OUT in dB at 100 kHz from an AC source on VDD, and the same at 10 kHz, 1 MHz and 10 MHz (psrr_10k_db, psrr_1meg_db, psrr_10meg_db) |
| tia_step | out_dev_v, the largest distance of OUT from its value before a supply step from 3.0 V to 3.6 V in 1 us, read over 150 us, with out_shift_v (OUT's final shift), vref_shift_v and out_drift_v (OUT's change over the last 20 us) |

## Results

From `signoff run signoff/tia.toml` at commit 5381342 on the design of `make size` at 7630d99, on the netlists extracted with R and C, at all 30 points (ss with high R and C, ff with low ones):

| row | worst | where | limit | margin |
|---|---|---|---|---|
| bandwidth | 11.13 MHz | ss, 125 C, 3.0 V | at least 10 MHz | 11.3 % |
| transimpedance | 51.5 kOhm | ff, -40 C, 3.0 V | at least 20 kOhm | 157 % |
| phase_margin | 54.76 degrees | ff, 125 C, 3.0 V | at least 45 degrees | 9.8 degrees |
| phase_margin_qpc_open (own) | 49.10 degrees | ff, 125 C, 3.0 V | at least 45 degrees | 4.1 degrees |
| power | 0.549 mW | ff, 125 C, 3.6 V | at most 1 mW | 45 % |
| input_noise | 5.69 nA | ss, 125 C, 3.0 V | at most 6 nA | 5.1 % |
| input_node_noise | 129.5 uV | ss, 125 C, 3.6 V | at most 180 uV | 28 % |
| ota_dc_gain | 71.4 dB, from the run at 1a0842b | ff, 125 C, 3.0 V | at least 62 dB | 9.4 dB |
| startup | 1.4252 V to 1.6008 V | sf, -40 C, 3.0 V and fs, 125 C, 3.6 V | 1.2 V to 1.8 V | 0.199 V |
| startup_slow_ramp | 1.4252 V to 1.6009 V | as startup | 1.2 V to 1.8 V | 0.199 V |
| startup_release | 14.6 mV | ff, -40 C, 3.6 V | at most 0.3 V | 0.285 V |
| ib2_operating (own) | 9.02 uA to 11.75 uA | least at ss, -40 C, 3.0 V | 8 uA to 13 uA | 1.02 uA |
| ib2_after_fast_ramp (own) | 0.99886 | ff, -40 C, 3.0 V | 0.98 to 1.02 | 0.0189 |
| ib2_after_slow_ramp (own) | 1.00002 | sf, -40 C, 3.0 V | 0.98 to 1.02 | 0.0200 |
| phase_margin_20p (stretch) | 23.9 degrees | ff, 27 C, 3.0 V | at least 45 degrees, missed as design review R12 expects | |
| ota_offset_sigma (stretch) | 1.10 mV sigma of 40 samples | tt | at most 2 mV, met | |
| input_offset_sigma (stretch) | 1.40 mV sigma of 40 samples | tt, 27 C, 3.3 V | at most 180 uV, missed | |
| area (stretch) | 50,476 um2 | | at most 50,000 um2, missed | |

Every binding row and every own row is met, the input noise by 5.1 % and the open-QPC margin by 4.1 degrees at their worst points. This run read the noise with `inoise_total`; the bench now integrates by trapezoids, which reads about 0.1 % lower (see Noise), and the corner-crossing study below gives its figures.
The two supply rows, psrr and supply_step, had no bench in that run. Their figures are in Supply rejection below.
The input offset is the ota's own offset, which the loop puts on IN. It stays unmet until the trim release (design review R8), and until then the QPC bias must be referenced to the sensed IN level.

## The corner crossings

The specification's corners pair ss with high R and C and ff with low ones, but the rows can be harder where the passives go the other way.
`doc/review/corner_crossings.toml` runs every binding row and every own row of `signoff/tia.toml` at the eight crossings (ss with low R and C, ff with high, and tt, sf and fs with each) and at tt, both supplies and three temperatures, so 54 points a row.
It also holds SU to 0.3 V in 40 fixed-seed mismatch samples at ff with high R and C, -40 C, 3.6 V, and the systematic offset (V(IN) minus VREF without mismatch) to 1 mV at -40 C and 125 C.
The study includes no locked file, so its limits are its own copies. It runs outside CI on the drawn cells of `make gen`:

```sh
signoff run doc/review/corner_crossings.toml --only drc,lvs,pex,spec
```

Each row's worst figure over the locked and crossing points, on the netlists extracted with R and C:

| row | Miller ota, 1f3f227 | where | cascode ota | where | limit |
|---|---|---|---|---|---|
| phase_margin | 44.69 degrees, 5 of 54 points missed | ss, low, 27 C, 3.0 V | 54.20 degrees | sf, low, 125 C, 3.0 V | at least 45 degrees |
| phase_margin_qpc_open (own) | 37.95 degrees, 30 of 54 missed | ss, low, 125 C, 3.0 V | 48.62 degrees | sf, low, 125 C, 3.0 V | at least 45 degrees |
| power | 1.0216 mW, 2 of 54 missed | fs, low, 125 C, 3.6 V | 0.571 mW | ss, low, 125 C, 3.6 V | at most 1 mW |
| bandwidth | 10.0003 MHz | ff, high, 125 C, 3.0 V | 10.93 MHz | ff, high, 125 C, 3.0 V | at least 10 MHz |
| input_noise | 5.867 nA | ff, high, 125 C, 3.0 V | 5.731 nA | ff, high, 125 C, 3.0 V | at most 6 nA |
| input_node_noise | 96.8 uV | ss, low, 125 C, 3.6 V | 131.3 uV | fs, high, 125 C, 3.6 V | at most 180 uV |
| transimpedance | 50.7 kOhm | ss, low, -40 C, 3.0 V | 50.7 kOhm | ss, low, -40 C, 3.0 V | at least 20 kOhm |
| ota_dc_gain | 65.9 dB, with 100 kOhm on OUT | ff, high, 125 C, 3.0 V | 71.0 dB, with Rf and Cf on OUT | ss, low, 125 C, 3.0 V | at least 62 dB |
| startup, startup_slow_ramp | 1.4098 V to 1.6230 V | fs, low, 125 C, 3.6 V | 1.4098 V to 1.6229 V | fs, low, 125 C, 3.6 V | 1.2 V to 1.8 V |
| startup_release | 140 mV | ff, high, -40 C, 3.6 V | 20.8 mV | ff, high, -40 C, 3.6 V | at most 0.3 V |
| the same with mismatch (own), 40 samples | 58 mV to 801 mV, 11 of 40 missed | ff, high, -40 C, 3.6 V | 17.5 mV to 25.4 mV | ff, high, -40 C, 3.6 V | at most 0.3 V |
| ib2_operating (own) | 8.39 uA to 12.69 uA | | 8.34 uA to 12.63 uA | least at sf, high, -40 C, 3.0 V | 8 uA to 13 uA |
| ib2_after_fast_ramp, ib2_after_slow_ramp (own) | 0.99922 to 1.0005 | | 0.99851 to 1.0014 | | 0.98 to 1.02 |
| systematic_offset (own) | 1.31 mV, 9 of 36 missed | ff, high, 125 C, 3.6 V | 0.571 mV | ff, high, 125 C, 3.6 V | within 1 mV |

Both columns are whole runs of the study (`signoff run doc/review/corner_crossings.toml --only drc,lvs,pex,spec -j 2` on a copy of the tree at 1f3f227 with the study's files added, and `-j 3` at 5381342), taken together with the locked points of `signoff run signoff/tia.toml` at the same commits. The Miller column's study ran with KLU at its default pivot threshold. On the cascode design the study's tia_noise read no value at fs, high R and C, -40 C, 3.6 V, where `inoise_total` gave nan; the noise rows of the cascode column are from `signoff sim doc/review/corner_crossings.toml tia_noise` at all 54 points with the bench's trapezoid integral (commit c7b0f6f), and the cascode column's ota_dc_gain is from `signoff sim doc/review/corner_crossings.toml ota_ac` at all 54 points at 1a0842b, where ota_ac loads OUT with Rf and Cf as the read-out does; every other figure is from the study's run.
Low R and C, not the transistors' corner, sets the loop margin: with the cascode ota both margins are least at sf and ss with low R and C, 125 C, 3.0 V, within 0.6 degrees of the locked ff's.

### The crossings in sign-off

The study's 54 points a row are too many for CI, so `signoff/tia_crossings.toml` keeps the point of each row's worst crossing figure above: ff with high R and C at 125 C and 3.0 V for the bandwidth and the input noise, ss with low R and C at 125 C and 3.0 V for the ota's gain, sf with low R and C at 125 C and 3.0 V for both margins, ss with low R and C at 125 C and 3.6 V for the power, and so on, 15 points in all. A row that is two-sided (VREF, IB2) holds its least and its greatest point as two rows. The start-up release with mismatch is there too, 40 fixed-seed samples at ff with high R and C, -40 C, 3.6 V. CI runs the configuration whole after `signoff/tia.toml` and fails when it fails. Its first run on the reduced netlists met every row (`signoff run signoff/tia_crossings.toml --only spec`, design of 7630d99): 54.23 degrees of margin and 48.64 with the QPC open at sf, low R and C, 125 C, 3.0 V, 10.92 MHz and 5.733 nA at ff, high R and C, 125 C, 3.0 V, 0.570 mW at ss, low R and C, 125 C, 3.6 V, and SU 17.2 mV to 25.1 mV over the 40 samples.

The two configurations differ in whose rows they hold:

| configuration | corners | rows | limits |
|---|---|---|---|
| `signoff/tia.toml` | the specification's five (tt, ss with high R and C, ff with low, sf, fs) | the specification's rows at their 30 points, and our own rows beside them (the open-QPC margin, IB2 after each ramp) | the locked `signoff/tia.limits.toml`, and ours for our own rows |
| `signoff/tia_crossings.toml` | ours: tt and the seven crossings that hold a worst figure | copies of the binding rows and our own rows, each at its one worst point, the systematic offset and the start-up release with mismatch | copied unchanged from the specification's rows, and ours for our own rows |

The specification asks that a case found harder than its corners stay as a row, which is why the crossing file exists, and signoff says of it that its limits are its own, since it includes no locked file. If a later design moves a row's worst point to another crossing, the study finds it and the point moves here.

## The open QPC

The QPC is not always 25 kOhm. It runs from about 12.9 kOhm on its first plateau to open at pinch-off, which every gate sweep passes through, and a QPC bias referenced to IN takes the 25 kOhm out of the loop in the same way.
The feedback factor's pole then falls from (1 + Rf/Rqpc)/(2 pi Rf (Cf + Ctot)) to 1/(2 pi Rf (Cf + Ctot)), about 3.4 times lower with Rf at 60 kOhm, and takes phase from the loop below crossover.
`tia_loop_open` is `tia_loop` with the QPC's resistor and far node left out, and the own row phase_margin_qpc_open holds it to 45 degrees at every point of the phase_margin row.
A test runs both decks on the schematic of the committed design, tia_loop with the QPC's resistor made 1 TOhm, and holds them within 0.1 degree (`tests/tia_benches.rs`).

On the Miller ota of 1f3f227 the open loop read 41.8 to 42.8 degrees at every transistor corner with low R and C, 3.0 V, 27 C and 125 C, on the schematic, and 37.95 degrees at worst after extraction (the crossing table above). With the cascode ota it reads 49.10 degrees at worst at the locked points and 48.62 at the crossings, and the margin with the QPC at 25 kOhm sits 5.0 to 7.5 degrees higher at every point of either run.

## Mending the read-out

Every attempt below was judged at the crossings as well as at the locked points.

1. **Cascode compensation on hand sizes.** The Miller ota's second pole sits near gm6 Cc / (C_X C_OUT + Cc (C_X + C_OUT)). Taking Cc into XC through M2C removes the Cc C_OUT term and the zero in the right half-plane, so the same second stage puts that pole two to three times higher. The cascodes' gates take IB, which the new diode MBC lifts by a gate-source voltage. On the schematic, with the rest of the design of 1f3f227 kept, each step was run at the crossings with `signoff sim --schematic` on netlists edited by hand (a study outside the project):

   | step | open-QPC margin, low R and C, 3.0 V | bandwidth, ff, high R and C, 125 C, 3.0 V | noise there | power, fs, low R and C, 125 C, 3.6 V |
   |---|---|---|---|---|
   | Miller ota of 1f3f227 | 41.8 to 42.8 degrees | 10.30 MHz | 5.67 nA | 1.027 mW |
   | cascodes, Cc into XC, other sizes kept | 53.8 to 54.3 degrees | 9.38 MHz | 5.76 nA | 1.020 mW |
   | Cc 0.21 pF, Cf 10.3 um square | 51.8 to 52.4 degrees | 11.11 MHz | 5.68 nA | 1.020 mW |
   | second stage at 80 uA instead of 140 uA | 50.9 to 51.8 degrees | 11.20 MHz | 5.68 nA | 0.751 mW |
   | tail at 60 uA instead of 40 uA | 56.2 to 57.4 degrees | 11.24 MHz | 4.82 nA | 0.854 mW |
   | mirror at L = 2 um, M6 two fingers, Rz 6 kOhm, cascodes 4 fingers of 10 x 1 um | 53.6 to 54.8 degrees | 11.17 MHz | 4.74 nA | 0.855 mW |

   With the tail at 60 uA the systematic offset reached 1.56 mV at ff, low R and C, 125 C, 3.6 V, and the longer mirror and two-finger M6 brought it back to 0.64 mV. That last design was drawn (commit b7a6ebb) and was clean in drc and lvs, and its extraction gave the first fit of the wiring allowance.
2. **`hoy size` on the cascode ota, with the crossings and the open QPC.** The sizer took the topology, the crossing points, the own row and the offset rule at 31 points, with an allowance fitted to the first drawn layout and lumped to ground. It wrote tail and second stage at 40 uA each, 0.58 mW predicted at the worst power point (design of 3b4b28b). On its extracted netlist the spec stage of `signoff run signoff/tia.toml` read the phase margin at 53.1 degrees, the bandwidth at 11.47 MHz, the DC gain at 73.2 dB, and the open-QPC margin at 46.5 degrees at ff, 125 C, 3.0 V, where the sizer had predicted 49.3. The allowance had lumped XC's 12.8 fF to OUT to ground, and a coupling that bypasses Rz costs margin where a load to ground adds some. The run was stopped after its spec stage's loop benches, and at tt, -40 C, 3.0 V its cold operating point fell back to a transient op that left VREF at 0.76 V.
3. **The allowance with its couplings and the junctions, and KLU's pivot threshold at 0.1.** The allowance now stamps eight couplings between the loop's nodes and the drain and source junctions that the schematic lacks (`doc/size.md`), and the bias cell's pull-up on SU is two gates in series (`doc/bias.md`). `make size` then gave the design of 7630d99: a Cc of 0.25 pF, Rz 12.97 kOhm (5 over gm6) and Cf 0.18 pF. With `.options klu pivrel=0.1` for every deck, the cold operating points converge, and every binding and own row holds at every locked and crossing point (the tables above).

The review that the change of topology got is in `doc/design_review.rst` (T1 to T12). It found the quarter-width pair no longer breaking the bandwidth row, the supply reaching OUT through the cascode gate IB at 10 MHz, and the open-QPC margin thinner than the sizer had reported, which attempt 3 mends.

## The Miller ota's phase margin after extraction

This section and the attempts in it are the Miller-compensated ota's, up to commit 1f3f227.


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

At the locked points the input noise is least at ff, -40 C, 3.6 V (3.78 nA) and greatest at ss, 125 C, 3.0 V (5.69 nA), and at the crossings it is greatest at ff with high R and C, 125 C, 3.0 V (5.73 nA), where it leaves 4.5 % to the limit.
Each point's figure comes from one noise run of OUT against the input current source. ngspice divides OUT's density by the transimpedance at each frequency (`inoise_spectrum`), and the bench integrates the square of that by trapezoids.
The band is swept linearly in 40 kHz steps, because a decade sweep stops at its last point under 10 MHz (9.57 MHz at 50 points a decade) and so loses about 9 % of the noise power, since the density rises towards the top of the band.

The bench read `inoise_total` until commit 5381342. On the cascode design it gave nan at fs with high R and C, -40 C, 3.6 V, although every point of the spectrum was finite: ngspice integrates each noise source's share between steps as a power law, and the share of one extracted wire resistor on VSS (59.9 kOhm) is zero at some frequency. At ss, 125 C, 3.0 V on the same design the trapezoids read 5.6864 nA where `inoise_total` read 5.6914 nA, and a test on an ideal stand-in holds the trapezoids to the hand-worked integral within 2e-6.

On the Miller design at ss, 125 C, 3.0 V the integral was checked once against trapezoid sums over the referred density:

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

At tt, 27 C the budget's noise table gives 4.39 nA with the numbers of the Miller design of 1f3f227:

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

The bench gave 4.69 nA at tt, 27 C, 3.0 V on that design, 7 % over the hand figure:

    taskset -c 2-4 signoff sim signoff/tia.toml tia_noise --corner tt --at temp=27 --at vdd=3.0 --at cpar=2.5p

The cascode design has the same pair, a mirror at L = 2 um with gm3 of 161.5 uS and a Cf of 0.18 pF, and reads 4.59 nA there (`signoff run signoff/tia.toml` at 5381342).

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

On the full rc netlist at all 30 points, from `signoff run signoff/tia.toml` at commit 5381342:

| row | figure | lowest | highest | limit | margin |
|---|---|---|---|---|---|
| startup | vref_fast_v | 1.4252 V (sf, -40 C, 3.0 V) | 1.6008 V (fs, 125 C, 3.6 V) | 1.2 V to 1.8 V | 0.199 V |
| startup_slow_ramp | vref_slow_v | 1.4252 V (sf, -40 C, 3.0 V) | 1.6009 V (fs, 125 C, 3.6 V) | 1.2 V to 1.8 V | 0.199 V |
| startup_release | su_v | 2.2 mV (ss, -40 C, 3.0 V) | 14.6 mV (ff, -40 C, 3.6 V) | at most 0.3 V | 0.285 V |
| ib2_after_fast_ramp (own) | ib2_fast_ratio | 0.99886 (ff, -40 C, 3.0 V) | 1.00092 (ff, 27 C, 3.0 V) | 0.98 to 1.02 | 0.0189 |
| ib2_after_slow_ramp (own) | ib2_slow_ratio | 0.99999 (fs, -40 C, 3.6 V) | 1.00002 (sf, -40 C, 3.0 V) | 0.98 to 1.02 | 0.0200 |

IB2's operating value runs from 9.02 uA (ss, -40 C, 3.0 V) to 11.75 uA (ff, 125 C, 3.6 V), as the bias cell alone gives it.

The pull-up on SU is MSP and MSP2 in series (`doc/bias.md`), because at ff with high R and C, -40 C, 3.6 V high R cuts the core current that MSN sinks while MSP stays strong. There the Miller design's extracted run read SU at 140 mV, and 11 of 40 mismatch samples over 0.3 V (58 mV to 801 mV). The cascode design with the split pull-up reads 20.8 mV, and 17.5 mV to 25.4 mV over the same 40 samples (the crossing table above). In those samples IB2 at the operating point reads 7.70 uA to 9.34 uA, under the 8 uA of ib2_operating in some of them; that row is judged without mismatch.

### Solver setting

With KLU at ngspice's default pivot threshold (`pivrel` 1e-3), the deck stalls on the rc netlist once the read-out settles.
From about 100 us into the fast run Newton needs over 30 iterations a step, the solution jumps by about 0.5 mV on OUT from one step to the next, and the step is cut.
The rc netlist holds wire resistors from about 3 Ohm to 1e14 Ohm, and the small pivots that the default threshold accepts lose accuracy over that range.
Sparse and a threshold of 0.1 both solve the same deck in 2 iterations a step.
So the deck sets `.options pivrel=0.1` for itself. Since commit 5381342 `signoff/tia.toml` sets it for every deck, because the cascode tia's operating point at tt, -40 C, 3.0 V fell back to a transient op under the default threshold, which left VREF at 0.76 V behind its filter, while dynamic gmin stepping converges there with 0.1 in 11 s.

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

The faults run on the same netlists as the rows they break, and each fault's build makes its own reduced netlist (`make rc`). Two layout faults short or open a net (rf_short and mim_open), so their layout can never match the schematic, and signoff asks that match of a project netlist given by `extracted`, also in a fault's run. All 30 runs of each void with "not an extraction of this cell", and no item goes from pass to fail, so both stand in `signoff/pending` with a reason that starts with "tool:". `make layout_faults` (`rules/layout_fault.py`) stands in for them in CI: it plants the patch in a worktree, draws the faulted cells, and has `signoff sim signoff/tia_full.toml` judge the row on signoff's own extraction of the faulted layout. rf_short is judged at its row's worst point, where the transimpedance reads 5.204 kOhm (ff, -40 C, 3.0 V). mim_open is judged at every point of the phase margin row as the limits give them (five corners, both supplies, three temperatures), and it counts as caught only when every point printed a finite margin and the row is missed on those figures (see The open Cc plate below). Running the two faults whole on signoff's own extraction was tried as a configuration of its own (`--only faults`), and was stopped after 868 s on 2 cores with mim_open's faulted row at 20 of its 30 points, because signoff runs each row at all 30 points on the clean build before the faulted one.

| fault | patch | row | result (`signoff run signoff/tia.toml` at 5381342, on signoff's own extraction) |
|---|---|---|---|
| rf_short | a met1 strap from Rf's IN end to the join of its last two segments but one, so 18 of 20 segments are bypassed | spec:transimpedance | caught: 5.20 kOhm at ff, -40 C, 3.0 V, all 30 points under 20 kOhm |
| mim_open | the via3 cuts on Cc's top plate dropped in the ota, so the plate floats off XC | spec:phase_margin | caught by `make layout_faults` at e8fb4d7: -15.72 to -20.69 degrees at all 30 points, worst at ff, 27 C, 3.0 V |
| quarter_input_pair | M1, M2 and their dummies MDP at a quarter of their finger width (2.5 um) in `designs/tia.toml` | spec:input_noise | caught: 6.45 nA at ss, 125 C, 3.0 V, and the run at fs, -40 C, 3.0 V gave nan (the bench still read `inoise_total` then) |
| quarter_input_pair_bandwidth | the same | spec:bandwidth | missed, and listed: 10.58 MHz at worst (ss, 125 C, 3.0 V) |
| quarter_tail | M5 at a quarter of its fingers (2 of 8) | spec:bandwidth | caught: 6.86 MHz at ss, 125 C, 3.0 V, 24 of 30 points under 10 MHz |
| startup_injector_on | MSN's gate on VSS in the bias cell of both design files, so nothing pulls SU down and the injector stays on | spec:startup_release | caught: su_v 1.00 V to 2.18 V at all 30 points, worst at ss, -40 C, 3.6 V |
| guard_ring_removed | the input pair's two rows drawn without their tap rings | `make rings` | caught |
| weak_inversion_sizer | the sizer on weak-inversion equations | `hoy verify tia` | caught |

The quarter-width pair no longer breaks the bandwidth row, because the pair sits in weak inversion (IC 0.061, 0.24 at a quarter width), where its gm hardly follows its width, and the cascode ota's bandwidth is set by Rf and Cf with GBW to spare (design review T1). The fault stays in as a listed miss (`signoff/pending`), so the run ends in SIGNOFF OPEN, and quarter_tail cuts the pair's gm through its current instead.
Design review R9 expected the quarter-width pair to stay under the noise limit as well. With Rf at 60 kOhm the design's own worst point is at 5.69 nA, so the pair's rise there is enough to break the row (`hoy size` predicts 6.48 nA at ff, 125 C, 3.0 V, high R and C).

startup_injector_on changes the design rather than the layout, so that lvs still matches and only the start-up rows can find it. It keeps MSU's gate on SU, the net that su_v reads. With MSU's gate tied to VDD instead, on the Miller design, MSN still pulled SU down, and at tt, 27 C su_v read 9.9 mV and 15.1 mV (3.0 V and 3.6 V), so startup_release passed while VREF read 2.87 V and 3.45 V. IB2 read 118 uA and 180 uA there, and its ratio rows passed as well, because the op that gives its operating value carries the same fault. So the row ib2_operating holds IB2 itself between 8 and 13 uA, which that case would fail.
SU reads 1 V to 2.2 V rather than VDD, because the pull-up's gates follow VR.
A strap from end to end would short the ports IN and FB, and signoff does not simulate a cell whose ports are shorted, so the strap stops two segments short of FB.

### The open Cc plate

With Cc's top plate off its via, the plate is a net with no DC path, and the operating point of tia_loop met a singular matrix. ngspice then fell back on gmin and source stepping and a transient op, whose result followed the numbering of the extracted netlist. On the Miller design 22 to 25 of the 30 points lost their value over five runs, not always the same ones, and the cascode design lost 25, so the fault was caught by voided runs rather than by a figure (design review R34).
tia_loop and tia_loop_open now set `.option rshunt=1e12`, which puts 1 TOhm from every node to ground and works with KLU and the `pivrel=0.1` of the sign-off configuration. The plate then has a defined DC voltage, every op converges (most by dynamic gmin stepping), and no run reports a singular matrix.

The design's own margins move by less than 0.01 degree with the option, on the reduced extracted netlists (`signoff sim signoff/tia.toml tia_loop tia_loop_open --corner C --at vdd=V --at temp=T --at cpar=2.5p`, at 5adc7ae without the option and at e8fb4d7 with it):

| point | phase_margin, without and with | phase_margin_qpc_open, without and with |
|---|---|---|
| ff, 125 C, 3.0 V | 54.7928, 54.7943 degrees | 49.1223, 49.1239 degrees |
| tt, 27 C, 3.3 V | 64.6771, 64.6791 degrees | 58.5411, 58.5435 degrees |

With the fault in place the loop crosses over at 34 to 47 MHz with its unwrapped phase at -195.7 to -200.7 degrees, so every point reads a negative margin (design review R11).
Two runs of `taskset -c 2,3 make layout_faults JOBS=2` at e8fb4d7 gave the same pm_deg at all 30 points, to the last digit that signoff writes in `spec/values.csv`, and both missed the row at all 30:

| corner | temperature | 3.0 V | 3.6 V |
|---|---|---|---|
| tt | -40 C | -18.3259 | -18.2633 |
| tt | 27 C | -18.3839 | -18.3476 |
| tt | 125 C | -17.7284 | -17.7204 |
| ss | -40 C | -16.1281 | -16.1702 |
| ss | 27 C | -16.1305 | -16.2088 |
| ss | 125 C | -15.7166 | -15.8349 |
| ff | -40 C | -20.5062 | -20.3403 |
| ff | 27 C | -20.6946 | -20.5545 |
| ff | 125 C | -20.0849 | -19.9715 |
| sf | -40 C | -18.4253 | -18.3483 |
| sf | 27 C | -18.5108 | -18.4631 |
| sf | 125 C | -18.0767 | -18.0747 |
| fs | -40 C | -18.1913 | -18.1585 |
| fs | 27 C | -18.2254 | -18.2136 |
| fs | 125 C | -17.4014 | -17.4068 |

The two runs' extractions of the faulted tia were the same bytes. An earlier extraction of the same faulted layout numbered its pieces apart (18,076 lines of the deck's cells differ), and its deck at ff, 125 C, 3.0 V, run by hand with the option added, gave -20.0849 degrees as well.

`make layout_faults` took 478 s and 488 s on 2 cores in those runs, with other runs on the machine's other cores. rf_short takes about 70 s of that and mim_open about 415 s, of which 385 s are its 30 tia_loop decks, about 26 s a deck on one core. By hand on one core, such a deck takes 22.2 s, and 3.1 s of that is loading the models and finding the op, so the two AC sweeps cost most of it. The one-point version took 157 s in the same way.

## The loop probe and the closed-loop peak

The loop margin is read from the probe, not from the closed-loop peak, because Cf's own pole flattens the peak (design review R21).
On the extracted netlist at tt, 27 C, 3.0 V, `tia_loop` reads 64.1 degrees and `tia_ac` a peak of 0.43 dB over zt_ohm, which a plain second-order loop would put at a damping of 0.59 and about 58 degrees.
At ff, 125 C, 3.0 V, the worst locked point, the probe reads 54.8 degrees and the peak of 0.92 dB would suggest about 54 degrees. Both pairs are from the run folders of `signoff run signoff/tia.toml` at commit 5381342. With the cascode ota the two readings lie close, while on the Miller design the peak hid about 10 degrees at its worst point.

## Power

The power is now greatest at ss and fs with low R and C, 125 C, 3.6 V, not at the locked ff, because about 60 % of IB2 is a Vgs/R current that rises where the nfet is slow (design review R37): the bias cell's Vgs/R branch gives 5.71 uA at ff, 6.50 uA at fs and 6.34 uA at ss there (`doc/bias.md`).
Summed by hand from the bias cell's own currents at each point (`predict_bias` on the schematic, IB into copies of the ota's diode stack, in `build/size/report.md` of `make size` on the tree committed as 7630d99) and the ota's mirror ratios (4 x IB in the tail, 4 x IB2 in the second stage), at 125 C, 3.6 V with low R and C:

| branch | ff | fs | ss |
|---|---|---|---|
| IB, IB2 | 14.25 uA, 11.53 uA | 14.42 uA, 12.41 uA | 14.59 uA, 12.31 uA |
| first-stage tail, 4 x IB | 57.02 uA | 57.68 uA | 58.38 uA |
| second stage, 4 x IB2 | 46.10 uA | 49.64 uA | 49.23 uA |
| bias cell, every branch with the IB and IB2 outputs | 49.88 uA | 51.69 uA | 51.87 uA |
| total | 152.99 uA, 0.551 mW | 159.00 uA, 0.572 mW | 159.48 uA, 0.574 mW |
| tia_op, extracted | 0.549 mW | 0.569 mW | 0.571 mW |

The hand sums agree with tia_op within 0.5 % (the locked run at 5381342 for ff, the crossing study for fs and ss). The budget's 1 mW holds with 43 % to spare at the worst point, against 2 % missed with the Miller ota's 140 uA second stage.

## Supply rejection

The supply reaches OUT on three paths:

- VREF. The bias cell's VREF generator moves with VDD, by about 21 mV/V at DC (-33.6 dB at VR, before the filter), and its RF/CF filter (10.7 kHz at tt, 27 C) takes that down above its pole. The ota holds IN at VREF, and with the QPC's far node fixed, OUT = V(IN) (1 + Rf/25 kOhm) - V(FAR) Rf/25 kOhm, so every movement of IN reaches OUT 1 + Rf/25 kOhm times over (3.45 at tt, 27 C, where Rf reads 61.2 kOhm).
- The ota's own rejection, of VDD on its mirrors and second stage.
- The bias cell's outputs IB and IB2. IB is also the cascodes' gate, and Cc turns its ripple into a differential current (design review T2).

A user's QPC bias is fixed, so the benches hold the far node at the operating-point V(IN) plus 180 uV, which is what gives VREF its gain of 1 + Rf/25 kOhm.

### The benches

`tia_psrr` drives VDD with an AC source of 1 V, sets the far node after a first op, and reads VDD over OUT at 10 kHz, 100 kHz, 1 MHz and 10 MHz from one decade sweep of ten points a decade. The psrr row judges the 100 kHz figure.
`tia_step` holds VDD at 3.0 V for the op that sets the far node, ramps it to 3.6 V in the first microsecond of a 150 us transient, and reads the largest distance of OUT from its value at t = 0. The supply_step row has no vdd axis, and signoff sets each corner's own supply (3.3 V at tt), which the deck never reads.
OUT settles with VREF's filter, whose time constant is about 21 us at ss, 125 C, the slowest point. A draft of the deck run for 300 us at all 15 points read its peak at the end of the run everywhere, and at 150 us OUT was within 0.07 % (0.04 mV) of that at ss, 125 C and closer at every other point. OUT never overshoots its final value, and the only early feature is a kick of about 2 mV as the ramp starts. The largest step of 0.1 us gives the same figure as 10 ns within 10 nV at ss, 125 C.
A run whose OUT still moves by more than 0.1 mV over its last 20 us prints an error, so that signoff voids it rather than take a peak short of the final shift. At ss, 125 C OUT moves by 0.057 mV there.
`tests/tia_benches.rs` runs both decks on ideal stand-ins whose figures follow by hand: VREF at 1 % of VDD reads 26.02 dB, the gain of 1 + Rf/25 kOhm with Cpar across Rf, where a far node on VREF would read 40 dB. The step reads a rising and a falling shift, a kick through a high-pass that peaks as the ramp ends and leaves no shift, and it voids a stand-in whose VREF filter is 100 us.

### Results

From `taskset -c 2-7 signoff sim signoff/tia.toml tia_psrr tia_step -j 3` at commit 0bed66e, on the reduced netlists of `make rc`:

| row | worst | where | limit | margin |
|---|---|---|---|---|
| psrr (stretch) | 34.37 dB | ff, 125 C, 3.0 V | at least 30 dB | 4.37 dB, met at all 30 points |
| supply_step (stretch) | 55.58 mV | ss, 125 C | at most 50 mV | missed by 5.58 mV, at 3 of 15 points |

| figure | least | where | greatest | where |
|---|---|---|---|---|
| psrr_10k_db | 23.87 dB | fs, 125 C, 3.0 V | 26.46 dB | ff, -40 C, 3.6 V |
| psrr_db (100 kHz) | 34.37 dB | ff, 125 C, 3.0 V | 36.09 dB | ss, -40 C, 3.6 V |
| psrr_1meg_db | 37.71 dB | ff, 125 C, 3.6 V | 41.94 dB | ss, -40 C, 3.0 V |
| psrr_10meg_db | 10.72 dB | ss, 125 C, 3.0 V | 15.57 dB | ff, -40 C, 3.6 V |

out_dev_v at each point of the supply_step row:

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| tt | 40.63 mV | 43.50 mV | 50.51 mV |
| ss, high R and C | 45.10 mV | 48.10 mV | 55.58 mV |
| ff, low R and C | 35.96 mV | 38.71 mV | 45.21 mV |
| sf | 39.74 mV | 42.57 mV | 49.35 mV |
| fs | 41.64 mV | 44.58 mV | 51.90 mV |

The step's figure is its DC shift. At tt, 27 C VREF moves by 12.58 mV and V(IN) - VREF by 0.03 mV, so VREF carries 99.8 % of OUT's 43.50 mV. At ss, 125 C VREF moves by 14.17 mV and the gain is 3.91, because Rf is higher with high R and at 125 C (72.8 kOhm by that gain). Two ops there give 55.62 mV against the bench's 55.58 mV, the 0.07 % that the bench's 150 us leave. The row misses at 125 C at tt, ss and fs.

At 10 MHz the rejection falls to 10.7 dB at worst, but no row judges it there.

### Which path carries it

`doc/review/psrr_paths.sp` is tia_psrr with IB, IB2 and VREF held to VSS by 100 nF in turn, which leaves every operating point as it is. At tt, 27 C, 3.3 V on the reduced netlists (`signoff sim doc/review/supply.toml psrr_paths --corner tt --at temp=27 --at vdd=3.3 --at cpar=2.5p`, commit e78c277), VDD over OUT reads:

| held | 10 kHz | 100 kHz | 1 MHz | 10 MHz |
|---|---|---|---|---|
| nothing (tia_psrr) | 25.7 dB | 35.4 dB | 39.7 dB | 12.5 dB |
| IB | 25.7 dB | 35.4 dB | 36.8 dB | 36.5 dB |
| IB and IB2 | 25.7 dB | 35.4 dB | 37.0 dB | 43.0 dB |
| IB, IB2 and VREF | 74.1 dB | 74.1 dB | 71.7 dB | 38.0 dB |

Up to 100 kHz VREF carries the supply, and its ripple on IN is 40 dB over the ota's own share at 100 kHz. With all three held the ota's own rejection is 74 dB there. At 10 MHz the cascode gate IB carries it, as design review T2 found on the schematic: holding IB alone takes the rejection from 12.5 dB to 36.5 dB. At 1 MHz the IB and VREF paths partly cancel, so holding IB reads 2.8 dB worse.
The same deck on the schematic (`--schematic`) reads 38.9 dB at 100 kHz and 17.0 dB at 10 MHz, against T2's 39.2 dB and 15.6 dB on the design it read.
The extracted netlist loses 3.5 dB at 100 kHz to the schematic in the bias core. VR carries -27.6 dB of the supply at 100 kHz against -31.0 dB on the schematic, and the core's PMOS gate PG follows VDD less closely (its gate-source ripple is -40.6 dB against -44.6 dB). PG's wiring holds 75 fF to the core's NMOS side (NG and NS) beside 81 fF to VDD. The couplings of VREF's own track to IB, IB2 and VDD (31 fF) are worth 0.5 dB, from a copy of the reduced netlist without them (a diagnosis outside the project).

### Second readings

At tt, 27 C, 3.3 V on the same reduced netlists (`signoff sim doc/review/supply.toml psrr_transient --corner tt --at temp=27 --at vdd=3.3 --at cpar=2.5p` and `signoff sim doc/review/supply.toml tia_step --corner tt --at temp=27 --at cpar=2.5p`, commit e78c277):

| reading | bench | second reading | difference |
|---|---|---|---|
| psrr_db | 35.420 dB (AC) | 35.420 dB from a 10 mV, 100 kHz sine on VDD, OUT's fundamental over ten periods from 100 us (35.419 dB from half OUT's swing) | under 0.01 dB |
| out_dev_v | 43.502 mV | 43.505 mV between two ops at 3.0 V and 3.6 V with the far node held (`doc/review/step_dc.sp`) | 3 uV, 0.007 % |

The transient's small residue is the 0.07 % of OUT's approach that the 150 us run leaves at the end.
On signoff's own extraction, with its VDD and VSS wiring (`signoff sim signoff/tia_full.toml tia_psrr` and `tia_step` at the rows' worst points, commit e78c277), the reduced netlist reads both rows on the unsafe side, by little against psrr's margin:

| point | reduced | full | reduced minus full |
|---|---|---|---|
| psrr_db, ff, 125 C, 3.0 V | 34.373 dB | 34.342 dB | +0.031 dB |
| psrr_db, tt, 27 C, 3.0 V | 35.292 dB | 35.264 dB | +0.028 dB |
| out_dev_v, ss, 125 C | 55.583 mV | 55.815 mV | -0.42 % |
| out_dev_v, tt, 27 C | 43.502 mV | 43.717 mV | -0.49 % |

So the supply_step row misses by 5.8 mV on the full netlist.

### The far node on VREF

`doc/review/psrr_far_on_vref.sp` is tia_psrr with the far node copied from VREF plus 180 uV by a controlled source, as in the noise study above, and it also reads OUT's DC shift from 3.0 V to 3.6 V. At tt, 27 C, 3.3 V (`signoff sim doc/review/supply.toml psrr_far_on_vref`, commit e78c277):

| far node | 10 kHz | 100 kHz | 1 MHz | 10 MHz | OUT's shift, 3.0 V to 3.6 V |
|---|---|---|---|---|---|
| fixed (tia_psrr, step_dc) | 25.7 dB | 35.4 dB | 39.7 dB | 12.5 dB | 43.50 mV |
| on VREF | 36.4 dB | 45.9 dB | 47.9 dB | 12.5 dB | 12.70 mV |

With the far node on VREF, no current flows in the 25 kOhm when VREF moves, so VREF reaches OUT with a gain of 1 rather than 1 + Rf/25 kOhm. The hidden gain is 3.45 here, 10.8 dB, and the 100 kHz figure reads 10.5 dB too good. At 10 MHz the IB path, which does not pass through VREF, sets the figure either way. Design review R16 expected about 14 dB, with Rf at 100 kOhm (a gain of 5). On the schematic the two far nodes read 38.9 dB and 49.3 dB at 100 kHz.

### What would close the step

The filter does nothing at DC, and Rf can't fall without costing the noise row, so the step can only be met by VREF's line sensitivity. At ss, 125 C VREF must move by under 12.7 mV rather than 14.2 mV, 10 % less, before any margin.
`doc/review/vref_line.sp` reads the bias cell's branch currents at 3.0 V and 3.6 V on the schematic (`signoff sim doc/review/supply.toml vref_line --schematic --corner tt,ss --at temp=27,125 --at vdd=3.0 --at cpar=2.5p`). At tt, 27 C the core's current rises by 1.22 %, the VREF branch's PTAT part (MPR, off PG) by 2.29 %, the flat reference MPD by 0.18 % and the branch's Vgs/R part (MPRD, off PD) by 1.25 %; at ss, 125 C by 1.06 %, 2.05 %, 0.23 % and 1.29 %.
About half of the branch's change is its own mirrors' channel-length modulation, since their drains sit at VR while their sources follow VDD, and the rest is the core's own supply sensitivity.
Cascodes on MPR and MPRD would remove the first part. With 1 uA a finger in both parts, this split leaves about 42 % of VREF's shift, or about 23 mV on OUT at ss, 125 C. That is an estimate from the split, not a run. The rest is the core's, which a cascode in the core would reduce.
The psrr row is met. Its 100 kHz figure is VREF's ripple after the filter, so a larger filter capacitor or a PG net that follows VDD more closely would raise it, and a MiM on IB (T2) would raise the 10 MHz figure.

## What is left

The trim that the input offset waits for, a supply ring, a more compact floorplan for the area row, and the rest of `signoff/pending`.
The whole crossing study stays outside CI; CI holds each row at its worst crossing point only (`signoff/tia_crossings.toml`).
Known weaknesses of the cascode design:

- The rows are signed off on the reduced netlists, which have no wire resistance on VDD and VSS. The figures agree with signoff's own extraction within the bounds of `signoff/rc_bounds.toml` at every row's worst point. `make compare` does not run the two supply rows, which are stretch rows. At their worst points the reduced netlist reads psrr 0.03 dB high and supply_step 0.4 % low (Supply rejection).
- A supply step from 3.0 V to 3.6 V moves OUT by up to 55.6 mV against the stretch row's 50 mV, because VREF moves by 14.2 mV and OUT follows it 3.9 times over through the QPC's fixed far node. VREF's line sensitivity is the lever.
- At 10 MHz the supply reaches OUT through the cascode gate IB, and the rejection there is 12.5 dB on the extracted netlist at tt, 27 C, 3.3 V and 10.7 dB at worst (design review T2). A MiM of about 10 pF on IB would raise it.
- The open-QPC margin is 3.6 degrees at its worst crossing. The sizer's corrected model put it 0.6 to 0.9 degrees under the extracted figures at its own points (48.0 against 48.6 degrees at sf, low R and C, 125 C, 3.0 V), which is on the safe side.
- IB now feeds two stacked diodes, which put the bias cell's IB output 1.8 % to 3.9 % lower than the old 0.9 V hold and at 6.86 uA at ss, -40 C, 3.0 V (bias_corner_spread's stretch row is now missed at its low end too).
- The common mode of the pair is bounded above by the cascodes: M1 leaves saturation at a VREF between 1.7 V and 1.8 V at sf, high R and C, 125 C, 3.0 V on the schematic (design review T4), and VREF is 1.41 V to 1.62 V.
- With mismatch at ff with high R and C, -40 C, 3.6 V, IB2 at the operating point falls to 7.70 uA in some samples, under ib2_operating's 8 uA, which is judged without mismatch.
