# The ota cell

The ota is the two-stage amplifier at the heart of the read-out, compensated through a cascode.
An NMOS pair (M1, M2) under the NMOS cascodes M1C and M2C, with a PMOS mirror load (M3, M4), drives the PMOS second stage M6, whose load is the NMOS M7.
The 10 uA taken in at IB flows through two stacked diodes, MBC and then MB, so IB sits two gate-source voltages up and biases the cascode gates, while the tail M5 mirrors MB from the node IBL between them.
The second-stage load M7 mirrors a current taken in at IB2 through MB2.
Cc and the resistor Rz run in series from OUT into XC, the cascode node between M2's drain and M2C's source, with Cc's top plate on XC.
INP is the non-inverting input.

| net | where |
|---|---|
| N1C, XC | drains of M1 and M2, sources of M1C and M2C |
| N1, X | drains of M1C and M2C, the mirror's diode side and the first-stage output |
| IBL | MB's gate and drain, MBC's source and M5's gate |
| TAIL | the pair's sources, M5's drain |
| CZ | between Cc's bottom plate and Rz |

| port | direction | description |
|---|---|---|
| INP | input | non-inverting input |
| INN | input | inverting input |
| OUT | output | second-stage output |
| IB | input | bias current in for the tail, 10 uA from VDD; its voltage biases the cascode gates |
| IB2 | input | bias current in for the second stage, 10 uA from VDD, flat in temperature once the bias cell feeds it |
| VDD | supply | 3.0 V to 3.6 V, body of every pfet |
| VSS | supply | ground, body of every nfet and of Rz |

## Sizes

The sizes are written by `hoy size` into `designs/tia.toml` (`doc/size.md` describes how it chose them), and the design in the tree is the one that `make size` wrote at 7630d99.
The table below is written from that file by `doc/size_tables.py`.
W is per finger, a resistor's W x L is that of one segment, and the values of Cc and Rz are at tt, 27 C from the resistor and MiM tables of `hoy char`.

<!-- size table of designs/tia.toml cell ota, written by doc/size_tables.py -->
| device | kind | W x L (um) | fingers | role |
|---|---|---|---|---|
| M1, M2 | nfet_g5v0d10v5 | 10 x 0.9 | 20 each | input pair, common centroid over two rows |
| MDP | nfet_g5v0d10v5 | 10 x 0.9 | 4 | pair dummies, gate on VSS, drain and source on the tail |
| M1C, M2C | nfet_g5v0d10v5 | 10 x 1 | 2 each | cascodes over the pair, gates on IB |
| M3, M4 | pfet_g5v0d10v5 | 5 x 2 | 8 each | mirror load |
| MBC | nfet_g5v0d10v5 | 5 x 2 | 2 | cascode bias diode, IB to IBL |
| MB, M5 | nfet_g5v0d10v5 | 5 x 2 | 2, 8 | IBL's diode and the tail |
| MB2, M7 | nfet_g5v0d10v5 | 5 x 2 | 2, 8 | IB2's diode and the second-stage load |
| MDB | nfet_g5v0d10v5 | 5 x 2 | 4 | bias-row dummies, all on VSS |
| M6 | pfet_g5v0d10v5 | 10 x 0.5 | 2 | second stage |
| Cc | cap_mim_m3_1 | 11.03 x 11.03 | | compensation, top plate on XC, 0.250 pF |
| Rz | res_high_po | 1.41 x 55.09 | 1 segment | in series with Cc, from CZ to OUT, 13.0 kOhm |
<!-- end of size table -->

M5 and M7 have four times the fingers of their diodes MB and MB2, so with the bias cell's typical 10 uA into IB and into IB2 the tail and the second stage carry 40 uA each, and each side of the pair 20 uA.
At tt, 27 C, 3.3 V the sizer's report of that run puts the pair at an inversion coefficient of 0.061, the cascodes at 0.87 and M6 at 1.2, and Rz at 5 over gm6.

In the Miller cell, the hand-sized version of the first landing had M3 and M4 at 4 um.
There the plan's three fingers put M4 out of saturation at fs and 125 C (vds - vdsat of -17 mV at 3.6 V in the 30-point schematic sweep of `benches/ota_ac.sp`), because its drain sits at M6's source-gate voltage while the mirror's own overdrive grows when hot, and the worst gain was then 64.4 dB.
The sizer now holds M3's and M6's source-gate voltages within 1 mV of input offset of each other, which keeps M4 near M3's bias.

res_high_po is drawn only at the kit's five widths (0.35, 0.69, 1.41, 2.85 and 5.73 um), which both rule decks let pass unchecked.
Magic extracts those widths under their own model names (`sky130_fd_pr__res_high_po_1p41`), so the netlist uses the same names.
The netlist carries `mult` beside `m` on every transistor, because the kit's mismatch term divides by `mult` and ignores `m`.

## Layout

