# The bias cell

The bias cell gives the ota its two bias currents and the read-out its reference voltage.
A gm-constant core (the spin-qubit read-out thesis, section 3.9 and figure 3.29) sets a PTAT current of about 5 uA from one res_high_po resistor.
Mirrors of that current feed the ota's first stage through IB, bias a Vgs/R reference that is flat in temperature for IB2, and feed the VREF generator.
A start-up injector pulls the core out of its zero-current state and is off once the core runs.
The cell is sized by hand in `designs/bias.toml` and drawn by `src/layout/bias.rs`.

## Operation

### Core

MN1 and MN2 are a weak-inversion NMOS pair with a width ratio of 4, and R1 sits under MN2.
The PMOS mirror MP1/MP2 forces equal currents in both branches, so the drop across R1 is set by the pair's Vgs difference, which is about 53 mV at 27 C.
The current therefore grows as UT/R1 and is about 5 uA per branch at tt, 27 C.
MN1 runs at an inversion coefficient of 0.09 at tt, 27 C by the char tables' fit (`src/model`, VDS = 1 V), and MN2 at a quarter of that.
Every PMOS mirror device is the same finger of 4 um by 4 um, which carries 1 uA off the core's gate PG, so a mirror ratio is just a finger count.
We kept L at 4 um on all of them because the outputs sit up to 2.7 V below VDD while the diodes see only their own Vsg.

### Start-up

MSU is the injector. Its drain is on PG, its source on VSS and its gate on the net SU.
While the cell is dead, NG and VR are near 0 V, so the pull-up MSP holds SU high and MSU drags PG down.
That turns the PMOS mirror on, NG rises, and MSN pulls SU back to within 42 mV of VSS.
MSP's gate is on VR rather than VSS, so that once VREF is up its standing current drops to 0.25 uA at tt, 27 C.
The injector works from DC, not from a capacitive kick, so a 1 ms ramp starts the cell as well as a 10 us one.

The injector is needed. With MSU's gate tied to VSS, VREF is still under 1.2 V 200 us after the 10 us ramp at 12 of the 30 points (all ten at -40 C, and ss and fs at 27 C and 3.0 V), and 2 ms after the 1 ms ramp at 7 of them.

### IB

MPB copies the core with 10 fingers, so IB is 10 uA at tt, 27 C and grows with temperature as the core does.

### Vgs/R reference and IB2

MPA feeds 1 uA from the core into the diode MNA, and the follower MNF holds MNA's Vgs across R2.
The R2 current (about 2 uA) comes from the PMOS diode MPD, whose gate PD is the flat reference.
The loop through MNA and MNF has no zero-current state of its own, because MPA's current comes from the core.
We started it dead on purpose (FG and RV at 0 V, the core running) at tt, 27 C, 3.3 V, at ss, -40 C, 3.0 V and at ff, 125 C, 3.6 V. FG was back at its operating value within 1 us, and IB2 within 2.5 % of its own by 5 us.

IB2 is the sum of 6 fingers off PD (Vgs/R, falling with temperature) and 4 fingers off PG (PTAT), about 60 % and 40 % of the current.
The two slopes cancel to within 2.3 % from -40 C to 125 C at every corner and supply.
A V/R current still follows the resistor corner, so IB2 is 1.155 times its typical value at ff, 125 C, 3.6 V with low R, against 1.45 for IB.
The ota mirrors IB2 through a diode MB2 of its own into M7 (24 fingers against 2 in the sized design), which gives 120 uA at the typical 10 uA.

### VREF

The VREF branch passes 3 fingers off PG and 2 off PD through RR into the diode MNR.
VREF is then MNR's Vgs, plus the PTAT drop of the first part across RR, plus RR/R2 times MNA's Vgs from the second.
The two Vgs terms fall with temperature and the PTAT term rises, and with these sizes VREF moves by at most 23 mV over temperature and supply at any one corner.
What is left is the process spread of the nfet's Vgs, from 1.422 V at sf to 1.597 V at fs.
R1, R2 and RR are all 0.69 um wide and drawn in the same 22 um segments, so their ratios hold at every resistor corner.

