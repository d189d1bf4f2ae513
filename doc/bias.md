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
While the cell is dead, NG and VR are near 0 V, so the pull-up holds SU high and MSU drags PG down.
That turns the PMOS mirror on, NG rises, and MSN pulls SU back to within 14 mV of VSS (20 mV at the crossed corners).
The pull-up is MSP and MSP2 in series, a 40 um gate made of two, because the kit models pfet_g5v0d10v5 only up to L = 20 um (its longest bin ends at 20.2 um).
Its gate is on VR rather than VSS, so that once VREF is up its standing current drops to 0.12 uA at tt, 27 C.
The injector works from DC, not from a capacitive kick, so a 1 ms ramp starts the cell as well as a 10 us one.

The injector is released only while MSN can sink more than the pull-up passes.
MSN is two fingers of MN1's size on NG, so in saturation it sinks 2/11 of the core's branch current, while the pull-up's current is set by VDD less VR and the pfet corner.
Both are worst at ff transistors with high R and C, -40 C and 3.6 V, where the core runs at its lowest current against the strongest pfet.
The table gives MSN's saturation current (one finger on NG with its drain at 1 V, times two) against the pull-up's current, from `doc/review/bias_branches.sp` at the 78 points (see Running the benches).

| point | MSN can sink | one 20 um gate (1f3f227) | SU | MSP on MSP2 (57be842) | SU |
|---|---|---|---|---|---|
| ff, high R and C, -40 C, 3.6 V | 0.653 uA | 0.603 uA | 148 mV | 0.295 uA | 20.4 mV |
| tt, high R and C, -40 C, 3.6 V | 0.660 uA | 0.492 uA | 47.0 mV | 0.240 uA | 14.7 mV |
| ff, low R and C, -40 C, 3.6 V | 0.863 uA | 0.584 uA | 41.4 mV | 0.286 uA | 14.1 mV |

With the single gate, MSN had only 8 % in hand at the worst point, so a few percent of mismatch took it out of the triode region and SU rose steeply.
With the two in series it can sink 2.2 times the pull-up's current there and at least 3.0 times at the five locked corners.
More MSN fingers would do the same from the other side (with 6 fingers SU stayed under 15 mV in all 40 samples), but every finger adds gate area on NG, and a dead start (below) depends on how fast leakage charges NG.
With MSN at 6 fingers on the tree of 1f3f227, the cell without its injector stayed down after the 1 ms ramp at 24 of the 78 points rather than 21 (the sf points at -40 C, 3.6 V were lost). The series pull-up leaves NG and PG as they were.

The injector is needed. With SU held at VSS (`doc/review/bias_startup_dead.sp`), VREF is still under 1.2 V 200 us after the 10 us ramp at 13 of the 30 points (all ten at -40 C, and tt, ss and fs at 27 C, 3.0 V), and 2 ms after the 1 ms ramp at 8 of them (every -40 C point but ff and sf at 3.6 V).
Over the 78 points with the crossed corners, 34 and 21 stay down.
These counts are the same as with the single 20 um gate at 1f3f227, and in the read-out (`doc/review/tia_startup_dead.sp`) no VREF of a dead start moved by more than 5 mV.

### IB

MPB copies the core with 10 fingers and grows with temperature as the core does.
The ota's IB input is two stacked diodes, MBC on MB (5 x 2 um, two fingers each, bodies on VSS), so IB sits between 2.04 V and 2.48 V over the locked points rather than near 0.9 V.
IB is then 9.77 uA at tt, 27 C, 3.3 V.
MPB's source-drain voltage falls to between 0.52 V and 1.56 V, and with it the current by 1.8 % to 3.9 % against a hold at 0.9 V.
MPB stays in saturation, with Vsd 0.36 V above Vdsat at the worst point (fs, -40 C, 3.0 V, Vsd 0.522 V against Vdsat 0.158 V).

### Vgs/R reference and IB2

MPA feeds 1 uA from the core into the diode MNA, and the follower MNF holds MNA's Vgs across R2.
The R2 current (about 2 uA) comes from the PMOS diode MPD, whose gate PD is the flat reference.
The loop through MNA and MNF has no zero-current state of its own, because MPA's current comes from the core.
We started it dead on purpose (FG and RV at 0 V, the core running) at tt, 27 C, 3.3 V, at ss, -40 C, 3.0 V and at ff, 125 C, 3.6 V. FG was back at its operating value within 1 us, and IB2 within 2.5 % of its own by 5 us.

