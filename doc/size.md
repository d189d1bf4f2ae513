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

From `make size` on the tree committed as 7630d99 (353.3 s of search on 4 threads, 6 min 10 s in all, while other runs shared the machine):

| row | hardest point | predicted, corrected | limit |
|---|---|---|---|
| bandwidth | ss, 125 C, 3.0 V, high R and C | 10.80 MHz | 10 MHz |
| bandwidth | ff, 125 C, 3.0 V, high R and C | 10.81 MHz | 10 MHz |
| phase_margin | sf, 125 C, 3.0 V, low R and C | 53.5 deg | 45 deg |
| phase_margin_qpc_open (own) | sf, 125 C, 3.0 V, low R and C | 48.0 deg | 45 deg |
| phase_margin_qpc_open (own) | ff, 125 C, 3.0 V, low R and C | 48.2 deg | 45 deg |
| input_noise | ff, 125 C, 3.0 V, high R and C | 5.60 nA | 6 nA |
| power | ff, 125 C, 3.6 V, low R and C | 0.575 mW | 1 mW |
| ota_dc_gain | ff, 125 C, 3.6 V, low R and C | 71.0 dB | 62 dB |

Every row is met, the own row too. All three searches chose the grid's least currents, 40 uA in the tail and 40 uA in the second stage, because the cascode compensation holds both margins with them. The first search, with the fits' errors only, chose Cc of 0.40 pF and Cf of 0.12 pF. ngspice then read the phase margin 3.7 % under the model at the worst of its six points, the bandwidth 0.9 % under it, and the power 7.5 % over it at fs and ss with low R and C, where the slow nfet's Vgs/R current in IB2 is largest, and the later searches took those ratios (0.942, 0.991 and 1.075 at the end).

The design that was written (`designs/tia.toml`):

| device | size | at tt, 27 C |
|---|---|---|
| M1, M2 | 20 fingers of 10 um x 0.9 um a side | 20 uA each, IC 0.061, gm 388 uS |
| M1C, M2C | 2 fingers of 10 um x 1 um | IC 0.87, gm 261 uS |
| M3, M4 | 8 fingers of 5 um x 2 um | IC 3.2, gm 161 uS |
| M6 | 2 fingers of 10 um x 0.5 um | 40 uA, IC 1.2, gm 386 uS |
| MBC, MB and M5 | 2, 2 and 8 fingers of 5 um x 2 um | 10 uA into IB, 40 uA tail |
| MB2 and M7 | 2 and 8 fingers of 5 um x 2 um | 10 uA into IB2, 40 uA second stage |
| Cc, Rz | 11.03 um square, 1.41 x 55.09 um | 0.250 pF, 12.97 kOhm (5 over gm6) |
| Cf, Rf | 9.335 um square, 20 segments of 1.41 x 11.82 um | 0.180 pF (0.192 pF with the allowance), 60.0 kOhm (61.2 kOhm with it) |

