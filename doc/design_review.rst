Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and
who were given only the requirements and the plan. They worked concrete cases by
hand from the kit's model files and Liberty tables. A second reading of the plan
and the specification added cases S1 to S5. Each case below changed the plan or
the benches, and no limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - A pfet_01v8 cascode needs VBC near 0 to 0.09 V at ss, -40 C, 1.7 V. The bias
       sink cannot go there, the sources fall into triode and unit output
       impedance drops to 1 to 2 Mohm.
     - serious
     - pfet_01v8_lvt cascode and replica, source at gm/I near 10, IREF into an
       NMOS diode, at least 100 mV of Vds - Vdsat on every stack device and bias
       sink at every corner.
     - noise bench figures margin_mv (goal at least 100 mV) and vbc_v at every
       corner
   * - R2
     - The settling budget closed only at typical. At ss_cold the digital path
       slows by about 1.6 and VBP (150 ns time constant) cannot recover inside a
       step.
     - serious
     - Every term budgeted at ss_cold, the analog part as two poles, and the VBP
       kick bounded instead of given recovery time.
     - step bench at every corner (settle_ns, vbp_kick_mv); its ss_cold run on the
       schematic gave 1.50 ns and 0.004 mV
   * - R3
     - The CI time left out the faults and the drawn array's configuration, about
       222 CPU minutes, over the CI limit on a 2-core machine.
     - serious
     - Model rows at 3 seeds, the first circuit fault on a short bench, maximum
       step set in every transient deck.
     - CPU time per bench and per CI run measured and kept in the README
   * - R4
     - A crossing point near VDDD/2 leaves both PMOS switches off for about
       190 ps, lifts the common node about 0.4 V and returns a 120 mV spike.
     - minor
     - The crossing is set by the switch source: common node moves at most 50 mV
       and the pair carries at least 90 % of the unit through every transition.
     - step bench figures node_swing_mv and pair_current_pct with goals
   * - R5
     - With only the array listed, the model bench reads skews from ideal sources
       and a 0 to 255 step never toggles unit 7 of its subarray.
     - minor
     - The model bench lists every leaf block, toggles all 66 controls at two
       pointers and fails on missing or uniform skews.
     - model bench (caddis/model_bench.py), tests/test_model.py (write_params
       refuses a missing delay and all-equal delays)
   * - S1
     - DEM redraws four of eight subarrays each clock at code 128. With 0.5 %
       unit sigma that is about 0.62 uA rms of white current, about
       87 pA/rtHz per output against 50, and .noise cannot see it.
     - serious
     - Unit source gate raised to about 700 um2 (0.22 % sigma), which brings
       the DEM term near 38 pA/rtHz. Adding the DEM term in RSS to inoise_pa
       needs the model's unit currents.
     - noise bench (dem_pa from the run's own element currents, inoise_pa in
       RSS, noise_p99_pa goal)
   * - S2
     - With the final value read at the end of a clock, a VBP kick recovering over
       150 ns passes settle_ns while the output is far from its true final
       value, and 0.2 mV of VBP is already 0.51 LSB.
     - serious
     - Settling is measured against the DC output of the new code from an
       operating point, and the VBP kick goal is 0.05 mV.
     - step bench (settle_ns against the operating point, vbp_kick_mv goal)
   * - S3
     - No row checks the 2 mA full scale. Endpoint and best-fit lines remove a
       20 % gain error, and swapped outputs would pass the fits.
     - serious
     - The ramp bench prints ifs_ma, the signed IOUTP current at code 255 less
       code 0, with a goal of 1.992 mA within 5 % at every corner. The
       linearity measurement refuses an output that falls with the code.
     - ramp bench figure ifs_ma with a goal; measurement tests
   * - S4
     - Capacitance-only extraction makes VDDA one node, so a weak strap that
       lowers one subarray's sources by 2 mV (0.64 LSB of DNL) is invisible.
     - serious
     - The drawn array must be extracted with the resistance of its VDDA net,
       feed and vias included, for the ramp rows and the systematic INL row.
     - signoff/unit_array.toml (extraction with resistance, inl row, supply and
       subarray spreads); the DAC's rows still run on the schematic array
       (signoff/pending, array_in_dac)
   * - S5
     - Settled samples ignore switch skew, so a 500 ps late branch leaves the
       model's SFDR unchanged.
     - serious
     - Each model sample is the output averaged over one whole clock period,
       transitions included, with a test in which a large skew must lower SFDR.
     - model/caddis_nest_model.sv; tests/test_model.py (hand-worked period
       average, 1 ns of skew on one subarray lowers SFDR, equal skews do not);
       the planted early clock leaf fails the skew_noise_nominal row