IB2 is the sum of 6 fingers off PD (Vgs/R, falling with temperature) and 4 fingers off PG (PTAT), about 60 % and 40 % of the current.
The two slopes cancel to within 2.3 % from -40 C to 125 C at every corner and supply.
A V/R current still follows the resistor corner, so IB2 is 1.154 times its typical value at ff, 125 C, 3.6 V with low R, against 1.459 for IB.
The ota mirrors IB2 through a diode MB2 of its own into M7, with 8 fingers against MB2's 2 in the design of 7630d99, so the second stage carries 40 uA at the typical 10 uA.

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
| IB | output | 10 uA sourced from VDD into the ota's stacked diodes MBC and MB |
| IB2 | output | 10 uA sourced from VDD into the ota's diode MB2, flat in temperature |
| VDD | supply | 3.0 V to 3.6 V, body of every pfet |
| VSS | supply | ground, body of every nfet and substrate of every resistor |

SU is an inner net. Benches read it as `v(xdut.SU)`.

## Sizes

The table is written from `designs/bias.toml` by `doc/size_tables.py`.
W is per finger, a resistor's W x L is that of one segment, and resistances and capacitances are at tt, 27 C from the resistor and MiM tables of `hoy char`.

<!-- size table of designs/bias.toml cell bias, written by doc/size_tables.py -->
| device | kind | W x L (um) | fingers | nets (d g s) | role |
|---|---|---|---|---|---|
| MN1 | nfet_g5v0d10v5 | 10 x 2 | 11 | NG NG VSS | core diode |
| MN2 | nfet_g5v0d10v5 | 10 x 2 | 44 | PG NG NS | core, width ratio 4 |
| R1 | res_high_po | 0.69 x 22 | 1 segment | NS to VSS | core resistor, 10.9 kOhm |
| MP1, MP2 | pfet_g5v0d10v5 | 4 x 4 | 5 each | NG PG VDD, PG PG VDD | core mirror |
| MSU | nfet_g5v0d10v5 | 1 x 1 | 1 | PG SU VSS | start-up injector |
| MSP | pfet_g5v0d10v5 | 0.42 x 20 | 1 | SP VR VDD | pull-up on SU, VDD side |
| MSP2 | pfet_g5v0d10v5 | 0.42 x 20 | 1 | SU VR SP | pull-up on SU, in series with MSP |
| MSN | nfet_g5v0d10v5 | 10 x 2 | 2 | SU NG VSS | pulls SU down once the core runs |
| MPB | pfet_g5v0d10v5 | 4 x 4 | 10 | IB PG VDD | IB output |
| MPA | pfet_g5v0d10v5 | 4 x 4 | 1 | FG PG VDD | bias of MNA |
| MNA | nfet_g5v0d10v5 | 5 x 2 | 1 | FG RV VSS | Vgs source |
| MNF | nfet_g5v0d10v5 | 5 x 2 | 2 | PD FG RV | follower |
| R2 | res_high_po | 0.69 x 22 | 40 segments | RV to VSS | Vgs/R resistor, 435 kOhm |
| MPD | pfet_g5v0d10v5 | 4 x 4 | 2 | PD PD VDD | flat reference diode |
| MPO | pfet_g5v0d10v5 | 4 x 4 | 6 | IB2 PD VDD | IB2, Vgs/R part |
| MPT | pfet_g5v0d10v5 | 4 x 4 | 4 | IB2 PG VDD | IB2, PTAT part |
| MDP | pfet_g5v0d10v5 | 4 x 4 | 4 | VDD VDD VDD | dummies at the ends of the two PMOS output rows |
| MPR | pfet_g5v0d10v5 | 4 x 4 | 3 | VR PG VDD | VREF branch, PTAT part |
| MPRD | pfet_g5v0d10v5 | 4 x 4 | 2 | VR PD VDD | VREF branch, Vgs/R part |
| RR | res_high_po | 0.69 x 22 | 11 segments | VR to VD | VREF branch resistor, 120 kOhm |
| MNR | nfet_g5v0d10v5 | 5 x 2 | 2 | VD VD VSS | VREF diode |
| RF | res_high_po | 0.35 x 40 | 30 segments | VR to VREF | VREF filter resistor, 1.22 MOhm |
| CF1 to CF6 | cap_mim_m3_1 | 30 x 30 | | top on VREF | VREF filter, 1.82 pF each |
<!-- end of size table -->

