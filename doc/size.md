# Sizing the read-out

`hoy size tia specs/qpc_readout.toml --cpar 2.5p` (or `make size`) sizes the ota and the feedback network from the specification and the char tables, and rewrites `designs/tia.toml`.
It writes its report to `build/size/report.md` and the noise-versus-width curve (thesis figures 3.13 and 3.14) to `build/size/noise_vs_width.svg`.
`hoy verify tia` (or `make verify`) then puts every prediction for the committed design beside ngspice.

## The model

Every device is described by one EKV-style expression that runs from weak to strong inversion without a seam:

    gm/ID = 2 / (n UT (1 + sqrt((1 + lc IC)^2 + 4 IC))),   IC = ID L / (I0 W)

For lc = 0 this is the usual EKV interpolation. lc adds velocity saturation, which the 0.5 um devices need.
n, I0 and lc are fitted by least squares on log(gm/ID) for each device, corner, temperature, L, finger width, VDS and VSB of the char tables.
The fit is made twice, the second time over IC = 0.01 to 30 only, because deep strong inversion otherwise pulls the weak-inversion end. On the hand-sized design, gm1 came out 12.3 % under ngspice with one pass over every point, and 6.6 % under after the second pass (with the pair's VDS moved from 1.0 V to 1.65 V at the same time).
Cgg, Cgs, Cgd, gds/ID, the thermal-noise factor gamma and the input-referred flicker coefficient (Sv W L f^ef) are each fitted as a smooth step in IC, low + step / (1 + (IC0/IC)^k), held flat outside the IC span of the points it was fitted on.
VGS is read from the sweep itself, interpolated in log(ID).
Every fit keeps its rms and largest error against the table, and `tests/size.rs` holds them under 8 % (rms) and 20 % (largest) for gm/ID.

The sizer uses a device only inside IC = 0.01 to 30 at the typical point, where its fit was judged.
The pair's fits are taken at VSB = 0.4 V (the tail sits near 0.48 V) and VDS = 1.65 V, the mirror's at VDS = 1.0 V, and the second stage's and its load's at 1.65 V.

## The read-out as the sizer sees it

The ota is cascode compensated. NMOS cascodes M1C and M2C sit over the pair with their gates on IB, which the diode MBC stacked on the tail's diode MB holds two gate-source voltages up, and Cc in series with Rz runs from OUT into M2's cascode node XC. The compensation current then reaches the first-stage output X through M2C, so the second pole moves out to about gm6 Cc / (C_X (C_OUT + Cc)) instead of the Miller loop's gm6 Cc / (C_X C_OUT + Cc (C_X + C_OUT)), and no zero is left in the right half-plane.

The loop is a nodal model of eight nodes solved at each frequency: the mirror node N1, the first-stage output X, the node between Cc and Rz, OUT, IN, the tail, and the cascode nodes N1C and XC.
It holds gm1, gm3, gm6 and the cascodes' gm, the output conductances, every gate capacitance of the fits (the pair's Cgs between IN and the tail, its Cgd on the cascode node, the cascodes' Cgs on their sources and Cgd on X and N1, M6's Cgd across X and OUT), Cc with Rz, Cpar and the QPC's 25 kOhm, the 1 pF load, Cf, and Rf as a distributed RC line.
The cascodes' gates are taken as AC ground and their fits are read at VDS = 1 V and VSB = 0.8 V, the largest source-bulk voltage of the tables, although XC sits near 1.05 V. Their body effect is left out, which reads the DC gain low.
Rf's capacitance to the substrate matters here. The kit's res_high_po model hangs 0.106 fF/um2 of poly capacitance on each segment (67 fF for 100 kOhm), and leaving it out made the predicted phase margin 3.5 degrees too high on the first hand-sized design.
The phase margin is read from the unwrapped phase of the loop gain, broken at the pair's gate, and a test holds a loop that passes -180 degrees before crossover to a negative reading.
With the QPC pinched off the same loop is solved with no resistance at IN (the own row phase_margin_qpc_open), where the feedback factor's pole falls from (1 + Rf/Rqpc)/(2 pi Rf (Cf + Ctot)) to 1/(2 pi Rf (Cf + Ctot)).
The bandwidth is where the transimpedance falls 3 dB under its value at 100 kHz.