Second round
------------

The whole circuit was then reviewed at every corner on the schematic: the
netlists, the step and noise runs at ss_cold and ff_hot, the measurement code
against planted slips, the stand-in decoder against the RTL, and an independent
DEM calculation from the element currents of three tester seeds. A further
reviewer worked the changed plan by hand and in Python.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - D1
     - The noise row left out the DEM redraw noise, 19 to 37 pA/rtHz at tt from
       three tester seeds and about 44 pA/rtHz at ss_cold beside 13 pA/rtHz of
       thermal noise. At 0.236 % unit sigma the 99th-percentile part reaches
       74 pA/rtHz.
     - serious
     - The noise figure is the .noise estimate in RSS with the redraw noise of the
       run's own element currents, on five seeds at every corner. The source was
       lengthened to L = 12 for a unit sigma near 0.11 % at ss_cold.
     - noise bench (thermal_pa, dem_pa, inoise_pa, noise_p99_pa with a goal of
       47.9 pA/rtHz); tests/test_dem.py holds the closed form against the
       encoder's own LFSR sequence
   * - D2
     - IR drop on VDDA is invisible to every row. A linear drop of 2.1 mV end to
       end gives 0.8 LSB of INL at a frozen pointer.
     - serious
     - VDDA mesh fed at the array's centre, array configuration extracted with
       resistance, source spread at most 0.3 mV.
     - signoff/unit_array.toml, extracted with resistance: systematic INL
       0.013 LSB and source spread 0.020 mV in the CI run of commit 472b9af
   * - D3
     - Wire loads far too low: a clock branch across a 350 um row carried 6 fF,
       and no wire had resistance, so the 66 clocks arrived within 0.5 ps by
       construction.
     - serious
     - Loads outside the array taken from the floorplan's lengths, with their
       resistance. The drawn array's own gate lines (100 to 160 fF each) are not
       yet in the DAC's runs, because the drivers cannot drive them.
     - step bench (skew_ps, edge_skew_ps with goals); signoff/pending
       (array_in_dac)
   * - D4
     - At ss_cold both gates stay below VDDD/2 together for 375 ps and the
       full-rail swing feeds a 5 LSB spike through to IOUTP.
     - minor
     - The model carries a measured glitch charge per transition.
     - model bench (on_charge and off_charge of both outputs from its skew
       transient)
   * - D5
     - Full scale 2.2 % low at ss_cold, because the replica sink runs at 0.39 V
       of Vds against the diode's 0.74 V.
     - minor
     - The sinks were lengthened from L = 4 to L = 8, which did not move the full
       scale (1.948 mA at ss_cold), so their channel-length modulation is not the
       main cause, and the cause is still open. A cascoded sink does not fit under
       VBP (0.30 V at ss_cold). The figure stays inside its goal.
     - ramp.ifs_ma goal (1.992 mA within 5 %)
   * - D6
     - The step bench launched D from an ideal source 0.5 ns after the CLK pin,
       a timing that the encoder does not give.
     - minor
     - D is launched from the tree's LEAF edge plus the encoder's clock-to-output.
     - step bench
   * - V1
     - Seven planted slips in the step, ramp and tester figures passed the suite.
     - serious
     - Known-answer tests with unequal values in both orders for every worst pick.
     - tests/test_post_static.py, tests/test_step.py, tests/test_measure.py;
       tests/test_slips.py applies each slip to a copy and requires a failure
   * - V2
     - The stand-in decoder of the static benches was tied to nothing.
     - minor
     - An ngspice DC sweep of the decoder is compared with an Icarus dump of the
       encoder for every code and pointer.
     - tests/test_decoder.py
   * - V3
     - The stretch rows sfdr_stretch and dem_gain have no bench.
     - minor
     - Both are printed by the model bench. dem_gain is unmet and out of reach
       at this matching (doc/design_notes.md, DEM gain).
     - model bench; signoff/pending (stretch_dem_gain)
   * - V5
     - Noise was judged on IOUTP only.
     - minor
     - Both outputs are simulated and the worse one judged.
     - noise bench (thermal_p_pa, thermal_n_pa)
   * - V6
     - The README named a Yosys synthesis check that nothing ran.
     - minor
     - The claim was dropped; synthesis now runs in the flow bench.
     - flow bench (caddis/flow.py)
   * - V7
     - requirements.txt did not ask for the numpy that has np.trapezoid.
     - minor
     - numpy 2.0 or later, and only the packages that the project imports.
     - .ci/run installs from requirements.txt
   * - V8
     - The tester's reference for unit 7 was taken at one pair of readings,
       while its recovery uses seven subarray totals less six units.
     - minor
     - The reference repeats the recovery's arithmetic on the netlist currents,
       each term at the mean voltage of its own pair of readings.
     - tests/test_tester.py (unit seven reference)
   * - P1
     - DEM redraws a fixed subarray difference like mismatch, so 0.3 mV of supply
       on one subarray gives about 61 pA/rtHz.
     - serious
     - A budget on the subarray means (0.025 mV, 10 pA/rtHz).
     - signoff/unit_array.toml goals: subarray spread 0.0014 mV and dem_ir_pa
       0.18 pA/rtHz in the CI run of commit 472b9af
   * - P2
     - Skew is redrawn too: 20 ps between alternate branches gives 23 pA/rtHz.
     - serious
     - 7 ps between subarray means and 3 ps between edges.
     - step bench goals; model bench skew_noise_nominal row and skew_noise goal
       (the goal is missed with mismatch, signoff/pending)
   * - P3
     - 0.2 mV of VBP kick moves full scale by 0.60 LSB at ss_cold.
     - serious
     - VBP kick goal of 0.05 mV and the final value from an operating point.
     - step bench
   * - P4
     - The finished macro needs about 218 CPU minutes against 30 minutes on 8
       cores.
     - serious
     - The sine record was cut from 64 to 32 samples, the noise bench takes each
       element's current from its operating point instead of a sweep, and the
       measured times are in the README.
     - README CPU table and CI time
   * - P5
     - The gm/I lever was overstated: lowering gm/I at a fixed L leaves
       sigma(I)/I unchanged in strong inversion.
     - moderate
     - The source's length is the lever.
     - noise bench margin_mv and noise_p99_pa
   * - M1
     - Eight whole-core runs at once filled 17 of 23 GB.
     - minor
     - The Makefile sets signoff's -j from the free memory (3 GB a run; the
       largest run holds 2.3 GB) and the cores.
     - Makefile, README
   * - M2
     - The .noise analysis did not converge directly and spent over 20 minutes
       in source stepping.
     - serious
     - The cause was nrd = nrs = 0 on every transistor: BSIM4 resets those
       resistances in its noise evaluation and the solver then crawled. The
       schematics take the kit's 0.29 / W squares, and nodesets on every driver
       node let the operating point converge directly.
     - noise bench logs
   * - M3
     - One ramp seed lost the warm start at 64 of 256 codes.
     - serious
     - The first point of the ramp and tester sweeps starts from nodesets on every
       driver node at code 0, and every ramp, tester and noise run counts its
       operating points that needed gmin or source stepping or a transient.
     - ramp.op_aids, tester.op_aids and noise.op_aids with goals of 0 at every
       corner and seed; 0 in all 35 runs of the CI run of commit 472b9af