RF (1.22 MOhm) and six MiM capacitors (10.9 pF) filter VR into VREF.
With the generator's own 135 kOhm, the pole is at 10.7 kHz at tt, 27 C, and at most 14.2 kHz (ff, 3.6 V, -40 C). By hand, 1/(2 pi x 1.355 MOhm x 10.9 pF) gives 10.8 kHz.
Note that VREF has about 1.36 MOhm of DC source resistance. It must only drive gates, such as the ota's INP, and any other load needs a buffer.

## Ports

| port | direction | description |
|---|---|---|
| VREF | output | 1.5 V reference, filtered, for gates only |
| IB | output | 10 uA sourced from VDD into the ota's diode MB |
| IB2 | output | 10 uA sourced from VDD into the ota's diode MB2, flat in temperature |
| VDD | supply | 3.0 V to 3.6 V, body of every pfet |
| VSS | supply | ground, body of every nfet and substrate of every resistor |

SU is an inner net. Benches read it as `v(xdut.SU)`.

## Sizes

W is per finger. Resistances and capacitances are at tt, 27 C from the kit's models.

| device | kind | W x L (um) | fingers | nets (d g s) | role |
|---|---|---|---|---|---|
| MN1 | nfet_g5v0d10v5 | 10 x 2 | 11 | NG NG VSS | core diode |
| MN2 | nfet_g5v0d10v5 | 10 x 2 | 44 | PG NG NS | core, ratio 4 |
| MP1, MP2 | pfet_g5v0d10v5 | 4 x 4 | 5 each | NG PG VDD, PG PG VDD | core mirror, 5 uA |
| MSU | nfet_g5v0d10v5 | 1 x 1 | 1 | PG SU VSS | start-up injector |
| MSP | pfet_g5v0d10v5 | 0.42 x 20 | 1 | SU VR VDD | pull-up on SU |
| MSN | nfet_g5v0d10v5 | 10 x 2 | 2 | SU NG VSS | pulls SU down once the core runs |
| MPB | pfet_g5v0d10v5 | 4 x 4 | 10 | IB PG VDD | IB output |
| MPA | pfet_g5v0d10v5 | 4 x 4 | 1 | FG PG VDD | bias of MNA |
| MNA | nfet_g5v0d10v5 | 5 x 2 | 1 | FG RV VSS | Vgs source |
| MNF | nfet_g5v0d10v5 | 5 x 2 | 2 | PD FG RV | follower |
| MPD | pfet_g5v0d10v5 | 4 x 4 | 2 | PD PD VDD | flat reference diode |
| MPO | pfet_g5v0d10v5 | 4 x 4 | 6 | IB2 PD VDD | IB2, Vgs/R part |
| MPT | pfet_g5v0d10v5 | 4 x 4 | 4 | IB2 PG VDD | IB2, PTAT part |
| MPR | pfet_g5v0d10v5 | 4 x 4 | 3 | VR PG VDD | VREF branch, PTAT part |
| MPRD | pfet_g5v0d10v5 | 4 x 4 | 2 | VR PD VDD | VREF branch, Vgs/R part |
| MNR | nfet_g5v0d10v5 | 5 x 2 | 2 | VD VD VSS | VREF diode |
| R1 | res_high_po | 0.69 x 22 | 1 segment | NS to VSS | 10.9 kOhm |
| R2 | res_high_po | 0.69 x 22 | 40 segments | RV to VSS | 435 kOhm |
| RR | res_high_po | 0.69 x 22 | 11 segments | VR to VD | 120 kOhm |
| RF | res_high_po | 0.35 x 40 | 30 segments | VR to VREF | 1.22 MOhm |
| MDP | pfet_g5v0d10v5 | 4 x 4 | 4 | VDD VDD VDD | dummies at the ends of the two PMOS output rows |
| CF1 to CF6 | cap_mim_m3_1 | 30 x 30 | | top on VREF | 1.82 pF each |

## Layout

`hoy gen` draws the cell as the ota is drawn: every row of fingers sits on one diffusion inside its own tap ring, the resistors and capacitors are blocks of their own, and the blocks are stacked upward and wired from one met1 trunk a net in a channel on the left.
The five ports are pins at the top of their trunks, and SU is labelled on its trunk (met1, text only) so that benches can probe `v(xdut.SU)` on the extracted netlist.
The cell is 81.915 um wide and 344.765 um tall (28,241 um2).