The drawn ota adds capacitance that the device fits do not hold: its wiring, and the drain and source junctions, which Magic's extraction gives the devices and the schematic leaves out (the design file writes no AD or PD).
So each loop node carries an allowance to ground, and eight pairs of nodes a coupling between them, both fitted to the sums of Magic's capacitors (`rules/net_capacitance.py` on the netlists of `signoff extract`) over the cascode ota drawn at b7a6ebb with eleven variants of its sizes, and over the first sizing (ffc7a8f) with three sizes of Cc and three lengths of Rz:

| node | fixed | a pair finger a side | and per um of its L | M5, M7, M6 finger | cascode finger | mirror finger, and per um of L | per um2 of Cc, Cf; per um of Rz |
|---|---|---|---|---|---|---|---|
| X | 4.03 fF | | | M6 1.18 fF | 0.63 fF | 0.66 fF | |
| N1 | 2.54 fF | | | | 0.63 fF | 2.24 fF, 1.07 fF | |
| XC | 5.33 fF | 0.60 fF | 0.31 fF | | 0.61 fF | | Cc 0.014, Rz 0.043 |
| N1C | 1.5 fF | 0.60 fF | 0.32 fF | | 0.61 fF | | |
| tail | 8.84 fF | 0.78 fF | 0.68 fF | M5 1.74, M7 0.68 fF | | | |
| OUT | 25.5 fF | | | M5 0.25, M7 1.31, M6 1.63 fF | | | Cc 0.008, Rz 0.098 |
| IN | 1.75 fF | 2.31 fF | 1.47 fF | M5 0.14, M7 0.13 fF | | | Cf 0.10, Rz 0.135 |
| CZ | 4.9 fF | | | | | | Cc 0.023, Rz 0.123 |

| coupling | fixed | terms |
|---|---|---|
| XC to OUT, beside Rz | 7.5 fF | 0.080 fF per um of Rz |
| XC to CZ, beside Cc | 1.7 fF | 0.087 fF per um2 of Cc, 0.011 fF per um of Rz |
| X to XC, N1 to N1C (each cascode across) | 2.87 fF, 0.46 fF | 0.845 fF per cascode finger |
| X to N1 | 2.0 fF | 0.489 fF per mirror finger and um of L |
| XC to N1C | 1.19 fF | 0.196 fF per pair finger and 0.2025 fF per finger and um of L |
| XC to the tail, N1C to the tail | 1.31 fF, 1.85 fF | 1.149 fF per pair finger, less 0.223 fF per finger and um of L |