## Layout

`hoy gen` draws the cell as the ota is drawn: every row of fingers sits on one diffusion inside its own tap ring, the resistors and capacitors are blocks of their own, and the blocks are stacked upward and wired from one met1 trunk a net in a channel on the left.
The five ports are pins at the top of their trunks, and SU is labelled on its trunk (met1, text only) so that benches can probe `v(xdut.SU)` on the extracted netlist.
The cell is 82.615 um wide and 345.225 um tall (28,521 um2).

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
| MSP and MSP2 | 1 + 1 | in series on one diffusion, SP in the middle |

The NMOS rows have p+ rings on VSS, and each PMOS row sits in its own n-well with an n+ ring on VDD.
Above the rows come R1, R2, RR and RF, and then CF1 to CF6 in three pairs side by side.
The right capacitor of each pair sits 2 um higher than the left one, so its met2 exits pass under the left one at heights of their own.

MSP and MSP2 are only 0.42 um wide, which leaves no room over their diffusion for the three met2 buses (VDD, SP and SU).
For a finger that holds one contact across, the row generator therefore runs the met1 columns past the diffusion and moves the strap and the ring out to clear them. Wider fingers are drawn as before.
SP has a trunk of its own in the channel, although only this row uses it.

Dummies only fit where a row ends on its source, because the dummy finger shares the end region.
MP1/MP2, MN1/MSN and MPA/MPR have odd finger counts, so their rows end on drains and have no dummies.
MN1 and MN2 have different sources (VSS and NS) and cannot share a diffusion, so the ratioed pair sits in three separate rows instead of being interdigitated.

## Results

Unless a table says otherwise, every figure below is from `signoff sim doc/review/startup_mismatch.toml BENCH --schematic` at commit 57be842, on the netlists of `hoy gen tia --out build/tia`, one thread a run.
ss carries high R and C, ff low R and C, and tt, sf and fs nominal ones, as in `signoff/tia.limits.toml`.
The 30 points are these five corners at 3.0 V and 3.6 V and at -40 C, 27 C and 125 C.
The study configuration adds eight crossed corners (ff, tt, sf and fs with high R and C, and ss, tt, sf and fs with low R and C), which make 78 points.
Figures of `tia_startup` come from the read-out in the working tree, whose ota (the cascoded one with MBC) was not yet committed.

### Operating point

From `benches/bias_op.sp`, with IB into copies of MBC and MB and IB2 held at 0.9 V.

| figure | typical (tt, 27 C, 3.3 V) | lowest | highest |
|---|---|---|---|
| ibias_a | 9.77 uA | 6.87 uA (ss, 3.0 V, -40 C) | 14.25 uA (ff, 3.6 V, 125 C) |
| ib2_a | 9.98 uA | 8.85 uA (ss, 3.0 V, -40 C) | 11.53 uA (ff, 3.6 V, 125 C) |
| vref_v | 1.508 V | 1.422 V (sf, 3.0 V, 125 C) | 1.597 V (fs, 3.6 V, 125 C) |
| su_v | 5.5 mV | 1.8 mV (ss, 3.0 V, -40 C) | 14.1 mV (ff, 3.6 V, -40 C) |

IB2 spans 0.887 to 1.154 times its typical value, and IB spans 0.703 to 1.459 times.
VREF stays 72 mV inside the lower end of the 1.35 V to 1.65 V window and 53 mV inside the upper end.
At the crossed corners VREF reaches 1.406 V (sf, high R and C, 3.0 V, 125 C) and 1.618 V (fs, low R and C, 3.6 V, 125 C).

| corner | ibias_a (uA) | ib2_a (uA) | vref_v (V) |
|---|---|---|---|
| tt | 7.71 to 12.33 | 9.76 to 10.08 | 1.501 to 1.516 |
| ss | 6.87 to 10.98 | 8.85 to 9.11 | 1.523 to 1.539 |
| ff | 8.91 to 14.25 | 11.10 to 11.53 | 1.477 to 1.500 |
| sf | 7.73 to 12.33 | 9.32 to 9.66 | 1.422 to 1.436 |
| fs | 7.69 to 12.32 | 10.21 to 10.51 | 1.579 to 1.597 |

