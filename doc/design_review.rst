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
     - not built (tia cell)
   * - R2
     - Bandwidth and phase margin do not both hold at the crossed corners with a design sized at typical. At ss, 125 C with high R and C, Rf is 120 kOhm and GBW falls to about 130 MHz, giving 9.3 to 9.7 MHz. At ff, -40 C with low R and C, the margin falls to about 41 degrees.
     - serious
     - Cf, Cc and the second pole are sized at those two points. The loop sketch needs a GBW near 230 MHz and about 90 uA in the second stage.
     - the bandwidth and phase_margin rows at all 30 points, and the sizer's worst-point table
     - not built (tia cell, hoy size)
   * - R3
     - The noise budget counted one input device with an excess factor of 2/3, and left out the mirror and the ss corner. Worked again at ss, 125 C it gives 5.5 to 6.3 nA for a gm1 of 0.4 mS.
     - serious
     - gm1 is raised to about 0.5 mS (2 x 40 uA), and the budget is taken at ss, 125 C with the factor sqrt(2), the mirror and the kit's excess factor.
     - the input_noise row at all 30 points, and the noise line of the prediction table
     - not built (tia cell, hoy verify)
   * - R4
     - A blanket 15 % margin on every row has no solution within 1 mW, and the power budget left out the second stage that the second pole needs. A weak-inversion gm-constant current is 1.48 times its typical value at ff, 125 C and low R, and the sketch reaches 1.01 mW at 3.6 V.
     - serious
     - No blanket margin. Each row is met at its hardest point with the model's measured error as margin, and power is named as the binding problem together with its levers.
     - the power row at all 30 points, and the sizer's report of any row it gives up
     - not built (tia cell, hoy size)
   * - R5
     - The start-up row passed on a dead circuit (leakage over leakage is about 1) and could not see a start-up branch left on (210 uA over 210 uA). A slow supply ramp was never tried.
     - serious
     - Three rows: VREF after a 10 us ramp, VREF after a 1 ms ramp, and the injector's gate-source voltage (net SU) after start-up.
     - tia_startup at all 30 points, and a fault run with the injector's gate tied on that must fail startup_release
     - not built (bias and tia cells)
   * - R6
     - Rows without cpar (power, startup, psrr, supply_step) ran decks that use {cpar}, so ngspice would stop on an undefined parameter, and a default in a deck could shadow the 20 pF case.
     - moderate
     - Every TIA row sets cpar, and no deck has a default of its own.
     - ``signoff sim signoff/tia.toml tia_loop --at cpar=20p`` showing that the loop moves
     - not built (tia benches)
   * - R7
     - The characterisation did not give the sizer what it needs. Only the PMOS was named, VSB was held at 0 although the input pair's source sits on the tail (Vth about 0.1 V higher), and the spreads of the passives were missing.
     - moderate
     - ``hoy char`` covers both MOS devices with a VSB axis up to 0.8 V, and res_high_po and cap_mim_m3_1 at every corner and temperature.
     - a char test comparing one VSB point with a direct ngspice operating point
     - not built (hoy char)
   * - R8
     - The OTA's offset sets the QPC's DC bias. With 1 mV of offset the QPC sees -0.82 mV instead of +180 uV, and no bench looked at it.
     - moderate
     - The stretch row input_offset_sigma measures V(IN) minus VREF over mismatch. The datasheet tells users to reference the QPC bias to IN until the trim release.
     - the input_offset_sigma row with 40 samples
     - not built (tia cell); the OTA's own offset is measured by ota_offset
   * - R9
     - A quarter-width input pair raises the noise by only 15 to 25 % near the flat minimum, so it may not break the noise row (4.36 to 5.11 nA in the sketch). It does break bandwidth.
     - moderate
     - The sizer prints the predicted quarter-width noise at the worst point and lists the miss when it is under 6 nA. A second fault entry records the bandwidth break. The design is never made weaker.
     - the fault entries quarter_input_pair and quarter_input_pair_bandwidth
     - not built (faults wait for the tia cell)
   * - R10
     - The characterisation's noise grid reached fully-on points (VGS 3.3 V, VDS 0.1 V), where the kit gives negative thermal noise, and Rust parses "nan" as a number.
     - moderate
     - Noise is taken in saturation only. A non-finite or negative density is an error naming the deck and the bias point.
     - a char test at a fully-on point that must fail
     - not built (hoy char)
   * - R11
     - A wrapped phase reads a negative margin (Cc open, crossing at -185 to -210 degrees) as 330 degrees or more, so the mim_open fault would pass.
     - moderate
     - pm_deg comes from the unwrapped phase.
     - a bench test case past -180 degrees, and the mim_open fault
     - not built (tia_loop bench)
   * - R12
     - phase_margin_20p needs Cf of 0.25 pF or more, which costs the binding bandwidth row (4.9 to 7.2 MHz).
     - moderate
     - Left unmet and written up until the switched Cf of the trim release. The sizer never trades binding bandwidth for it.
     - the stretch row as measured, and its write-up
     - not built (tia cell)
   * - R13
     - bias_corner_spread cannot hold 7 to 13 uA with a core whose current grows as UT/R (about 14.8 uA at ff, 125 C, low R).
     - moderate
     - Left as a measured stretch row with its analysis. The power budget keeps the whole factor of 1.48.
     - the stretch row as measured
     - not built (bias cell)
   * - R14
     - CI runs about 600 decks a landing, which fits 60 minutes on 2 cores only if a run averages under about 9 s.
     - moderate
     - The first landing measures the time of one run and records it in the README.
     - the CI log's timing of the signoff run
     - measured, see the README