Its prediction table from `hoy verify tia` on the same tree (the benches' ota and feedback cells carry the allowance):

| figure | predicted | ngspice | error |
|---|---|---|---|
| gm1 | 388.4 uS | 397.9 uS | 2.4 % |
| gm3 | 161.5 uS | 161.6 uS | 0.1 % |
| gm6 | 385.7 uS | 401.1 uS | 3.8 % |
| DC gain | 75.0 dB | 77.5 dB | 25.1 % on the linear gain, a listed miss |
| GBW, abs(A) f at 1 MHz | 226.9 MHz | 217.9 MHz | 4.1 % |
| transimpedance | 61.21 kOhm | 61.21 kOhm | 0.0 % |
| bandwidth | 15.03 MHz | 15.54 MHz | 3.3 % |
| phase margin | 66.2 deg | 64.4 deg | 2.8 % |
| phase margin with the QPC open | 60.2 deg | 58.4 deg | 3.2 % |
| input noise | 4.594 nA | 4.385 nA | 4.8 % |
| noise density at 1 MHz | 0.859 pA/rtHz | 0.839 pA/rtHz | 2.3 % |
| supply current | 100.0 uA | 99.8 uA | 0.2 % |
| systematic offset | 0.332 mV | 0.311 mV | 6.8 % |

The DC gain line misses the 20 % of the table and is listed on `signoff/pending` (hoy:verify:tia:dc_gain). The model reads the gain 2.5 dB low, because gds is fitted at one VDS a device and the cascodes' body effect is left out (design review T9), which is on the safe side for the ota_dc_gain row. Every other line passes.

signoff then measured the drawn tia on its extracted netlist (`doc/tia.md`): at the locked points the bandwidth at 11.13 MHz, the phase margin at 54.8 degrees and with the QPC open at 49.1 degrees, the noise at 5.69 nA, the power at 0.549 mW and the DC gain at 73.2 dB, and at the crossings 10.93 MHz, 54.2 and 48.6 degrees, 5.73 nA and 0.571 mW. Where the sizer predicted the open-QPC margin (48.0 and 48.2 degrees), extraction gave 0.6 to 0.9 degrees more.
The stretch row ota_offset_sigma is met at 1.10 mV from 40 samples at tt, where the Miller design read 2.16 mV, because the cascodes hold M1's and M2's drains and the mirror is longer. The sizer does not weigh mismatch.

With a quarter-width pair the predicted noise at ff, 125 C, 3.0 V, high R and C is 6.48 nA, over the 6 nA row, so the quarter_input_pair fault is expected to be caught, and the bandwidth there is 10.46 MHz, over the 10 MHz row, so the bandwidth fault of the same patch is expected to be missed (it is, `doc/tia.md`).
The report also gives the noise predicted at 4.2 K from the -40 C fits with the thesis's alpha = 52 and beta = 10 (section 3.4.1), 2.98 nA. It is a stated model outside the kit's range and is not a pass mark.

With the weak-inversion patch of the fault weak_inversion_sizer, the table misses gm3 by 170 % and gm6 by 98 %, none of them listed, so `hoy verify tia` fails and signoff's faults check catches the fault (`signoff run signoff/tia.toml` at 5381342). gm1 still passes, because the pair sits in weak inversion (IC 0.06), where the patched equation is nearly right.

## Run time

`doc/bench/noise_grid.md` times the model against ngspice over the input pair's W x L grid of the search (6 lengths by 24 finger counts) at one tail current, in one run at commit 2d0e16f on one thread each.
The model took 14.3 ms for the 144 points once its fits were made (2.18 s with the reading of the tables), and ngspice's `predict_noise` bench took 33.4 s, so ngspice is about 2,300 times slower per point.
A whole `hoy size`, with its 1,533,744 candidates and its three rounds of prediction benches, took 624.1 s on one thread and 165.6 s on eight.
At ngspice's 232 ms a point, the same candidates would take about 99 hours (an estimate from the per-point time, not a run).
The same run also gives the model's noise error over the grid: 8.2 % rms, at most 17.5 % high.

## What the model still misses

The phase margin is predicted 3 to 7 % high against ngspice on the schematic with the allowance, and the corrections carry that error from each row's own points. One ratio is applied to all of a row's points, so a point whose error is smaller is judged a little harshly.
The loop model does not see the supply, so the phase margin's 3.0 V points differ from its 3.6 V points only through the corrections that ngspice measured there.
The DC gain is predicted about 2.5 dB low, because gds is fitted at one VDS a device and the cascodes' body effect is left out.
The cascodes' fits are read at VSB = 0.8 V, the tables' largest, although XC sits near 1.05 V.
Mismatch is not part of the search, so the offset rows are left to chance.
The allowance is fitted to one generator and must be fitted again whenever the ota's or the tia's layout changes. With its couplings it costs the phase margin 2.25 degrees at ff, 27 C, 3.0 V where extraction cost 1.30, on the safe side, and it left the open-QPC margin 0.6 to 0.9 degrees under the extracted figures.
The search only sees the bias cell through the corrections; its own factors (n T / R for IB, 1 / R for IB2) read the power 7.5 % low at ss with low R and C, 125 C, 3.6 V, which the correction carries.
The search now takes up to 6 minutes on 4 threads, because every candidate is judged at 13 points and the open-QPC loop at three of them.