On both fitted designs every node's sum is within 5 % of the extraction (`tests/size.rs`).
The couplings are stamped between their nodes. A first fit that lumped them to ground moved the model's phase margin up by 0.9 degrees where extraction took 1.3 degrees away, because XC's 12.8 fF to OUT bypasses Rz. With the couplings the allowance costs 2.25 degrees at ff, 27 C, 3.0 V on the design of 3b4b28b, against the 1.30 degrees that extraction cost there (54.78 degrees on the schematic, 53.48 on signoff's netlist extracted with R and C), which is on the safe side.
The junctions come from AC runs of the kit's models at about 1 V of reverse bias: 0.92 fF for one 10 um nfet finger's share of an inner drain or source region, 0.47 fF at 5 um, 0.39 fF and 0.77 fF for the pfets' 5 um and 10 um fingers, and 1.64 fF more for each region at a row's end. A test holds the first against a fresh ngspice run.
The prediction benches carry the same capacitors in their copy of the ota, so the prediction table compares like with like.

The input-referred current noise is the thesis's equation 3.5 (section 3.4.1), integrated by Simpson's rule on a log grid from 200 kHz to 10 MHz.
The OTA's input voltage noise is

    Sv(f) = 2 (Sv1 + Sf1(f)) + 2 (gm3/gm1)^2 (Sv3 + Sf3(f)),   Sv = 4 k T gamma / gm

with the flicker terms of the fits. Rather than lumping the pair's capacitance with Cpar, the sizer adds Sv to M1's gate-source voltage in the nodal model and divides the output it gives by the transimpedance at each frequency, then adds Rf's 4kT/Rf.
That way the pair's Cgd and the tail's own response count. The cascodes' own channel noise is left out, because the pair's output resistance under each one holds it to a fraction of a per cent of the noise power (0.3 % at ss, 125 C in ngspice's noise split, `doc/design_review.rst`, T11).
A first version lumped Cgg - Cgs/2 with Cpar as in equation 3.5, and over the benchmark grid below it read the noise up to 36 % low for wide pairs, where the nodal form reads it at most 15 % high.
The plain form of equation 3.5, with an ideal amplifier, agrees with ngspice's own integrated input noise within 0.02 % at two points (`tests/size_noise.rs`), which checks the integral itself.

Currents follow the bias the plan draws. The gm-constant core gives n UT / R, so its factor at a point is n T / R against the typical point, with n from the nfet fit and R from the res_high_po table (1.441 at ff, 125 C, low R). The flat reference for IB2 follows 1/R only (1.097 there). Power counts every branch of the budget table. The passives' tables are read by their own corner, so a point may pair any transistor corner with any resistor and capacitor corner.

## The search

The sizer chooses the tail and second-stage currents (40 to 160 uA in 10 uA steps), the pair's L (0.9 to 4 um) and finger count (10 um fingers, multiples of 4), M3/M4's L (0.5, 1 or 2 um) and fingers (2, 4 or 8 of 5 um), M6's fingers (2 to 12 of 10 um at L = 0.5 um), the cascodes' L (0.5 or 1 um) and fingers (2 or 4 of 10 um), Rz as 1 to 6 over gm6, Cc (0.1 to 0.4 pF) and Cf (0.1 to 0.26 pF).
Rf is drawn as 20 res_high_po segments of 1.41 um for the specification's 60 kOhm.
Pair lengths of 0.5 and 0.7 um are left out. With the first, lumped noise model their designs came back from ngspice with the noise 15 to 21 % above the prediction and the phase margin 15 to 20 % below it.

It works in three steps:

1. At each tail current and pair length, the quietest pair width at the noise rows' points, kept if it meets 6 nA.
2. Every pair with every second-stage current, sorted by power at the power rows' points.
3. For each in that order, every device choice of the loop (mirror, second stage, cascodes) that keeps the offset rule, with every Rz, Cc and Cf, until one meets every binding row but power and the own row. Rows are judged in order of cost, and the scan of a choice stops at the first miss before the loop's rows.

The own row phase_margin_qpc_open comes after the binding ones. The search takes a higher current pair for it only while the power row still holds there. If no candidate within the power row meets it, the least power that meets every binding row is written, and the report names the own row's miss (`tests/size.rs` checks both cases on a small grid).
A choice is refused when its systematic input offset is above 1 mV at any of 31 points: tt, 27 C, and every process corner at -40 C and 125 C with each resistor and capacitor corner. IB follows the core and IB2 the flat reference, so M3's and M6's source-gate voltages part most at the ends of the temperature range (design review R31). The offset is that difference times the first stage's output conductance (M4's own and the cascoded pair's) over gm1.
If no choice meets every binding row but power, the design whose worst row comes closest is written, and the report names every row it misses and by how much.

The rows and their hardest points come from the specification, the corner crossings among them (design review R29): bandwidth and noise at ss and at ff with high R and C, 125 C, 3.0 V, the phase margin at four ff points with low R and C and at ss, 27 C and sf, 125 C, 3.0 V with low R and C, the open-QPC margin at ss, 27 C and at sf and ff, 125 C, 3.0 V with low R and C, the power at ff, fs and ss with low R and C, 125 C, 3.6 V, the transimpedance at ff, -40 C, and the ota's DC gain at five corners at 125 C and at tt.
A test reads the crossing points and the open QPC back from the specification's targets.

There is no blanket margin. The first search takes the fits' rms errors as margins, moving gm, the capacitances, gamma, the flicker coefficient and gds in the direction that hurts each row. The sizer then simulates that design with the prediction benches at tt, 27 C and at every point of every row, with IB and IB2 from the bias cell simulated there. Each later search moves each row's predicted figure by the worst ratio that ngspice has shown so far on that figure, at tt or at any of the row's points, where it hurts. The model misses what moves a figure between a row's points (the supply for the phase margin, the slow nfet's Vgs/R current in IB2 for the power), so the model's own worst point is not always ngspice's. There are three searches.

## Results

From `make size` on the tree committed as ce3f7c5 (277.9 s of search on 6 threads, 4 min 43 s in all):

| row | hardest point | predicted, corrected | limit |
|---|---|---|---|
| bandwidth | ss, 125 C, 3.0 V, high | 10.03 MHz | 10 MHz |
| phase_margin | ff, 125 C, 3.6 V, low | 45.2 deg | 45 deg |
| phase_margin | ff, 27 C, 3.0 V, low | 46.5 deg | 45 deg |
| input_noise | ss, 125 C, 3.0 V, high | 5.77 nA | 6 nA |
| power | ff, 125 C, 3.6 V, low | 0.974 mW | 1 mW |
| ota_dc_gain | ff, 125 C, 3.6 V, low | 65.4 dB | 62 dB |

Every row is met. The first search, with the fits' errors only, chose a 50 uA tail and an 80 uA second stage. ngspice then read the phase margin 5.4 % under the model at the worst of the margin's four points, and the power 4.2 % over it once the bias cell's own currents were counted, and the second and third searches took those ratios (0.936 and 1.048 at the end) and chose the design below.

The design that was written (`designs/tia.toml`):

| device | size | at tt, 27 C |
|---|---|---|
| M1, M2 | 20 fingers of 10 um x 0.9 um a side | 20 uA each, IC 0.061, gm 388 uS |
| M3, M4 | 4 fingers of 5 um x 1 um | IC 1.8, gm 180 uS |
| M6 | 6 fingers of 10 um x 0.5 um | 140 uA, IC 1.4, gm 1.27 mS |
| MB and M5 | 2 and 8 fingers of 5 um x 2 um | 10 uA into IB, 40 uA tail |
| MB2 and M7 | 2 and 28 fingers of 5 um x 2 um | 10 uA into IB2, 140 uA second stage |
| Cc, Rz | 12.095 um square, 1.41 x 12.49 um | 0.300 pF, 3.15 kOhm (4 over gm6) |
| Cf, Rf | 10.805 um square, 20 segments of 1.41 x 11.82 um | 0.247 pF, 60.0 kOhm (0.254 pF and 61.2 kOhm with the allowance) |

Its prediction table from `hoy verify tia` at commit b54c043 (the benches' ota and feedback cells carry the wiring allowance):

| figure | predicted | ngspice | error |
|---|---|---|---|
| gm1 | 388.4 uS | 394.8 uS | 1.6 % |
| gm3 | 179.9 uS | 184.1 uS | 2.3 % |
| gm6 | 1.268 mS | 1.315 mS | 3.5 % |
| DC gain | 68.4 dB | 70.7 dB | 22.6 % on the linear gain, a listed miss |
| GBW, abs(A) f at 1 MHz | 192.7 MHz | 183.7 MHz | 4.9 % |
| transimpedance | 61.16 kOhm | 61.17 kOhm | 0.0 % |
| bandwidth | 13.91 MHz | 14.44 MHz | 3.6 % |
| phase margin | 55.0 deg | 52.5 deg | 4.7 % |
| input noise | 4.719 nA | 4.535 nA | 4.1 % |
| noise density at 1 MHz | 0.876 pA/rtHz | 0.863 pA/rtHz | 1.5 % |
| supply current | 200.0 uA | 200.4 uA | 0.2 % |
| systematic offset | 0.749 mV | 0.674 mV | 11.1 % |

The DC gain line misses the 20 % of the table and is listed on `signoff/pending` (hoy:verify:tia:dc_gain). The model reads the gain 2.2 dB low, because gds is fitted at one VDS a device, which is on the safe side for the ota_dc_gain row. Every other line passes.

After the last search, `hoy size` runs the prediction benches again at every point of the rows it judged, with IB and IB2 from the bias cell simulated there, and reports each row's own figure (the run above, schematic netlists with the allowance):

| row | point | model | ngspice |
|---|---|---|---|
| bandwidth | ss, 125 C, 3.0 V, high | 10.03 MHz | 10.33 MHz |
| phase_margin | ff, -40 C, 3.6 V, low | 51.0 deg | 47.6 deg |
| phase_margin | ff, 125 C, 3.6 V, low | 48.2 deg | 46.9 deg |
| phase_margin | ff, 27 C, 3.0 V, low | 49.6 deg | 46.4 deg |
| phase_margin | ff, 125 C, 3.0 V, low | 48.2 deg | 46.3 deg |
| input_noise | ss, 125 C, 3.0 V, high | 5.77 nA | 5.67 nA |
| ota_dc_gain | ff, 125 C, 3.6 V, low | 64.8 dB | 67.2 dB |
| power, the ota's and the bias cell's | ff, 125 C, 3.6 V, low | 0.930 mW | 0.974 mW |

The model figures in this table are uncorrected; the search judged them after the ratios above.
signoff then measured the drawn tia on its extracted netlist (`doc/tia.md`): bandwidth 10.28 MHz, phase margin 45.24 degrees at ff, 27 C, 3.0 V, power 0.969 mW and the ota's DC gain 65.9 dB, every one met.
The stretch row ota_offset_sigma is missed at 2.16 mV against 2 mV from 40 samples at tt (`signoff run` at 63556c6, and again in `.ci/run` at 2345f79). The sizer does not weigh mismatch.

With a quarter-width pair the predicted noise at ss, 125 C is 6.77 nA, over the 6 nA row, so with Rf at 60 kOhm the quarter_input_pair fault may be caught, unlike design review R9's expectation for 100 kOhm. The bandwidth there is 9.47 MHz.
The report also gives the noise predicted at 4.2 K from the -40 C fits with the thesis's alpha = 52 and beta = 10 (section 3.4.1), now 3.30 nA with Rf at 60 kOhm (2.87 nA at 100 kOhm). It is a stated model outside the kit's range and is not a pass mark.

With the weak-inversion patch of the fault weak_inversion_sizer, the same table misses gm3 by 145 %, gm6 by 138 % and the DC gain by 98 %, none of them listed, so `hoy verify tia` fails and signoff's faults check catches the fault (`signoff run signoff/tia.toml` at commit 71db8c9). gm1 still passes, because the pair sits in weak inversion (IC 0.06), where the patched equation is nearly right.

## Run time

`doc/bench/noise_grid.md` times the model against ngspice over the input pair's W x L grid of the search (6 lengths by 24 finger counts) at one tail current, in one run at commit 2d0e16f on one thread each.
The model took 14.3 ms for the 144 points once its fits were made (2.18 s with the reading of the tables), and ngspice's `predict_noise` bench took 33.4 s, so ngspice is about 2,300 times slower per point.
A whole `hoy size`, with its 1,533,744 candidates and its three rounds of prediction benches, took 624.1 s on one thread and 165.6 s on eight.
At ngspice's 232 ms a point, the same candidates would take about 99 hours (an estimate from the per-point time, not a run).
The same run also gives the model's noise error over the grid: 8.2 % rms, at most 17.5 % high.

## What the model still misses

The phase margin is predicted 4 to 7 % high on the sized designs, and the error grows with the second-stage current. The corrections now carry that error from each row's own points, but one ratio is applied to all of a row's points, so a point whose error is smaller is judged a little harshly.
The loop model does not see the supply, so the phase margin's 3.0 V points differ from its 3.6 V points only through the corrections that ngspice measured there.
The DC gain is predicted about 2 dB low, because gds is fitted at one VDS a device.
Mismatch is not part of the search, so the offset rows are left to chance.
The wiring allowance is lumped to ground and fitted to one generator. On the design above it still leaves about a degree of phase margin to extraction at ff, 27 C, 3.0 V (46.4 degrees in ngspice with the allowance, 45.2 extracted), and it must be fitted again whenever the ota's or the tia's layout changes.
The search only sees the bias cell through the corrections; its own factors (n T / R for IB, 1 / R for IB2) read IB2 about 4 % low at ff, 125 C, 3.6 V.