Third round
-----------

The drawn array was reviewed from the sign-off run of a clean clone, the
netlists, the layout script and the design notes, and the floorplan was changed.
The changed plan was then worked by hand once more.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - L1
     - Every gate line ran the whole height of the array in its own shielded
       lane, 116 fF a line, most of it to VDDA. The drivers sized for that drew
       about 1.6 pJ a transition and the macro 12.2 mW at tt against 10.
     - serious
     - The sources stay in a common-centroid matrix and only their DC currents
       leave it, one line an element, to a row of cascodes and switch pairs
       directly above their drivers. Gate lines are at most 30 um and 15 fF
       with the switch gate, and the drivers are sized again for that.
     - sine bench power row and power_budget goal (7 mW); extracted line loads
       in the README; tests/cases/driver_line.sp (energy a transition)
   * - L2
     - CI did not close: the plan's per-run figures with the faults and the
       array's configuration came to about 187 CPU minutes before the builds.
     - serious
     - Every bench measured again on the new drawing, cuts from the benches'
       own lengths only, 180 CPU minutes in all as the budget.
     - README run-time table with CPU minutes and peak memory
   * - L3
     - The power budget counted 33 transitions a clock. With a fresh pointer
       and rotation each clock and a sine near 0.45 fs an element changes
       sides with probability about 0.75, so about 48 of the 66 do.
     - minor
     - 48 transitions a clock, drivers and tree at most 3 mW, so about
       0.55 pJ a transition.
     - sine bench power; driver energy a transition in its block deck
   * - L4
     - A source line of 150 fF on the cascode's source node gives a time
       constant near 0.76 ns at ss_cold, and 1 to 2 ns for the half and quarter
       cells.
     - minor
     - At most 100 fF a source line, and the node's tail judged by the step
       bench at ss_cold on the drawn lines.
     - extracted source-line loads in the README; step bench settle_ns at
       ss_cold
   * - L5
     - At code 128 about four subarrays change sides a clock, so 7 ps between
       subarray means gives about 11 pA/rtHz against the 10 allotted, and the
       random part, set by the switches' threshold difference over the gates'
       slow separation at the crossing, has no lever in the row order.
     - minor
     - 6 ps between subarray means, a row order that puts one unit of every
       subarray in each eighth of the row, mirrored about the centre, and a
       separation rate of at least 2.2 mV/ps at ss_cold from the driver.
     - step bench switch_skew goal (6 ps); model bench skew_noise goal;
       separation rate in tests/cases/driver_line.sp


