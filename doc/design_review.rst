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
     - model bench (not built yet, listed in signoff/pending)
   * - S1
     - DEM redraws four of eight subarrays each clock at code 128. With 0.5 %
       unit sigma that is about 0.62 uA rms of white current, about
       87 pA/rtHz per output against 50, and .noise cannot see it.
     - serious
     - Unit source gate raised to about 700 um2 (0.22 % sigma), which brings
       the DEM term near 38 pA/rtHz. Adding the DEM term in RSS to inoise_pa
       needs the model's unit currents.
     - unit cell sizing; the RSS term is listed in signoff/pending until the
       model exists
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
     - drawn array (not built yet, listed in signoff/pending)
   * - S5
     - Settled samples ignore switch skew, so a 500 ps late branch leaves the
       model's SFDR unchanged.
     - serious
     - Each model sample is the output averaged over one whole clock period,
       transitions included, with a test in which a large skew must lower SFDR.
     - model bench (not built yet, listed in signoff/pending)