| row, from the bottom | fingers | arrangement |
|---|---|---|
| MN2, first half | 22 | sources on NS, gates strapped above |
| MN2, second half | 22 | as the first |
| MN1 and MSN | 11 + 2 | starts on a drain, because MN1 has an odd count |
| MNA and MNR | 1 + 2 | starts on MNA's drain |
| MNF | 2 | sources on RV |
| MSU | 1 | |
| MP1 and MP2 | 5 + 5 | interdigitated (A BBAA BBAA B), drains at both ends |
| MPB and MPT | 10 + 4 | spread in pairs, a dummy finger of MDP at each end |
| MPD, MPO and MPRD | 2 + 6 + 2 | MPD in the middle, MPO and MPRD spread, a dummy finger of MDP at each end |
| MPA and MPR | 1 + 3 | drains at both ends |
| MSP | 1 | |

The NMOS rows have p+ rings on VSS, and each PMOS row sits in its own n-well with an n+ ring on VDD.
Above the rows come R1, R2, RR and RF, and then CF1 to CF6 in three pairs side by side.
The right capacitor of each pair sits 2 um higher than the left one, so its met2 exits pass under the left one at heights of their own.

MSP is only 0.42 um wide, which leaves no room over its diffusion for two met2 buses.
For a finger that holds one contact across, the row generator therefore runs the met1 columns past the diffusion and moves the strap and the ring out to clear them. Wider fingers are drawn as before.

Dummies only fit where a row ends on its source, because the dummy finger shares the end region.
MP1/MP2, MN1/MSN and MPA/MPR have odd finger counts, so their rows end on drains and have no dummies.
MN1 and MN2 have different sources (VSS and NS) and cannot share a diffusion, so the ratioed pair sits in three separate rows instead of being interdigitated.

## Results

Unless a table says otherwise, every figure below is from ngspice on the schematic netlist, one thread a run, with the kit's continuous model files loaded as `src/spice` loads them.
ss carries high R and C, ff low R and C, and tt, sf and fs nominal ones.
The 30 points are the five corners at 3.0 V and 3.6 V and at -40 C, 27 C and 125 C.
`signoff sim` gave the same figures to within 0.09 % for `bias_op` and `bias_startup` at all 30 points, run on a configuration of our own that names the generated `bias.spice` as the schematic.

### Operating point

From `benches/bias_op.sp`, with both outputs held at 0.9 V.

| figure | typical (tt, 27 C, 3.3 V) | lowest | highest |
|---|---|---|---|
| ibias_a | 10.03 uA | 7.12 uA (ss, 3.0 V, -40 C) | 14.54 uA (ff, 3.6 V, 125 C) |
| ib2_a | 9.98 uA | 8.85 uA (ss, 3.0 V, -40 C) | 11.53 uA (ff, 3.6 V, 125 C) |
| vref_v | 1.508 V | 1.422 V (sf, 3.0 V, 125 C) | 1.597 V (fs, 3.6 V, 125 C) |
| su_v | 12.4 mV | 3.9 mV (ss, 3.0 V, -40 C) | 41.4 mV (ff, 3.6 V, -40 C) |

IB2 spans 0.887 to 1.155 times its typical value, and IB spans 0.710 to 1.450 times.
VREF stays 72 mV inside the lower end of the 1.35 V to 1.65 V window and 53 mV inside the upper end.

| corner | ibias_a (uA) | ib2_a (uA) | vref_v (V) |
|---|---|---|---|
| tt | 7.98 to 12.58 | 9.76 to 10.08 | 1.501 to 1.516 |
| ss | 7.12 to 11.21 | 8.85 to 9.11 | 1.523 to 1.539 |
| ff | 9.21 to 14.54 | 11.10 to 11.53 | 1.477 to 1.500 |
| sf | 7.96 to 12.55 | 9.32 to 9.66 | 1.422 to 1.436 |
| fs | 8.01 to 12.61 | 10.21 to 10.51 | 1.579 to 1.597 |

