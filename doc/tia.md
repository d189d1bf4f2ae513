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
The cell is 144.95 um by 374.745 um (54,319 um2).

![tia layout](tia_layout.png)

The picture is made by `klayout -zz -rd cell=tia -r doc/layout_picture.py` from `build/tia/tia.gds`. The ota is the short stack at the left and the bias cell the tall one at the right, with Rf and Cf above both. The large squares in the bias cell are its VREF filter's MiM capacitors and the long strips its resistors. The empty region under the ota is what the area row misses by.

## Benches

`tia_op`, `tia_ac` and `tia_loop` share the QPC source model of `benches/qpc_source.inc`: Cpar to VSS, a noiseless 25 kOhm to a far node that is a fixed source set to the operating-point V(IN) plus 180 uV, and 1 pF on OUT.

| bench | prints |
|---|---|
| tia_op | power_w, the supply's power |
| tia_ac | zt_ohm at 100 kHz, bw_hz where the gain is 3 dB under it, and peak_db, the closed-loop peak over zt_ohm |
| tia_loop | pm_deg from Tian's probe between OUT and FB, read from the unwrapped loop phase, and fc_hz |

## Results

From `taskset -c 0,1 signoff run signoff/tia.toml` on the netlists extracted with R and C, at all 30 points (ss with high R and C, ff with low ones), at commit b54c043:

| row | worst | where | limit | margin |
|---|---|---|---|---|
| bandwidth | 10.28 MHz | ss, 125 C, 3.0 V | at least 10 MHz | 2.8 % |
| transimpedance | 51.4 kOhm | ff, -40 C, 3.0 V | at least 20 kOhm | 157 % |
| phase_margin | 45.24 degrees | ff, 27 C, 3.0 V | at least 45 degrees | 0.5 % |
| power | 0.969 mW | ff, 125 C, 3.6 V | at most 1 mW | 3.1 % |
| ota_dc_gain | 65.9 dB | ff, 125 C, 3.0 V | at least 62 dB | 3.9 dB |
| phase_margin_20p (stretch) | 22.2 degrees | ff, 27 C, 3.0 V | at least 45 degrees, missed at every point as design review R12 expects | |
| area (stretch) | 54,319 um2 | | at most 50,000 um2, missed | |

Every binding row that the three benches measure is met, the phase margin by a quarter of a degree more than its limit at the worst point. The noise and start-up rows wait for their benches (issue 10).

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

## Faults

| fault | patch | row | result (`signoff run` at 63556c6) |
|---|---|---|---|
| rf_short | a met1 strap from Rf's IN end to the join of its last two segments but one, so 18 of 20 segments are bypassed | spec:transimpedance | caught: 5.20 kOhm at ff, -40 C, 3.0 V, all 30 points under 20 kOhm |
| mim_open | the via3 cuts on Cc's top plate dropped in the ota | spec:phase_margin | caught: 22 of 30 tia_loop runs find no crossover |

A strap from end to end would short the ports IN and FB, and signoff does not simulate a cell whose ports are shorted, so the strap stops two segments short of FB.
mim_open is caught because the loop probe finds no crossover at most points, with Cc's plate floating and the operating point meeting a singular matrix there, rather than by reading a negative margin. The runs that do give a value read 13.9 to 87.7 degrees, and which points lose their value differed between two of three runs of the same fault.

## The loop probe and the closed-loop peak

The loop margin is read from the probe, not from the closed-loop peak, because Cf's own pole flattens the peak (design review R21).
On the extracted netlist at tt, 27 C, 3.0 V, `tia_loop` reads 50.96 degrees and `tia_ac` a peak of 0.235 dB over zt_ohm. A plain second-order loop with that peak would have a damping of 0.62 and about 60 degrees, so both readings place the margin between 50 and 60 degrees and neither near 35.
At ff, 27 C, 3.0 V, the worst point, the probe reads 45.24 degrees and the peak of 0.845 dB would suggest 55 degrees, so there the peak hides about 10 degrees.
Both pairs are from the run folders of `taskset -c 0,1 signoff run signoff/tia.toml` at commit b54c043.

## Power

The power at ff, 125 C, 3.6 V, summed by hand from the bias cell's own currents there (`predict_bias` on the schematic, in `build/size/report.md` of `make size` at b54c043) and the ota's mirror ratios, agrees with `tia_op` on the extracted netlist within 0.3 %:

| branch | current there |
|---|---|
| first-stage tail, 4 x IB (IB = 14.54 uA) | 58.15 uA |
| second stage, 14 x IB2 (IB2 = 11.53 uA) | 161.36 uA |
| bias cell, every branch with the IB and IB2 outputs | 50.40 uA |
| total, at 3.6 V | 269.92 uA, 0.972 mW |
| tia_op, extracted | 0.969 mW |

## What is left

The noise, start-up and offset rows (issue 10), a supply ring and a more compact floorplan for the area row, and the rest of `signoff/pending`.