From 40 mismatch samples at tt, 27 C, 3.3 V (`--samples 40 --corner tt`), the sigma of ibias_a is 0.234 uA (2.4 % of the mean), of ib2_a 0.189 uA and of vref_v 13.9 mV.

### IB into the ota's diode stack

From `doc/review/bias_ib_load.sp`, which runs one copy of the cell with IB held at 0.9 V and one with IB into MBC on MB.
The last column is MPB's Vsd less its Vdsat at 3.0 V, at the corner's worst temperature.

| corner | IB, held at 0.9 V (uA) | IB, into MBC and MB (uA) | IB's voltage (V) | drop (%) | MPB's margin at 3.0 V |
|---|---|---|---|---|---|
| tt | 7.98 to 12.58 | 7.71 to 12.33 | 2.174 to 2.349 | 2.0 to 3.4 | 0.496 V (-40 C) |
| ss | 7.12 to 11.22 | 6.87 to 10.98 | 2.203 to 2.393 | 2.1 to 3.6 | 0.459 V (-40 C) |
| ff | 9.21 to 14.54 | 8.91 to 14.25 | 2.158 to 2.312 | 2.0 to 3.2 | 0.525 V (-40 C) |
| sf | 7.96 to 12.55 | 7.73 to 12.33 | 2.037 to 2.215 | 1.8 to 3.0 | 0.629 V (-40 C) |
| fs | 8.01 to 12.61 | 7.69 to 12.32 | 2.312 to 2.484 | 2.3 to 3.9 | 0.364 V (-40 C) |

The drop is least at 3.6 V and 125 C, where MPB has the most Vsd, and most at 3.0 V and -40 C. IB2 is the same in both copies.

### Start-up release

SU from `bias_op` and `tia_startup` at ff, high R and C, -40 C, 3.6 V over 40 mismatch samples, and from `bias_op` at the 78 points without mismatch.
The before column is the single 20 um pull-up at 1f3f227, run with the same configuration. There `bias_op` still held IB at 0.9 V, which does not move SU.

| run | least | greatest | mean | over 0.3 V |
|---|---|---|---|---|
| `bias_op`, 40 samples, 1f3f227 | 71.6 mV | 808.0 mV | 258.3 mV | 12 |
| `bias_op`, 40 samples, 57be842 | 16.6 mV | 25.3 mV | 20.8 mV | 0 |
| `tia_startup`, 40 samples, 1f3f227 | 68.5 mV | 859.9 mV | 292.1 mV | 12 |
| `tia_startup`, 40 samples, 57be842 | 17.2 mV | 24.7 mV | 20.3 mV | 0 |
| `bias_op`, 78 points, 1f3f227 | 2.8 mV | 147.9 mV | 17.5 mV | 0 |
| `bias_op`, 78 points, 57be842 | 1.3 mV | 20.4 mV | 6.6 mV | 0 |

The two `bias_op` rows of `doc/review/startup_mismatch.toml` hold su_v at 0.3 V at most.
The study names no layout, so signoff judges them on the schematic (the items `su_release/schematic` and `su_release_mismatch/schematic`) and fails the rows themselves for the missing layout.

### Operating point after extraction