From 40 mismatch samples at tt (`signoff sim` of `bias_op`), the sigma of ibias_a is 0.221 uA (2.2 % of the mean), of ib2_a 0.152 uA and of vref_v 11.4 mV.

### Operating point after extraction

`signoff run --only drc,lvs,pex,lef` passes on the bias cell with a configuration that names its layout and LEF (106 devices and 5 ports match, 1,363 fF of wiring in the rc netlist).
`signoff run --only spec` then runs `bias_op` on the extracted rc netlist at the 30 points.

| figure | tt, 27 C, 3.0 V | tt, 27 C, 3.6 V | lowest | highest |
|---|---|---|---|---|
| ibias_a | 9.89 uA | 10.12 uA | 7.11 uA (ss, 3.0 V, -40 C) | 14.50 uA (ff, 3.6 V, 125 C) |
| ib2_a | 9.84 uA | 10.00 uA | 8.80 uA (ss, 3.0 V, -40 C) | 11.45 uA (ff, 3.6 V, 125 C) |
| vref_v | 1.505 V | 1.517 V | 1.425 V (sf, 3.0 V, -40 C) | 1.601 V (fs, 3.6 V, 125 C) |
| su_v | 5.8 mV | 24.3 mV | 4.3 mV (ss, 3.0 V, -40 C) | 41.5 mV (ff, 3.6 V, -40 C) |

The sigma of ibias_a over 40 mismatch samples at tt is 2.49 % of the mean.
Note that the draws change with the extracted netlist's device order, so this figure moved from 2.37 % to 2.49 % when only the capacitors were moved.
The ota's benches, fed from the extracted bias cell, give a DC gain of 64.99 dB at worst (ff, 125 C, 3.0 V) against 62 dB, and an input offset sigma of 1.89 mV from 40 samples at tt.

### Start-up

From `benches/bias_startup.sp`. The supply ramps from 0 V in 10 us and, in a second run, in 1 ms, and the outputs are loaded by copies of the ota's diodes.
VREF is read 200 us after the fast ramp starts and 2 ms after the slow one, and su_v is read 200 us after the fast ramp starts.
Each cell gives the range over the corner's six points.

| corner | vref_fast_v (V) | vref_slow_v (V) | su_v (mV) | IB2 after the fast ramp (uA) | IB2 after the slow ramp (uA) |
|---|---|---|---|---|---|
| tt | 1.501 to 1.516 | 1.501 to 1.516 | 5.1 to 35.3 | 9.74 to 10.08 | 9.74 to 10.08 |
| ss | 1.523 to 1.539 | 1.523 to 1.539 | 3.9 to 29.8 | 8.82 to 9.10 | 8.82 to 9.10 |
| ff | 1.477 to 1.500 | 1.477 to 1.500 | 6.3 to 41.4 | 11.08 to 11.53 | 11.08 to 11.53 |
| sf | 1.422 to 1.436 | 1.422 to 1.436 | 5.3 to 35.5 | 9.31 to 9.67 | 9.31 to 9.67 |
| fs | 1.579 to 1.597 | 1.579 to 1.597 | 4.9 to 35.0 | 10.17 to 10.50 | 10.17 to 10.50 |

Both ramps end at the operating point of `bias_op` (VREF within 0.07 mV, IB2 within 0.4 %, the rest being the diode load against the 0.9 V source).
With SU tied to VDD instead, su_v reads 3.0 V to 3.6 V and VREF 2.85 V to 3.52 V at every point, so a stuck injector fails all three start-up rows.

### Power

Branch currents at tt, 27 C, 3.3 V and at ff, 125 C, 3.6 V with low R, from the drain currents of the PMOS devices in the `bias_op` circuit.
The IB and IB2 outputs are counted here, because the ota's diodes draw them from this cell's supply.

