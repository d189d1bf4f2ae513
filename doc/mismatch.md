# Mismatch in hoy verify

`hoy verify tia --mc N --seed S` runs N mismatch samples of the prediction benches (`benches/predict_*`) on the schematic netlists of the committed design, at tt, 27 C, 3.3 V and 2.5 pF, after the prediction table.
Each sample also runs `predict_bias`, the bias cell alone, because the prediction benches feed IB and IB2 from ideal sources.
The kit's own mismatch models draw the devices: the header switches `mc_mm_switch` on and gives ngspice `.option seed`.
Sample k (from 0) has seed S + k, so `hoy verify tia --mc 1 --seed 12` runs the sample of seed 12 again alone.
Every bench of one seed draws the same devices, because the benches instantiate the ota and feedback cells in the same order. We checked this once by printing M1's and M3's threshold in predict_op, predict_noise and predict_loop at seed 7, which agreed to every digit, while seeds 8 and 9 gave others.
A sample runs in its own folder (`build/run/mc-W/seed-S` for worker W) with one ngspice thread, and the output holds no times, so one seed gives the same text every run.

## What is printed

For every line of the prediction table the command gives the nominal prediction, the samples' mean, sigma (N - 1 in the denominator) and worst sample with its seed, and how many samples meet the row that the line bears on.
Worst means the sense that hurts the row: least for the bandwidth, the margins, the gain and the transimpedance, greatest for noise and supply current, the largest magnitude for the offset.
A line with no row (gm1, gm3, gm6, gbw, the noise density, the offset) takes the sense that would hurt the rows it feeds.
The power of a sample is its supply current less the two ideal bias sources, plus the bias cell's own current from `predict_bias`, times 3.3 V.
A closing count gives the samples that meet every row of `specs/qpc_readout.toml` at once.

## Spreads from the Pelgrom terms

The kit's models add A / sqrt(W L m) to each transistor's threshold and B / sqrt(W L m) to a resistor's sheet resistance, with W and L in um and m the finger count (`models_global.spice`).
For nfet_g5v0d10v5 A is 8.2 mV um, for pfet_g5v0d10v5 12 mV um, and for res_high_po B is 2.06 % um.
Each predicted figure is a sum of independent device terms, weight times the device's own sigma, taken in quadrature.

The ota's input offset takes M1 and M2 with weight 1 and M3 and M4 with gm3/gm1, both gm from the sizer's continuous model.
For the committed design (20 fingers of 10 x 0.9 um in the pair, 8 fingers of 5 x 2 um in the mirror, gm3/gm1 = 0.416) that gives 0.864 mV from the pair and 0.789 mV from the mirror, 1.17 mV in all.
The cascodes, the tail and the second stage are left out, because their thresholds reach the input divided by a gain.

The bias spreads come from a first-order solution of the cell.
In the core, MN1's Vgs at I (1 + e) equals MN2's Vgs at I plus I R1, where e is MP1's copy error against MP2.
Solved for dI/I, every core term is divided by D = 1 + n gm2 R1 - gm2/gm1, which is 1.98 with the char tables' fits at 5 uA.
IB adds MPB's threshold against MP2's. IB2 is MPT's copy of the core (40 %) plus MPO's copy of the current that MNA's Vgs drives through R2 (60 %), and MP2 appears in the core and in every copy with its weights summed.
The gm over ID of each device comes from the char tables at its own current (the 4 um PMOS fingers from the 5 um fit at their own inversion coefficient).
The resistors' head resistance mismatch is left out.
The largest single term of IB is MP2, the diode that every PMOS copy shares, at 1.71 %.

## Results

`hoy verify tia --mc 40 --seed 7` at 19b3cfc, the design of 7630d99, took 57 s with `--jobs 2`:

| figure | predicted | 40 samples | error | verdict |
|---|---|---|---|---|
| ota input offset, sigma | 1.17 mV | 1.295 mV | 9.6 % | pass |
| IB, sigma over mean | 2.14 % | 2.23 % | 4.4 % | pass |
| IB2, sigma over mean | 1.61 % | 1.50 % | 7.6 % | pass |

Every sample met every row of `specs/qpc_readout.toml`, and the worst phase margin was 63.45 degrees (seed 30).
At 3 sigma IB spreads by 6.7 % and IB2 by 4.5 %, which is well inside the 30 % at 3 sigma that the spin-qubit read-out thesis gives for its gm-constant bias (section 3.9). That figure is a comparison only, since the thesis's bias is another circuit.

signoff's own mismatch rows, run on the extracted netlists in `signoff run signoff/tia.toml` at 502abdc, read 1.097 mV for the ota's offset in unity gain (ota_offset_sigma), 1.398 mV for V(IN) against VREF in the read-out (input_offset_sigma, which adds the bias cell's VREF path) and 2.44 % for IB (bias_mismatch_spread).

A sigma from 40 samples has a standard error of about 11 %, so the 20 % rule of the prediction table passes a right prediction only at about 1.8 standard errors. A seed that draws far from the mean can make a prediction miss, and that miss then needs its row in `signoff/pending`.