`signoff run signoff/tia.toml` at 502abdc passes drc, lvs and lef on the bias cell (107 devices and 5 ports match, 82.615 by 345.225 um).
The extraction that `make rc` made for that run (signoff's own) holds 1,392 fF of wiring on the cell, and the reduction keeps 1,151 of its 6,467 wire resistors.
The run's `bias_op` on the reduced netlist at the 30 points:

| figure | tt, 27 C, 3.0 V | tt, 27 C, 3.6 V | lowest | highest |
|---|---|---|---|---|
| ibias_a | 9.60 uA | 9.86 uA | 6.85 uA (ss, 3.0 V, -40 C) | 14.20 uA (ff, 3.6 V, 125 C) |
| ib2_a | 9.83 uA | 9.99 uA | 8.79 uA (ss, 3.0 V, -40 C) | 11.44 uA (ff, 3.6 V, 125 C) |
| vref_v | 1.503 V | 1.515 V | 1.424 V (sf, 3.0 V, -40 C) | 1.599 V (fs, 3.6 V, 125 C) |
| su_v | 2.5 mV | 10.0 mV | 1.8 mV (ss, 3.0 V, -40 C) | 14.1 mV (ff, 3.6 V, -40 C) |

The sigma of ibias_a over 40 mismatch samples at tt is 2.44 % of the mean in the same run.
Note that the draws change with the extracted netlist's device order, so this figure moved from 2.37 % to 2.49 % when only the capacitors were moved, and to 2.44 % with MSP2 and the copies of MBC and MB (`signoff sim` on a copy of `signoff/tia.toml` that holds the bias cell alone, 57be842).
The ota's offset bench in the same run, fed from the extracted bias cell, read an input offset sigma of 1.10 mV from 40 samples at tt; the ota's gain is in `doc/ota.md`.

### Start-up

From `benches/bias_startup.sp`. The supply ramps from 0 V in 10 us and, in a second run, in 1 ms, and the outputs are loaded by copies of the ota's diodes (MBC on MB for IB, MB2 for IB2).
VREF is read 200 us after the fast ramp starts and 2 ms after the slow one, and su_v is read 200 us after the fast ramp starts.
Each cell gives the range over the corner's six points.

| corner | vref_fast_v (V) | vref_slow_v (V) | su_v (mV) | IB2 after the fast ramp (uA) | IB2 after the slow ramp (uA) |
|---|---|---|---|---|---|
| tt | 1.501 to 1.516 | 1.501 to 1.516 | 2.3 to 12.6 | 9.74 to 10.08 | 9.74 to 10.08 |
| ss | 1.523 to 1.539 | 1.523 to 1.539 | 1.8 to 11.1 | 8.83 to 9.10 | 8.83 to 9.10 |
| ff | 1.477 to 1.500 | 1.477 to 1.500 | 2.9 to 14.1 | 11.07 to 11.53 | 11.07 to 11.53 |
| sf | 1.422 to 1.436 | 1.422 to 1.436 | 2.4 to 12.6 | 9.31 to 9.67 | 9.31 to 9.67 |
| fs | 1.579 to 1.597 | 1.579 to 1.597 | 2.2 to 12.5 | 10.17 to 10.50 | 10.17 to 10.50 |

Both ramps end at the operating point of `bias_op` (VREF within 0.1 mV, IB2 within 0.4 %, the rest being the diode load against the 0.9 V source).
Both ramps start the cell at all 78 points with the crossed corners, with VREF from 1.406 V to 1.618 V, and `tia_startup` starts the read-out at all 78 as well (IB2 within 0.23 % of its operating value after either ramp).
On the extracted rc netlist (the bias-only copy of `signoff/tia.toml`, 57be842), `bias_startup` gives VREF from 1.4251 V to 1.6008 V after both ramps and su_v from 2.2 mV to 14.5 mV at the 30 points.
In the read-out, `tia_startup` of `signoff run signoff/tia.toml` at 502abdc reads VREF from 1.4237 V to 1.5987 V after both ramps and SU from 1.8 mV to 14.1 mV at the 30 points, on the reduced netlists.
With SU held at VDD instead (a copy of `doc/review/bias_startup_dead.sp`), su_v reads VDD and VREF 2.85 V to 3.51 V at every point, so a stuck injector fails all three start-up rows.

### Power

Branch currents from the drain currents of the PMOS devices in `doc/review/bias_branches.sp`, whose outputs are loaded as in `bias_op`.
The IB and IB2 outputs are counted here, because the ota's diodes draw them from this cell's supply.
The read-out's power is now hardest with low R and C at 125 C, 3.6 V, at fs and ss.

| branch | devices | tt, 27 C, 3.3 V (uA) | ff, 125 C, 3.6 V, low R (uA) | fs, 125 C, 3.6 V, low R (uA) | ss, 125 C, 3.6 V, low R (uA) |
|---|---|---|---|---|---|
| core, two branches | MP1, MP2 | 9.93 | 14.38 | 14.59 | 14.77 |
| IB output | MPB | 9.77 | 14.25 | 14.42 | 14.60 |
| VREF branch | MPR, MPRD | 4.95 | 6.21 | 6.53 | 6.52 |
| Vgs/R reference | MPA, MPD | 2.93 | 3.29 | 3.56 | 3.53 |
| IB2 output | MPO, MPT | 9.98 | 11.53 | 12.41 | 12.31 |
| start-up pull-up | MSP, MSP2 | 0.12 | 0.22 | 0.18 | 0.15 |
| total | | 37.68 | 49.87 | 51.69 | 51.88 |
| power | | 124 uW | 180 uW | 186 uW | 187 uW |

The Vgs/R currents follow MNA's Vgs, which is larger where the nfet is slow.
Against ff, MPD and MPO carry 13.9 % more at fs and 11 % more at ss, so the Vgs/R part of IB2 rises from 5.71 uA to 6.50 uA and 6.34 uA. The PTAT part (MPT) rises by only 1.6 % and 2.6 %.
The budget's rows for these branches add up to 35 uA typical and 50 uA at the hardest point.
At ff the cell is now 0.13 uA under, because the pull-up draws half its former 0.46 uA and IB is 2 % lower into the stack.
At ss it is 1.9 uA over. The Vgs/R reference with the IB2 output takes 15.8 uA against its row's 12 uA, while the core, IB and the VREF branch stay 2.1 uA under theirs.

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

The study configuration `doc/review/startup_mismatch.toml` carries the locked and the crossed corners, the SU rows and the study decks. Each of these runs takes a few minutes at most with `-j 3`:

```sh
cargo build --release --locked && target/release/hoy gen tia --out build/tia
signoff run doc/review/startup_mismatch.toml --only spec -j 3
signoff sim doc/review/startup_mismatch.toml tia_startup --schematic --samples 40 --corner ff_high --at temp=-40 --at vdd=3.6 --at cpar=2.5p -j 3
signoff sim doc/review/startup_mismatch.toml bias_branches --schematic --samples 0 \
    --corner tt,ss,ff,sf,fs,ff_high,ss_low,tt_low,tt_high,sf_low,sf_high,fs_low,fs_high \
    --at temp=-40,27,125 --at vdd=3.0,3.6 -j 3
```

The last line serves every deck of the study (`bias_op`, `bias_ib_load`, `bias_startup`, `bias_startup_dead`, and with `--at cpar=2.5p` also `tia_startup` and `tia_startup_dead`).
Note that `--samples 0` is needed there, because otherwise the mismatch row's 40 samples are run at every point.
To run a deck by hand, put the model lines that `src/spice` writes (parameters of the corner, global, fet, resistor and capacitor models, and `.temp`), `.param vdd=3.3` and `.include build/tia/bias.spice` right after its title line, and run `ngspice -b` in a folder whose `.spiceinit` says `set num_threads=1`.

## Known weaknesses

- IB spans 6.87 uA to 14.25 uA into the ota's diode stack, so the bias_corner_spread stretch row (7 uA to 13 uA) is missed at ff, 125 C at both supplies, as the plan expects of a core whose current grows as UT/R, and now also at ss, -40 C, 3.0 V (6.85 uA extracted, `signoff run signoff/tia.toml` at 502abdc).
- MN1's inversion coefficient is 0.093 at tt, 27 C but 0.131 at ff, 125 C, where the core carries 1.45 times its current. Holding 0.1 there too would take 15 fingers for MN1 and 60 for MN2.
- VREF is a high-impedance output (about 1.36 MOhm at DC). A DC load of 10 nA would move it by about 14 mV.
- Most of VREF's spread is the nfet's process corner (sf against fs), which no resistor ratio can remove.
- The start-up pull-up passes up to 0.30 uA (ff, high R and C, 3.6 V, -40 C) for as long as the cell runs.
- The cell holds 10.9 pF of MiM for the VREF filter, about 5,450 um2 of capacitor alone.
- The cell draws 51.9 uA at ss, 125 C, 3.6 V with low R and C, 1.9 uA over its budget, because the Vgs/R reference and the IB2 output take 15.8 uA against 12 uA.
- IB2 falls to 8.17 uA (sf, high R and C, -40 C, 3.0 V) at the crossed corners, and over 40 mismatch samples at ff, high R and C, -40 C, 3.6 V, `tia_startup` reads ib2_op_a from 7.75 uA, under the 8 uA of the row ib2_operating.
- Start-up has been checked after extraction, on the bias cell alone (57be842) and in the read-out by tia_startup in `signoff/tia.toml`. The margin of the MNA/MNF loop, the filter pole and VREF's noise have not.
- The layout is simple rather than compact. The capacitors take about a third of the cell's height, and the stack of single-row blocks leaves much of the width to the right of the narrow rows empty.
- MN1 and MN2 sit in separate rows, and the core mirror MP1/MP2 and the MN1/MSN and MPA/MPR rows have no dummies.