Fourth round
------------

The redrawn array was reviewed from the clean-clone run of commit 7588a30, the
crossings and the measurement code, into which slips were planted one at a time.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - C1
     - CI took 2528 s and about 227 CPU minutes on 8 cores, past CI's own limit
       of 120 minutes on a 2-core machine.
     - serious
     - Four nodesets a driver instead of sixteen, device bypass in the static
       decks, one operating point less in the noise and step benches, a shorter
       skew transient with a larger maximum step, a 16-sample sine, and the
       tests and the array's configuration beside the DAC's run.
     - README run-time table; design notes, CI time on the drawn array
   * - C2
     - The crossings had only been run on the schematic array, and the noise
       bench stalled at ff -40 C 1.9 V.
     - moderate
     - The crossings run on the drawn array. The stall was the nodesets' cost in
       gmin stepping; the need for gmin stepping is the driver's own at cold and
       high supply, and stays listed.
     - doc/crossings.md; signoff/pending
   * - C3
     - The datasheet had no glitch impulse, while the first drawing put a
       0.5 mA spike on IOUTP at ss_cold.
     - moderate
     - The model bench prints the mid-scale carry's impulse on each output and
       the difference from the measured delays and charges.
     - model bench glitch figures; tests/test_glitch.py
   * - C4
     - Of 31 planted slips in the measurement code 15 passed the suite, among
       them skew and redraw noise with the reset samples kept or the better
       output taken, agreement as a mean or on the switching clock, and the
       percentile noise with the wrong thermal term, mean or sigma.
     - serious
     - Tests with stand-in records that tell each of them apart.
     - tests/test_model_figures.py, tests/test_post.py, tests/test_dem.py,
       tests/test_model.py; the slips in tests/slips, replayed by
       tests/test_slips.py
   * - C5
     - Three tests failed in a fresh clone before the build, because they read
       build outputs.
     - minor
     - They build the encoder library and the netlists themselves.
     - tests/test_encoder.py, tests/test_probes.py


Fifth round, the drawn core
---------------------------

