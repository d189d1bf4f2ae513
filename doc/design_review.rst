Design review of the read-out
=============================

Each row below is a way in which the read-out plan could fail, worked as a concrete case, with the change made to the plan and the test or run that must show the change holds.
The last column says where that test stands in this tree.
A row whose covering run does not exist yet also stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 20 14

   * - id
     - finding and failing case
     - severity
     - fix or reason for none
     - test or run that covers it
     - state
   * - R1
     - The loop probe had nowhere to go. OUT and the feedback node were one net and one piece of metal, so tia_loop would void its run or short its probe, and phase_margin would fail at all 30 points.
     - serious
     - FB is a port of its own. Every bench ties it to OUT, and tia_loop puts the probe between them.
     - tia_loop on the extracted netlist at all 30 points
     - passes: tia_loop reads the loop at all 30 points on the extracted tia, 54.79 to 73.29 degrees, and tia_loop_open, with its probe in the same place, 49.12 to 66.60 degrees (``signoff run signoff/tia.toml`` at 502abdc)
   * - R2
     - Bandwidth and phase margin do not both hold at the crossed corners with a design sized at typical. At ss, 125 C with high R and C, Rf is 120 kOhm and GBW falls to about 130 MHz, giving 9.3 to 9.7 MHz. At ff, -40 C with low R and C, the margin falls to about 41 degrees.
     - serious
     - Cf, Cc and the second pole are sized at those two points. The loop sketch needs a GBW near 230 MHz and about 90 uA in the second stage.
     - the bandwidth and phase_margin rows at all 30 points, and the sizer's worst-point table
     - passes: bandwidth reads 11.12 MHz at worst (ss, 125 C, 3.0 V) and phase_margin 54.79 degrees at worst (ff, 125 C, 3.0 V) at all 30 points (``signoff run signoff/tia.toml`` at 502abdc). At the crossings the study read 10.93 MHz (ff, high R and C, 125 C, 3.0 V) and 54.20 degrees (sf, low R and C, 125 C, 3.0 V) at 5381342, and CI holds both rows at those points in ``signoff/tia_crossings.toml`` (SIGNOFF PASS in CI at f697d28). ``hoy size`` sizes Cf, Cc, Rz and the second stage at those hardest points and predicted 10.80 MHz and 53.5 degrees there (``make size`` at 7630d99, ``doc/size.md``).
   * - R3
     - The noise budget counted one input device with an excess factor of 2/3, and left out the mirror and the ss corner. Worked again at ss, 125 C it gives 5.5 to 6.3 nA for a gm1 of 0.4 mS.
     - serious
     - gm1 is raised to about 0.5 mS (2 x 40 uA), and the budget is taken at ss, 125 C with the factor sqrt(2), the mirror and the kit's excess factor.
     - the input_noise row at all 30 points, and the noise line of the prediction table
     - passes: input_noise reads 5.688 nA at worst (ss, 125 C, 3.0 V) against 6 nA at all 30 points (``signoff run signoff/tia.toml`` at 502abdc), and 5.731 nA at the worst crossing (ff, high R and C, 125 C, 3.0 V, ``signoff sim`` of the crossing study at c7b0f6f), where CI holds it in ``signoff/tia_crossings.toml``. The prediction table's noise line reads 4.594 nA against 4.385 nA in ngspice at tt, 27 C (``hoy verify tia`` at 502abdc).
   * - R4
     - A blanket 15 % margin on every row has no solution within 1 mW, and the power budget left out the second stage that the second pole needs. A weak-inversion gm-constant current is 1.48 times its typical value at ff, 125 C and low R, and the sketch reaches 1.01 mW at 3.6 V.
     - serious
     - No blanket margin. Each row is met at its hardest point with the model's measured error as margin, and power is named as the binding problem together with its levers.
     - the power row at all 30 points, and the sizer's report of any row it gives up
     - passes: ``hoy size`` met every row with the model's error as margin and gave up none (``make size`` at 7630d99, ``doc/size.md``). The power row reads 0.548 mW at worst (ff, 125 C, 3.6 V) at all 30 points (``signoff run signoff/tia.toml`` at 502abdc) and 0.571 mW at the worst crossing (ss, low R and C, 125 C, 3.6 V, the crossing study at 5381342), where CI holds it in ``signoff/tia_crossings.toml``.
   * - R5
     - The start-up row passed on a dead circuit (leakage over leakage is about 1) and could not see a start-up branch left on (210 uA over 210 uA). A slow supply ramp was never tried.
     - serious
     - Three rows: VREF after a 10 us ramp, VREF after a 1 ms ramp, and the injector's gate-source voltage (net SU) after start-up.
     - tia_startup at all 30 points, and a fault run with the injector's gate tied on that must fail startup_release
     - passes: startup and startup_slow_ramp read VREF from 1.4237 V to 1.5987 V and startup_release reads SU from 1.8 mV to 14.1 mV at all 30 points on the extracted tia, and the fault startup_injector_on (MSN's gate on VSS, so the injector stays on) is caught by startup_release at all 30 points with SU at 1.00 V to 2.18 V (``signoff run signoff/tia.toml`` at 502abdc). CI also holds these rows at their worst crossings, the release with 40 mismatch samples (R39).
   * - R6
     - Rows without cpar (power, startup, psrr, supply_step) ran decks that use {cpar}, so ngspice would stop on an undefined parameter, and a default in a deck could shadow the 20 pF case.
     - moderate
     - Every TIA row sets cpar, and no deck has a default of its own.
     - ``signoff sim signoff/tia.toml tia_loop --at cpar=20p`` showing that the loop moves
     - passes: every tia row of ``signoff/tia.limits.toml`` sets cpar, and no deck in ``benches/`` gives it a default. The phase_margin_20p row runs tia_loop at 20 pF and reads 23.9 to 31.1 degrees, against 54.8 to 73.3 at 2.5 pF, on the extracted tia (``signoff run signoff/tia.toml`` at 502abdc)
   * - R7
     - The characterisation did not give the sizer what it needs. Only the PMOS was named, VSB was held at 0 although the input pair's source sits on the tail (Vth about 0.1 V higher), and the spreads of the passives were missing.
     - moderate
     - ``hoy char`` covers both MOS devices with a VSB axis up to 0.8 V, and res_high_po and cap_mim_m3_1 at every corner and temperature.
     - a char test comparing one VSB point with a direct ngspice operating point
     - passes: ``nfet_table_point_with_body_bias_matches_an_operating_point`` and its pfet twin in ``tests/char.rs`` (VSB = 0.4 V) hold id within 0.01 %, gm and gmb within 0.02 %, gds within 0.05 % and the gate capacitances within 0.1 % of a direct ngspice operating point (the test suite at 502abdc)
   * - R8
     - The OTA's offset sets the QPC's DC bias. With 1 mV of offset the QPC sees -0.82 mV instead of +180 uV, and no bench looked at it.
     - moderate
     - The stretch row input_offset_sigma measures V(IN) minus VREF over mismatch. The datasheet tells users to reference the QPC bias to IN until the trim release.
     - the input_offset_sigma row with 40 samples
     - open: input_offset_sigma reads 1.40 mV sigma of 40 samples at tt, 27 C, 3.3 V against 180 uV (``signoff run signoff/tia.toml`` at 502abdc). It is a stretch row left for the trim release (``hoy:stretch:input_offset_sigma`` in ``signoff/pending``). The ota's own offset, ota_offset_sigma, reads 1.10 mV in the same run.
   * - R9
     - A quarter-width input pair raises the noise by only 15 to 25 % near the flat minimum, so it may not break the noise row (4.36 to 5.11 nA in the sketch). It does break bandwidth.
     - moderate
     - The sizer prints the predicted quarter-width noise at the worst point and lists the miss when it is under 6 nA. A second fault entry records the bandwidth break. The design is never made weaker.
     - the fault entries quarter_input_pair and quarter_input_pair_bandwidth
     - partly: quarter_input_pair is caught by input_noise at 6.44 nA (ss, 125 C, 3.0 V, 8 of 30 points over 6 nA), while quarter_input_pair_bandwidth is missed at 10.57 MHz at worst and listed in ``signoff/pending`` (the faults stage of ``signoff run signoff/tia.toml`` at 502abdc). ``hoy size`` printed 6.48 nA and 10.46 MHz for the quarter-width pair (``make size`` at 7630d99), so both outcomes were expected. quarter_tail breaks the bandwidth row instead, at 6.86 MHz in the same run (T1).
   * - R10
     - The characterisation's noise grid reached fully-on points (VGS 3.3 V, VDS 0.1 V), where the kit gives negative thermal noise, and Rust parses "nan" as a number.
     - moderate
     - Noise is taken in saturation only. A non-finite or negative density is an error naming the deck and the bias point.
     - a char test at a fully-on point that must fail
     - passes: ``fully_on_nfet_noise_fails_naming_deck_and_bias`` in ``tests/char.rs`` (the white part comes out negative there), and ``noise_grid_keeps_out_of_the_linear_region`` for the grid
   * - R11
     - A wrapped phase reads a negative margin (Cc open, crossing at -185 to -210 degrees) as 330 degrees or more, so the mim_open fault would pass.
     - moderate
     - pm_deg comes from the unwrapped phase.
     - a bench test case past -180 degrees, and the mim_open fault
     - passes: tests/verify.rs holds tia_loop and the prediction bench to negative readings on loops past -180 degrees, and ``make layout_faults`` reads mim_open's margin at all 30 points, -15.72 to -20.69 degrees with the loop's unwrapped phase at -195.7 to -200.7 degrees at crossover, the same in two runs at e8fb4d7 (the read-out cell, Faults)
   * - R12
     - phase_margin_20p needs Cf of 0.25 pF or more, which costs the binding bandwidth row (4.9 to 7.2 MHz).
     - moderate
     - Left unmet and written up until the switched Cf of the trim release. The sizer never trades binding bandwidth for it.
     - the stretch row as measured, and its write-up
     - open, as planned: phase_margin_20p reads 23.9 degrees at worst (ff, 27 C, 3.0 V) and is missed at all 30 points (``signoff run signoff/tia.toml`` at 502abdc). It stands in ``signoff/pending`` until the switched Cf of the trim release, and the sizer's specification holds no such row.
   * - R13
     - bias_corner_spread cannot hold 7 to 13 uA with a core whose current grows as UT/R (about 14.8 uA at ff, 125 C, low R).
     - moderate
     - Left as a measured stretch row with its analysis. The power budget keeps the whole factor of 1.48.
     - the stretch row as measured
     - measured: IB spans 7.11 uA to 14.50 uA on the extracted bias cell, so bias_corner_spread is missed at ff, 125 C as expected (signoff at 4d615c0)
   * - R14
     - CI runs about 600 decks a landing, which fits 60 minutes on 2 cores only if a run averages under about 9 s.
     - moderate
     - The first landing measures the time of one run and records it in the README.
     - the CI log's timing of the signoff run
     - measured, see the README

R15 to R27 came later, from further readings of the plan after the ota had landed and from the ota's first extraction with wire resistance (R19).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 20 14

   * - id
     - finding and failing case
     - severity
     - fix or reason for none
     - test or run that covers it
     - state
   * - R15
     - The power budget counted 20 uA of bias, but the bias has about 40 uA in its two core branches, the IB output and the VREF branch. Scaled by 1.48 at ff, 125 C, 3.6 V with low R, the read-out draws 1.12 mW. With one bias input the second stage grows with the core's current too.
     - serious
     - The ota gets a second bias port IB2 for M7, fed from a reference in the bias cell that is flat in temperature. The core and VREF branches run at 5 uA, IB stays at 10 uA, and the budget counts every branch.
     - the power row at all 30 points on the extracted tia
     - The ota drew 251.2 uA (0.904 mW) with IB at 14.8 uA and 170.0 uA (0.612 mW) with 10 uA at ff, 125 C, 3.6 V (``doc/review/run.sh doc/review/ota_power.sp ff 125 build/tia`` after ``hoy gen tia --out build/tia``, with designs/tia.toml as at ca98aee). With 40 uA x 1.48 of bias added by hand, that is 1.117 mW. That ota had no IB2 port. The deck now feeds IB2 as well, and the cascode ota of 5adc7ae draws 103.1 uA (0.371 mW) with IB at 14.8 uA and IB2 at 11.0 uA, and 80.1 uA (0.288 mW) with both at 10 uA, on its schematic netlist and on the reduced extracted one alike (``build/tia`` and ``build/extracted_rc`` as the last argument). That is 4 x IB in the tail and 4 x IB2 in the second stage. The extracted tia with its bias cell draws 0.571 mW at worst (ss, 125 C, 3.6 V, low R and C), as the read-out cell's Power section gives it.
   * - R16
     - Every TIA bench tied the QPC's 25 kOhm to a source at VREF plus 180 uV. A user's QPC bias does not follow fast VREF changes, so VREF ripple reaches OUT with a gain of about 1 + Rf/25 kOhm in use but about 1 in the bench. PSRR would read about 14 dB too good, and VREF noise would be understated.
     - serious
     - The far node is a fixed source at the operating-point V(IN) plus 180 uV, set after a first op.
     - tia_noise, tia_psrr and tia_step with the fixed far node, and one case with the far node on VREF printed beside it
     - With the ota's schematic netlist and ideal Rf and Cf at tt, 27 C, 3.3 V, the gain from VREF to OUT at 100 kHz was 0.16 dB with the far node on VREF and 13.98 dB with it fixed (``doc/review/run.sh doc/review/far_node.sp tt 27 build/tia``). The deck now feeds the ota's IB2 too, and on the cascode ota of 5adc7ae it gives 0.13 dB and 13.98 dB on the schematic netlist, and 0.14 dB and 13.98 dB on the reduced extracted one. The deck keeps its ideal 100 kOhm, so the fixed far node's gain stays at 1 + Rf/25 kOhm = 5 (13.98 dB), and the design's 60 kOhm would give 3.4. The read-out's benches share the fixed far node of ``benches/qpc_source.inc``. On the extracted read-out at tt, 27 C, 3.3 V, tia_psrr reads 35.4 dB at 100 kHz and 45.9 dB with the far node on VREF, and the step's DC shift 43.5 mV and 12.7 mV (``signoff sim doc/review/supply.toml psrr_far_on_vref``, commit e78c277): with Rf at 60 kOhm the hidden gain is 3.45, 10.8 dB.
   * - R17
     - The corner-crossing study ran only tia_op, which prints nothing but power. At ss with low R and C, Rf Cf falls to about 0.73 times while the second stage is slow, so the phase margin could drop under 45 degrees without any row seeing it.
     - serious
     - At each resistor and capacitor crossing, tia_ac, tia_loop, tia_noise, tia_startup and tia_op run at both supplies and all three temperatures, and every binding row is judged.
     - the corner-crossing study's table
     - passes: ``doc/review/corner_crossings.toml`` runs tia_ac, tia_loop, tia_loop_open, tia_noise, tia_startup, tia_op, tia_offset and ota_ac at the eight crossings and at tt, both supplies and three temperatures (54 points a row). On the design of 1f3f227 it missed phase_margin at 5 points (44.69 degrees at worst, ss, low R and C, 27 C, 3.0 V), and on the cascode design of 7630d99 every row holds (``doc/tia.md``, R29).
   * - R18
     - The LDO had no reference or bias. An ideal reference in the bench would let every LDO row pass without the part that decides them, and the read-out's VREF cannot serve because the LDO's own output powers it (0 V at power-up, 2.97 V to 3.63 V once running).
     - serious
     - The ldo cell has its own reference and bias with start-up, powered from the 5 V rail, and no bench supplies an ideal reference.
     - the LDO's startup and output_voltage rows at schematic level
     - not built (ldo cell)
   * - R19
     - Re-simulation needs extracted R as well as C, but Magic's full resistance extraction of the ota alone gives about 16,000 resistors. One ota_ac deck then takes about 20 s (7 s with KLU) against 1 s with C only, and 600 tia decks at that rate do not fit 60 minutes on 2 cores.
     - serious
     - Every cell with transistors is signed off with ``parasitics = "rc"``. The rc deck time is measured with the first tia benches, and the levers are KLU, short transients, fewer and wider wire segments and our own reduced RC extraction, in that order. No corner is cut.
     - the CI log's timing of the signoff run with rc extraction, recorded in the README
     - passes for the decks built so far: every cell is signed off with ``parasitics = "rc"`` and KLU, and ``.ci/run`` with the tia's 260 decks and four faults took 31 minutes on 2 cores (README). tia_startup cannot run on that netlist (R27).
   * - R20
     - The sizer took Cgs from the operating-point cgg, which leaves out overlap. At L = 0.5 um overlap is up to 46 % of the gate capacitance, so the noise optimum would land too wide (424 um instead of 278 um at tt, 27 C, 2.5 pF, 40 uA) and the predicted Cgs would miss the 20 % tolerance.
     - serious
     - The gate capacitances in the char tables include overlap, from an AC measurement or from the model's overlap parameters.
     - a char test comparing one point's Cgg with Im(Ig)/omega from an AC run
     - passes: the table's Cgg, Cgs and Cgd include overlap and match Im(I)/omega of AC runs within 0.001 % (the operating-point tests in ``tests/char.rs``), see ``doc/char.md``
   * - R21
     - The phase margin was budgeted from the closed-loop peak, which Cf's own pole flattens. With the starting values the loop probe gives 38.1 degrees at ff, -40 C (peak 1.21), 36.6 at ff, 125 C (peak 1.28) and 43.1 at tt, 27 C (peak 1.09), so the 45 degree row fails at every point tried.
     - serious
     - The margin is budgeted and sized from the loop probe. M3/M4 at L = 2 um with four fingers a side move the mirror pole (43.7, 41.2 and 48.4 degrees), and Cf and GBW close the rest, with bandwidth checked again at ss, 125 C.
     - tia_loop at all 30 points, and pm_deg beside the closed-loop peak at one point
     - passes: on the extracted tia with Rf at 60 kOhm, tia_loop reads 45.24 to 57.16 degrees over the 30 points (worst at ff, 27 C, 3.0 V), and there its 45.24 degrees sit beside a closed-loop peak of 0.845 dB that a second-order loop would read as 55 degrees (``doc/tia.md``, signoff at 63556c6). ``hoy size`` keeps M3/M4 at L = 1 um with four fingers a side, and the probe confirms the margin with them, so R21's L = 2 um is not needed.
   * - R22
     - The power factors were too low. A flat reference still scales as 1/R (1.15 at ff, 125 C, low R, not 1.05), the core's 1.48 becomes 1.56 at IC = 1, and PMOS mirrors copy 2 to 15 % high at 3.6 V. The branch table then reaches 0.99 to 1.02 mW.
     - serious
     - The core runs at IC of 0.1 or less, output mirrors keep a long L, and the second stage takes 70 uA at typical, which brings the table to 0.91 mW.
     - the power row at all 30 points, and power_w against the branch table by hand at one point
     - partly: power_w at ff, 125 C, 3.6 V is 0.943 mW on the schematic, within 0.2 % of the branch currents summed by hand (``doc/tia.md``). The bias core runs at IC 0.093 at tt but 0.131 at ff, 125 C, and the bias draws 50.4 uA there against 50 uA. The extracted run waits for the tia layout.
   * - R23
     - ota_ac fed IB and IB2 from fixed 10 uA sources. In the read-out the tail follows IB (PTAT) and M7 follows IB2 (flat), so M6's Vsg no longer tracks M4's overdrive. At ff, 125 C, 3.6 V, M4 sits 16 mV into triode and the gain falls to 63.9 dB (61.9 dB with the core at IC = 3), while fixed sources read 72.7 dB.
     - serious
     - The ota benches are fed by the bias cell itself. With M3/M4 at L = 2 um (R21), M4 keeps 269 mV of margin there, and the gain holds (state column).
     - ota_ac at all 30 points with the bias cell in the bench
     - passes: ota_ac and ota_offset feed IB and IB2 from the drawn bias cell, and ota_dc_gain holds at all 30 points on the netlists extracted with R and C (worst 71.4 dB at ff, 125 C, 3.0 V, ``signoff run signoff/tia.toml`` at 1a0842b)
   * - R24
     - A self-biased Vgs/R cell for IB2 has a zero state of its own that the injector does not serve. Left dead, IB2 keeps its PTAT share (about 32 uA in M7) and the loop margin falls by about 10 degrees (43.1 to 32.9 at tt, 27 C), while every VREF start-up row still passes.
     - serious
     - The Vgs/R current is derived from the core, and our own rows check the IB2 current after the fast and the slow ramp.
     - tia_startup's IB2 rows at all 30 points
     - passes: the Vgs/R part of IB2 is biased from the core through MPA. In ``signoff run signoff/tia.toml`` at 502abdc, IB2 reads 0.99894 to 1.00096 of its operating value after the fast ramp and 0.99999 to 1.00001 after the slow one at all 30 points (limits 0.98 to 1.02), and ib2_operating reads 8.82 uA to 11.50 uA (limits 8 uA to 13 uA). CI holds each of these rows at its least and greatest crossing point too.
   * - R25
     - With the far node fixed, VREF noise also drives the 25 kOhm path (1.45 times the Ctot path in band), and the 5 uA VREF branch is sqrt(2) noisier. Behind a 100 kHz filter the VREF line reaches about 1.8 to 2.5 nA.
     - moderate
     - The VREF filter corner is 30 kHz or lower, and the noise budget's VREF line is worked out again.
     - tia_noise at all 30 points
     - partly: the VREF filter's corner is 8.2 kHz to 14.2 kHz over the 30 points on the schematic (10.8 kHz by hand at tt). tia_noise waits for the tia cell.
   * - R26
     - tia_startup's first op runs at VDD = 0, so the far node would be set to 180 uV, and after start-up OUT would rail with IN near 0.6 V.
     - moderate
     - The far node's value comes from an op at the final supply.
     - tia_startup at all 30 points
     - partly: tia_startup sets the far node from an op at the final supply before both ramps (``benches/tia_startup.sp``), and its rows pass at all 30 points (``signoff run signoff/tia.toml`` at 502abdc). No row reads OUT or IN after start-up, so a far node set from the wrong op would go unseen by them.
   * - R27
     - tia_startup cannot be shortened, because startup_slow_ramp is read at 2 ms. At 7 s a deck, 600 decks take 35 minutes on 2 cores before build, DRC, LVS and extraction.
     - moderate
     - The reduced RC extraction is planned for the first tia landing rather than kept as the last lever.
     - the CI log's timing with the tia's benches
     - partly: ``make rc`` builds the reduced netlists (3,615 resistors in the tia against 13,100), signoff's lvs and pex accept them through ``extracted``, and one run of each bench agrees with the full netlist within 0.2 degrees of margin and 1.2 to 3.3 % of bandwidth (README). A draft tia_startup passed 30 minutes a run on the full netlist and took about 10 s on the reduced one. That reducer was replaced: signoff now simulates signoff's own extraction with the supplies shorted (R33, R36).

R28 to R39 came from a reading of the drawn design after it was first signed off (commit 1f3f227), with small ngspice runs on its schematic netlists, and from the corner-crossing study on its extracted netlists. R28 to R32 and R37 are worked here. R33, R35, R36 and R39 concern the reduced RC netlist, the CI budget and the crossings in CI, and are worked here too. R34 (the mim_open fault's voided runs) is worked in the read-out cell's Faults section, where the loop benches give a floating plate a defined operating point and every point reads a margin. R38 (the LDO) stands with its issue.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 20 14

   * - id
     - finding and failing case
     - severity
     - fix or reason for none
     - test or run that covers it
     - state
   * - R28
     - The loop margin was judged only with the QPC at 25 kOhm. With the QPC open (pinch-off, or a QPC bias referenced to IN) the feedback factor's pole falls by 1 + Rf/Rqpc, and the margin with it: 48.54 to 42.38 degrees at ff, low R and C, 27 C, 3.0 V on the schematic, about 39 extracted.
     - serious
     - A bench tia_loop_open and an own row phase_margin_qpc_open at every point of the phase_margin row. The sizer sizes the loop for the QPC open as well, and the ota moves to cascode compensation (the T rows below).
     - the phase_margin_qpc_open row at every point, and one comparison with tia_loop at a very large Rqpc
     - passes: phase_margin_qpc_open holds at all 30 locked points on the extracted tia, 49.10 degrees at worst (ff, 125 C, 3.0 V, ``signoff run signoff/tia.toml`` at 5381342), and at the 54 points of the crossing study, 48.62 degrees at worst (sf, low R and C, 125 C, 3.0 V). tia_loop_open agrees with tia_loop at a QPC of 1 TOhm within 0.1 degree (``tests/tia_benches.rs``).
   * - R29
     - The locked corners pair ss with high R and C and ff with low ones, but the rows are hardest at the crossings: phase_margin 44.69 degrees at ss, low R and C, 27 C, 3.0 V (5 of 54 crossing points missed), power 1.0216 mW at fs, low R and C, 125 C, 3.6 V (2 missed), bandwidth 10.0003 MHz at ff, high R and C, 125 C, 3.0 V.
     - serious
     - The sizer takes its hardest points from the crossings (``specs/qpc_readout.toml``), the benches and the sizer read any passive corner against any transistor corner, and the design is mended there.
     - the crossing study on the mended design at all 54 points
     - passes: every binding and own row holds at the 54 points of ``doc/review/corner_crossings.toml`` on the design of 7630d99 (run at 5381342; its noise rows from ``signoff sim`` at c7b0f6f, after the noise bench's integral changed), with the worst of each row in ``doc/tia.md``. CI holds each row at its worst crossing point in ``signoff/tia_crossings.toml``.
   * - R30
     - The start-up pull-down MSN barely sinks MSP once high R has cut the core current: SU reads 148 mV at ff, high R, -40 C, 3.6 V, and 0.51 V to 0.85 V in 6 of 20 mismatch samples there.
     - moderate
     - MSP is two 20 um gates in series (MSP and MSP2, since the kit models this pfet only up to 20 um), which halves the pull-up. More MSN fingers also held SU low but loaded NG and lost three more dead-start points after the slow ramp.
     - 40 mismatch samples of the start-up at that point
     - passes: SU reads 17.5 mV to 25.4 mV over the 40 samples on the extracted tia (crossing study at 5381342), against 58 mV to 801 mV and 11 samples over 0.3 V on the design of 1f3f227. More MSN fingers were tried and not kept (``doc/bias.md``).
   * - R31
     - The sizer held the ota's systematic offset under 1 mV at tt only. It read 1.50 mV at ff, low R and C, 125 C, 3.6 V, because IB (PTAT) and IB2 (flat) pull M3's and M6's Vsg apart.
     - low
     - The sizer holds the offset under 1 mV at 31 points: tt, and every process corner at -40 C and 125 C with each resistor and capacitor corner.
     - tia_offset without mismatch at those points, beside the sizer's figure
     - passes: the sizer's worst offset is 0.662 mV at ff, low R and C, 125 C (``make size`` at 7630d99), and tia_offset without mismatch reads 0.14 mV to 0.57 mV over the crossing study's 36 points at -40 C and 125 C, against 1.31 mV on the design of 1f3f227.
   * - R32
     - weak_inversion_sizer is caught on gm3 and gm6, not on the pair, because the pair sits at IC 0.061, where weak-inversion equations are nearly right.
     - low
     - None needed for the specification's fault, which breaks the prediction table as asked. A fault on the pair's slope factor stays a candidate.
     - the fault's output, which names the lines that miss
     - unchanged: with the cascode ota the fault misses gm3 by 170 % and gm6 by 98 % (the faults stage at 5381342), and gm1 still passes.
   * - R37
     - phase_margin_qpc_open needed about 6.5 degrees at the worst crossing, and every named lever cost a binding row there: Cf bandwidth, the second stage about 0.36 mW, Rf noise. The power table was taken at ff, though 60 % of IB2 is Vgs/R and rises where the nfet is slow.
     - serious
     - The sizer never gives up a binding row for the own row. Cascode compensation was tried first and holds the open loop with margin at 0.58 mW. The power points include fs and ss with low R and C.
     - the sizer's report of the rows it gives up, and power at fs and ss, low R and C, 125 C, 3.6 V
     - passes: ``hoy size`` gave up no row, binding or own (``make size`` at 7630d99), and the extracted tia draws 0.571 mW at worst (ss, low R and C, 125 C, 3.6 V), within 0.5 % of the branch currents summed by hand there (``doc/tia.md``).
   * - R33
     - Three crossing corners add about 60 % to the spec and faults stages, past 55 minutes on 2 cores. The first reduced RC netlist read bandwidth 1.2 to 3.3 % high, held 447 fF more than signoff's extraction, and was not the same from run to run.
     - serious
     - The reducer now starts from signoff's own RC extraction, shorts the supplies' wire resistance, eliminates bare nodes by the star-mesh rule and names kept pieces after their device terminals. The 447 fF were coupling that Magic's own resistance extraction carries twice.
     - ``make compare`` in CI, ``make rc_repeat`` as a study, and the 2-core time of ``.ci/run``
     - passes: the capacitance of IN, OUT, FB, X, XC, N1, N1C and the tail is signoff's own within 0.002 %, two extractions reduce to the same bytes for the tia and the ota, while signoff's own extraction of the bias cell came in a second form in 2 of 9 runs (the same figures within 1e-9, ``doc/run_time.md``), and the figures agree within the bounds of ``signoff/rc_bounds.toml`` at every point (``doc/run_time.md``).
   * - R35
     - Three crossing corners in ``signoff/tia.toml`` would apply to every row and fault, about 67 minutes on 2 cores.
     - serious
     - The crossing cases are own rows in ``signoff/tia_crossings.toml``, each at the point of its worst crossing figure (14 points and 40 mismatch samples), and CI runs it after ``signoff/tia.toml``.
     - the 2-core time of ``.ci/run`` with both configurations
     - passes: ``.ci/run`` with both configurations, ``make layout_faults`` and ``make compare`` took 2,595 s on 2 cores on a clean clone of f67872e (``doc/run_time.md``)
   * - R36
     - The reduced netlist's bounds (0.5 % on bandwidth, 0.2 degrees on margin) were wider than the margins they protect, and the reducer read bandwidth high.
     - serious
     - Each figure has a bound on each side. ``rules/compare_rc.py`` runs each row's worst point of the last report again on the full netlist, and holds the worst reduced figure to the limit tightened by the bound on the unsafe side, so the bound is carried as a margin. The full figure must meet the limit too.
     - ``make compare`` in CI, and ``tests/compare_rc.rs``
     - passes: 19 worst points of ``signoff/tia.toml`` and 31 of ``signoff/tia_crossings.toml`` within their bounds on the design of 7630d99. The reduced netlist reads bandwidth 0.08 % to 0.18 % low, and margin at most 0.036 degrees high.
   * - R39
     - startup_release with mismatch was to be checked once outside CI, while CI judged that point without mismatch.
     - moderate
     - An own row in ``signoff/tia_crossings.toml``: 40 fixed-seed samples of tia_startup at ff, high R and C, -40 C, 3.6 V, every SU at most 0.3 V.
     - that row in CI
     - passes: SU 17.2 mV to 25.1 mV over the 40 samples on the reduced netlists (``signoff run signoff/tia_crossings.toml --only spec``, design of 7630d99)

The change of the ota to cascode compensation was read by one reviewer who had no part in it, with the plan, the design files, the sizer and the benches of commit 3b4b28b, and each case was worked with ngspice runs on its schematic netlists at the locked and the crossing points (90 points). Nothing was run on the extracted netlist in that review. The findings are T1 to T12.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 20 14

   * - id
     - finding and failing case
     - severity
     - fix or reason for none
     - test or run that covers it
     - state
   * - T1
     - quarter_input_pair_bandwidth no longer fails. With M1, M2 and MDP at 2.5 um the bandwidth stays at 11.34 MHz or more at every locked point, because the pair sits in weak inversion (IC 0.06, 0.24 at a quarter width), where its gm hardly follows its width.
     - serious
     - The fault stays in and is listed as a miss. A fault that does cut the pair's gm, the tail at a quarter of its fingers (quarter_tail), is added for the bandwidth row.
     - the faults stage of ``signoff run signoff/tia.toml``
     - listed: with the fault the bandwidth reads 10.58 MHz at worst (the faults stage at 5381342), and quarter_tail is caught at 6.86 MHz
   * - T2
     - The supply reaches OUT through the cascode gate IB. A disturbance on IB moves XC and N1C alike, but Cc draws its current from XC only, so it turns differential: the supply's gain to OUT is -15.6 dB at 10 MHz at tt, 27 C, 3.3 V (-39.2 dB at 100 kHz, where the psrr row is judged), and -48.6 dB with IB held by 100 nF.
     - moderate
     - A MiM of about 10 pF from IB to VSS gives -42 dB at 10 MHz for 0.15 degrees of open-QPC margin. Left for the supply benches of the read-out (psrr and supply_step are stretch rows without benches yet).
     - the tia_psrr bench, with the supply gain at 100 kHz, 1 MHz and 10 MHz
     - measured: on the extracted read-out the rejection is 12.5 dB at 10 MHz at tt, 27 C, 3.3 V and 36.5 dB with IB held by 100 nF (``doc/review/psrr_paths.sp``), and the psrr row is met at 100 kHz, 34.37 dB at worst (ff, 125 C, 3.0 V), where VREF carries the supply. The MiM on IB is not drawn.
   * - T3
     - The own row's margin was thinner than the sizer reported: at sf, low R and C, 125 C, 3.0 V the sizer's check read 49.13 degrees with an ideal bias and the allowance to ground, the tia with its own bias 48.37, and with XC's wiring to OUT and CZ as couplings 47.42.
     - moderate
     - The allowance carries XC to OUT, XC to CZ and six more couplings between the loop's nodes (``doc/size.md``), and its sizing was run again on it.
     - tia_loop_open on the extracted netlist at the crossings
     - passes: 49.10 degrees at worst at the locked points and 48.62 at the crossings on the extracted tia, where the sizer's corrected model put 48.2 and 48.0 degrees
   * - T4
     - XC is set by IB, so M1 leaves saturation as VREF rises: at sf, high R and C, 125 C, 3.0 V with VREF forced, M1's Vds - Vdsat is 93 mV at 1.6 V, 18 mV at 1.7 V and -47 mV at 1.8 V. The start-up rows accept VREF up to 1.8 V, and the drawn VREF is 1.41 to 1.62 V, so the least margin in use is 0.24 V.
     - moderate
     - None for the design as it stands. The start-up rows' window is the specification's and is not narrowed.
     - the reviewer's headroom deck at the locked and crossing points (least margin 0.24 V for M1 and M2, 0.45 V for M1C, 0.53 V for M2C, 0.36 V for M5, 0.32 V for MPB)
     - measured on the schematic only; no bench in signoff reads Vds - Vdsat on the extracted netlist, where the devices are renumbered
   * - T5
     - bias_op held IB at 0.9 V while IB now sits at 2.0 V to 2.5 V on the ota's stack, so it read IB 1.7 to 3.9 % high, and predict_bias the same.
     - moderate
     - bias_op, bias_startup and predict_bias load IB with copies of MBC on MB.
     - ``tests/bias.rs`` holds the copies to the design's MBC and MB
     - fixed: IB into the stack is 6.87 uA to 14.25 uA over the locked points (``doc/bias.md``)
   * - T6
     - The systematic offset without mismatch is 0.17 to 0.61 mV, worst at ff, low R and C, 125 C, 3.6 V, and no row judges the mean offset.
     - low
     - The crossing study holds it within 1 mV at -40 C and 125 C as an own row. The input offset stretch rows wait for the trim release.
     - the systematic_offset row of ``doc/review/corner_crossings.toml``
     - passes: 0.14 mV to 0.57 mV at the study's 36 points (5381342)
   * - T7
     - After a -40 uA, 2 us overload at ss, high R and C, 125 C, 3.0 V, M2's gate charge kicks VREF by 14.5 mV, and 10 us later VREF is still 0.86 mV off. By 100 us both are under 10 uV and 40 uV. The ota recovers in about 200 ns; the rest is the VREF filter's time constant.
     - low
     - None for the specification.
     - none
     - noted
   * - T8
     - With 40 uA in the second stage, OUT slews at 14 V/us falling and 40 V/us rising at ss, high R and C, 125 C, 3.0 V, and a 10 uA input step overshoots 27 % on the falling edge.
     - low
     - None needed, since the QPC's signal is in nA.
     - none
     - noted
   * - T9
     - The model leaves out the cascodes' body effect: ngspice gives gmbs/gm of 0.25 at VSB of 1.0 V to 1.1 V, and the fits are read at 0.8 V. This is why the DC gain reads 2 to 2.6 dB low, which is on the safe side.
     - low
     - None yet. Adding gmbs to the cascodes' gm and fitting at 1.0 V is a candidate.
     - the prediction table's DC gain line
     - open: ``hoy:verify:tia:dc_gain`` in ``signoff/pending``
   * - T10
     - quarter_input_pair fails by a thin margin, 6.21 nA at ss, 125 C, 3.0 V on the schematic, and its patch cited the Miller ota's 6.77 nA.
     - low
     - The patch's note names the figure that ``hoy size`` predicts for this design.
     - the faults stage
     - caught: 6.45 nA at ss, 125 C, 3.0 V on the extracted tia (the faults stage at 5381342)
   * - T11
     - The noise that the cascodes and IB's diodes add is small: M2C 0.23 %, M1C 0.08 %, MBC 0.16 %, MB 1.29 % and MPB 0.91 % of the in-band noise power at ss, high R and C, 125 C, 3.0 V.
     - low
     - None.
     - tia_noise at every point
     - measured on the schematic
   * - T12
     - doc/ota.md still gave the interim hand sizes and the benches' figures of the Miller cell, and bias_op's comment the old IB voltage.
     - low
     - Both documents follow the sized design.
     - none
     - fixed
   * - T13
     - ota_ac loaded OUT with the plan's 100 kOhm, not Rf (60 kOhm), so ota_dc_gain read 1.6 to 2.5 dB high.
     - low
     - ota_ac draws Rf and Cf into a node held at VREF.
     - ota_ac at all 30 points
     - fixed