![ota layout](ota_layout.png)

The picture is made by `klayout -zz -rd cell=ota -r doc/layout_picture.py` from `build/tia/ota.gds`, written by `make gen` at 502abdc.

Every transistor sits in a row of fingers on one shared diffusion, inside its own tap ring.
From the bottom, the rows are the two halves of the bias mirror, MBC, the two halves of the input pair, M1C, M2C, the M3/M4 mirror and M6.
Rz and Cc sit on top.

- The input pair is cross-coupled over two rows: ABBA on the first and BAAB on the second, two fingers to a drain, with a dummy finger at each end of each row.
  M1's gates are strapped above the rows and M2's below them, so neither gate net crosses the other.
- MB sits in the middle of the first bias row and MB2 in the middle of the second, and M5 and M7 are spread evenly over both.
  IBL's gates are strapped above the bias rows and IB2's below them.
- MBC has a row of its own just above the bias rows, because its source is IBL while every bias row has its sources on VSS.
- M1C and M2C have a row each between the pair and the mirror, drawn alike, with all gates on one IB strap above the row.
  Each row starts and ends on its source (N1C or XC), so every drain region on N1 or X is shared by two fingers.
  M2C is the upper of the two, next to the mirror, to keep X short.
  The two cascodes cannot share a row because their sources are different nets, and they have no dummies because the design holds no dummy device of their size.
- M3 and M4 are interdigitated (AABBBBAA, twice over with eight fingers a side) in their own n-well, and M6 has another.
- Each NMOS row has a p+ tap ring on VSS, and each PMOS row an n+ tap ring on VDD inside its n-well.
  One hvi rectangle covers all the rows.

Inside a row, every source and drain is contacted over its full width and carries a met1 column.
The nets of the regions run as met2 buses across the diffusion, and each gate net is a poly strap contacted along its length and carried on met1.
Every bus, strap and ring leaves its block on met2 at the left, where the channel picks it up with one vertical met1 trunk a net.
Blocks hand over their nets at heights that no other block uses, so no two stubs meet.
The ports are pins at the top of their trunks.

`hoy gen` stops, naming the cell and the device, when M1C and M2C differ in W, L or finger count, when a cascode or MBC has an odd finger count, or when the cell holds a transistor that no row takes.

The rule values sit in `src/pdk/rules.rs` under the names the kit's decks give them.
Magic's full rules check the device rules that the KLayout deck leaves out (gate length, contact to gate, tap spacing), and the KLayout deck checks hvi, which Magic reads only with mask hints.

## Results

From `signoff run signoff/tia.toml` at 502abdc, on the design of 7630d99, and from `make rings` on the same tree.
The rows were simulated on the reduced RC netlists of `make rc` (signoff's own extraction with the supplies' wire resistance shorted) with KLU at a pivot threshold of 0.1.

| check | result |
|---|---|
| drc | no violation in the KLayout deck and Magic's full rules |
| lvs | 16 devices and 7 ports match |
| lef | 7 pins, no metal outside a pin or OBS, 49.915 by 176.275 um |
| guard rings | 92 gates (74 nfet, 18 pfet) in 9 closed rings, none outside a ring of its type and supply |
| area | 8,798.8 um2 |
| wiring | 517.2 fF, in 814 wire resistors after the reduction (9,221 before) |
| ota_dc_gain | 71.4 dB at worst (ff, 125 C, 3.0 V), limit 62 dB, from the run at 1a0842b |
| ota_offset_sigma | 1.10 mV from 40 samples at tt (stretch row, limit 2 mV, met) |