The plan to draw the rest of the core (the driver row with its clock tree, the
bias generator, and the assembled core with pins and a LEF) was reviewed against
the figures of the clean-clone run of commit 7216949, the Makefile, the leaf
schematics and the layout script. R1 to R3 come from a separate reading of the
project as a new user would meet it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - D1
     - At 1.6 pA/rtHz a ps the 6 ps allowance between subarray means and a
       2.2 mV/ps crossing each give about 9.5 pA/rtHz, and their RSS (13.5)
       exceeds the skew noise goal of 10 before the drivers' own random delay,
       which is the largest term measured (26 to 41 ps of spread at ss_cold).
     - serious
     - The goal is split in RSS: subarray means within 2 ps, the switches'
       threshold term at most 5 pA/rtHz (a separation of about 4 mV/ps), and
       the drivers' random delay at most 7 pA/rtHz, about 18 ps of spread at
       ss_cold. The stages that set the delay are resized in the block deck.
     - driver row's subarray_skew row; tests/cases/driver_block.sp (seeded
       spread); model bench skew_noise goal
   * - D2
     - The pair current's shortfall is channel charge drawn while GP falls, so
       speeding the GP fall for the skew lowers it further (about 78 % for a
       1.8 times faster separation through GP alone).
     - serious
     - Both goals are sized together in a block deck that loads the driver
       with the switch pair, the cascode and a stand-in of the array's output
       step. The faster separation must come from the rising gate near the
       crossing.
     - tests/cases/driver_block.sp; step bench pair_current goal
   * - D3
     - A bias generator benched alone sees about 160 times less filtering on
       VBP than in the DAC, where about 0.6 nF of segment gates sit on it.
     - serious
     - The bias generator's own bench loads VBP with kit MOS of the segments'
       gate area and VBC with the cascode gates.
     - the bias generator's drawing, not built yet (signoff/pending)
   * - D4
     - Seven runs of 3 GB leave little room on 23.4 GiB for extraction and LVS,
       and the extracted driver row makes every run larger.
     - minor
     - The memory of a whole-core run is measured on the first extracted
       driver row, and the parallel runs are set from it with a reserve of one
       whole-core run and the tests.
     - Makefile RUN_KB and reserve; README run-time table; .ci/run peak
   * - D5
     - VBC reaches the output through each unit's cascode source node (about
       200 fF), not through the source's gm, which would overstate its noise 20
       to 25 times.
     - serious
     - VBC is referred through the source node's admittance, and the noise
       bench prints the VBP and VBC terms on the whole core.
     - the bias generator's drawing, not built yet (signoff/pending)
   * - D6
     - The single-block configurations ran one after another beside the DAC's;
       with the driver row, the bias generator and the core added the chain
       would take at least 34 minutes.
     - serious
     - Each single-block configuration is a lane of its own beside the DAC's
       runs. The driver row's extraction with resistance records its resistor
       count, and its bench switches two edges a pattern.
     - Makefile test target; README run-time table; design notes, driver row
   * - D7
     - At the plan's scaling 6 ps between subarray means is about 9.4 pA/rtHz,
       which leaves the random part too little.
     - minor
     - The subarray means are held within 2 ps on the drawn row.
     - driver row's subarray_skew row
   * - D8
     - On metal3 the output riser up the matrix's centre column would cut the
       VBP rails and the VBC feed.
     - minor
     - The riser runs on metal2 between the half and quarter cells' source
       lines.
     - the core's assembly, not built yet (signoff/pending)
   * - D9
     - About 48 drivers draw some 20 mA in 0.3 ns, and the count changes every
       clock under DEM; narrow metal1 rails fed at the centre would droop about
       100 mV, and the drivers' delay moves 0.36 ps per mV at ss_cold.
     - minor
     - The row's rails are strapped on the upper metals, and the droop must
       change by at most 3 mV between every driver toggling and a quarter of
       them.
     - driver row's droop_change goal
   * - R1
     - On a machine whose python3 is the system's own, pip refused to install
       requirements.txt and .ci/run stopped at its first step.
     - serious
     - The Makefile makes a virtual environment in build/venv from the first
       python3 on the PATH, and every Python step runs from it.
     - .ci/run; README set-up commands run from a shell with only the system
       Python
   * - R2
     - Four slips passed the suite: the skew noise with IOUTP's turn-on charges
       on IOUTN, a delay at the last halfway crossing, the worse output judged
       on its thermal noise alone, and the delay spread over turn-on delays
       only.
     - moderate
     - Tests with stand-in records that tell each apart.
     - tests/test_model_figures.py, tests/test_model_bench.py,
       tests/test_post.py; the four slips in tests/slips
   * - R3
     - The README's results table said "met on the extracted array" where
       signoff printed "met on the schematic".
     - minor
     - The table gives signoff's own label and says why.
     - README results table