| branch | devices | tt, 27 C, 3.3 V (uA) | ff, 125 C, 3.6 V, low R (uA) | factor |
|---|---|---|---|---|
| core, two branches | MP1, MP2 | 9.93 | 14.38 | 1.45 |
| IB output | MPB | 10.03 | 14.54 | 1.45 |
| VREF branch | MPR, MPRD | 4.95 | 6.21 | 1.25 |
| Vgs/R reference | MPA, MPD | 2.93 | 3.29 | 1.12 |
| IB2 output | MPO, MPT | 9.98 | 11.53 | 1.16 |
| start-up pull-up | MSP | 0.25 | 0.46 | 1.84 |
| total | | 38.07 | 50.40 | 1.32 |
| power | | 126 uW | 181 uW | |

The budget's rows for these branches add up to 35 uA typical and 50 uA at the hardest point.
The cell is 0.4 uA over at the hardest point. The Vgs/R reference with the IB2 output takes 14.8 uA against its row's 12 uA, and the start-up pull-up has no row, while the core, IB and the VREF branch stay 2.9 uA under theirs.

### Other figures

These come from study decks that are not kept in `benches/`.

| figure | value | where |
|---|---|---|
| phase margin of the MNA/MNF loop (Tian's probe at MNF's gate) | 56.7 degrees at worst, crossover 43 MHz to 78 MHz | worst at fs, 3.6 V, -40 C |
| VREF filter pole (current into VR against VREF) | 8.2 kHz to 14.2 kHz, 10.7 kHz typical | ss, 3.6 V, 125 C to ff, 3.6 V, -40 C |
| VREF noise, 200 kHz to 10 MHz | 4.4 uV to 8.0 uV, 5.9 uV typical | ss, 3.0 V, -40 C to ff, 3.6 V, 125 C |
| VREF noise density at 1 kHz | 0.63 uV per root Hz | tt, 27 C |
| inversion coefficient of MN1 and MN2 | 0.093 and 0.023 at tt, 27 C, 0.131 and 0.033 at ff, 125 C | char tables' fit at VDS = 1 V |

## Running the benches

Both decks feed the cell from `{vdd}` and name no models, so signoff supplies the models, the temperature and the netlist.
`bias_startup` changes its ramp with `alterparam tramp=1m` and `reset` between its two transients.
Each transient's largest step is its length over 2000 or 2200 points.

`hoy size` copies `designs/bias.toml` into `designs/tia.toml` as it is, and `hoy gen` writes `bias.spice`, `bias.gds` and `bias.lef` beside the ota's views. signoff runs `bias_op` on it at every corner, for the bias spread rows.
To run a deck by hand, put the model lines that `src/spice` writes (parameters of the corner, global, fet, resistor and capacitor models, and `.temp`), `.param vdd=3.3` and `.include build/tia/bias.spice` right after its title line, and run `ngspice -b` in a folder whose `.spiceinit` says `set num_threads=1`.

## Known weaknesses

- IB spans 7.12 uA to 14.54 uA, so the bias_corner_spread stretch row (7 uA to 13 uA) is missed at ff, 125 C at both supplies, as the plan expects of a core whose current grows as UT/R.
- MN1's inversion coefficient is 0.093 at tt, 27 C but 0.131 at ff, 125 C, where the core carries 1.45 times its current. Holding 0.1 there too would take 15 fingers for MN1 and 60 for MN2.
- VREF is a high-impedance output (about 1.36 MOhm at DC). A DC load of 10 nA would move it by about 14 mV.
- Most of VREF's spread is the nfet's process corner (sf against fs), which no resistor ratio can remove.
- The start-up pull-up MSP passes up to 0.58 uA (ff, 3.6 V, -40 C) for as long as the cell runs.
- The cell holds 10.9 pF of MiM for the VREF filter, about 5,450 um2 of capacitor alone.
- The Vgs/R reference and the IB2 output are 2.8 uA over their budget row at ff, 125 C, 3.6 V.
- Only `bias_op` has been run on the extracted netlist. The loop margin, the filter pole, VREF's noise and start-up have not been checked after extraction.
- The layout is simple rather than compact. The capacitors take about a third of the cell's height, and the stack of single-row blocks leaves much of the width to the right of the narrow rows empty.
- MN1 and MN2 sit in separate rows, and the core mirror MP1/MP2 and the MN1/MSN and MPA/MPR rows have no dummies.
- `signoff/tia.toml` still leaves the bias cell's layout and LEF empty, so a plain `signoff run` does not check them.