`benches/ota_ac.sp` loads OUT as the read-out does: the feedback cell that `hoy gen` writes from `designs/tia.toml` (the tia's Rf in its 20 res_high_po segments, with Cf across it) into a node held at VREF, and 1 pF. So the load follows the resistor corner, and at low R the gain is least.
At the corner crossings it is least at ss with low R and C, 125 C, 3.0 V, 71.0 dB over the study's 54 points (`signoff sim doc/review/corner_crossings.toml ota_ac --at vdd=3.0,3.6 --at temp=-40,27,125` at 1a0842b), and CI holds the row at that point (`signoff/tia_crossings.toml`).

Open-loop gain at 10 Hz (dB), with IB and IB2 from the extracted bias cell, from the run at 1a0842b:

| corner | -40 C, 3.0 V | -40 C, 3.6 V | 27 C, 3.0 V | 27 C, 3.6 V | 125 C, 3.0 V | 125 C, 3.6 V |
|---|---|---|---|---|---|---|
| tt | 77.0 | 77.6 | 75.2 | 75.8 | 72.2 | 72.8 |
| ss | 74.2 | 75.0 | 73.1 | 73.8 | 71.5 | 72.3 |
| ff | 76.5 | 77.1 | 74.6 | 75.2 | 71.4 | 72.0 |
| sf | 77.1 | 77.8 | 75.4 | 76.0 | 72.6 | 73.2 |
| fs | 76.7 | 77.4 | 74.9 | 75.6 | 71.7 | 72.3 |

The cascodes hold the pair's drains, so the first stage's gain is M4's alone. Under the same 100 kOhm load, the Miller cell's least gain was 65.0 dB (ff, 125 C, 3.0 V, commit 4d615c0) and the cascode cell's 73.3 dB (ss, 125 C, 3.0 V, commit 502abdc), 8.3 dB more.

Wiring capacitance of the inner nets (fF), summed by `rules/net_capacitance.py` over the C elements of signoff's own extraction.
Each figure is every capacitor with one end on the net, to ground and to other nets alike.
IN is taken from the tia, where it also holds the wiring to Rf and Cf.
The first line is the hand-sized cascode cell of commit b7a6ebb (`signoff extract signoff/tia.toml ota tia`), to which the sizer's allowance was first fitted, and the second the sized design, from the extraction that `make rc` made for the sign-off run at 502abdc.

| cell | X | XC | N1 | N1C | TAIL | OUT | CZ | IB | IBL | IN |
|---|---|---|---|---|---|---|---|---|---|---|
| hand-sized, b7a6ebb | 29.8 | 84.0 | 53.8 | 55.1 | 109.4 | 67.6 | 20.9 | 46.6 | 53.8 | 94.2 |
| sized, 502abdc | 26.9 | 87.3 | 50.9 | 52.2 | 100.3 | 59.4 | 27.3 | 44.8 | 38.9 | 96.0 |

The drain junctions are in the device lines of the extracted netlist, not in these sums.
In the extraction at 502abdc, M2 has 28.0 um2 of drain on XC and M2C 5.3 um2 of source there, while X carries 2.8 um2 of M2C's drains and 5.6 um2 of M4's.

## Known weaknesses

- Even with no mismatch, the OTA has a built-in offset from the unequal drain voltages of M3 and M4, 0.311 mV at tt, 27 C in the `predict_op` bench, where the sizer predicts 0.332 mV (`hoy verify tia` at 502abdc). The sizer holds it under 1 mV at 31 points, and on the extracted tia it reaches 0.57 mV at ff with high R and C, 125 C, 3.6 V (the crossing study at 5381342).
  It lands on the QPC bias once the loop is closed.
- The cascode gate is IB itself, so the supply's ripple on the bias cell's IB output reaches XC and N1C alike, and Cc turns it into a differential current: the supply reaches OUT at -15.6 dB at 10 MHz at tt, 27 C on the schematic (design review T2).
- In the first hand-sized Miller cell, the open-loop gain of `ota_ac` crossed 0 dB at 95 to 151 MHz with only 4 to 6 degrees of phase left (schematic runs at four points, with three mirror fingers), so the OTA alone was barely stable as a follower into 1 pF. The cascode cell has not been run that way.
  No transient may be run on the unity-gain bench. The TIA's feedback factor is far smaller.
- The upper half of the cell is half empty, because the PMOS rows and the passives are narrower than the NMOS rows and every block stacks on one channel.
- Each of the two pair rows has its own guard ring rather than one ring around both, and so has each cascode row.
- XC's trunk runs from the pair rows past the cascode, mirror and M6 rows and Rz up to Cc at the top of the cell. XC therefore carries 35 fF more than N1C, its twin on the other side, including 11.8 fF straight to OUT, which bypasses Rz, and 12.1 fF to CZ (the extraction at 502abdc).
- The pair and the mirror of the Miller cell were small for matching (216 um2 and 20 um2 a side), and its ota_offset_sigma read 2.05 mV against the stretch row's 2 mV. The cascode cell, with 180 um2 of pair and a longer mirror of 80 um2 a side, reads 1.10 mV (`signoff run signoff/tia.toml` at 502abdc).

## Points of the design review

- IB2 is fed by the bias cell's flat reference, because with one input M7 would grow with the gm-constant core, and the hand-sized Miller cell reached 1.117 mW at ff, 125 C, 3.6 V and low R that way (design review R15). The tia with the cascode ota draws 0.548 mW at worst at the specification's points (ff, 125 C, 3.6 V, `signoff run signoff/tia.toml` at 502abdc), and 0.571 mW at the worst crossing (ss with low R and C, 125 C, 3.6 V, the crossing study at 5381342 in `doc/tia.md`).
- M3 and M4 are 8 fingers of 5 x 2 um, the L = 2 um that R21 asked for. With them tia_loop reads 54.79 degrees at worst at the specification's points (`signoff run signoff/tia.toml` at 502abdc) and 54.20 degrees at the crossings (the study at 5381342), which covers R21 and R22.
- `ota_ac` and `ota_offset` feed IB and IB2 from the bias cell itself, because fixed sources would hide M4 leaving saturation when IB grows with temperature and IB2 does not (R23).
