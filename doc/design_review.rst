Design review
=============

The plan of EUCAPH was reviewed before any circuit existed (findings R1 to R9),
and read again later (cases S1 to S3). The first cut was reviewed against its
sign-off run (C1 to C7), the plan's revision by reading (V1 to V5), and the
loop-path note's change by a reviewer who ran its own copies of the benches
(H1 to H5). The drawn core was reviewed against its sign-off run (D1 to D7),
the plan of the second revision by reading (W1 to W5), and the second
revision's note (Loop path, poles and offset) by two reviewers who ran their
own decks before any device was sized (P1 to P7). The drawn section (bias
block, trim DAC and macro) was reviewed against its drawing and extraction by
a reviewer who ran its own extractions and two short benches (M1 to M11).
This table keeps each finding with the
case that failed, its severity, the fix in this design and the bench or run
that covers it. A row that a bench covers but does not yet meet is on the
pending list of the sign-off configuration.

.. list-table::
   :header-rows: 1
   :widths: 6 30 10 34 20

   * - Finding
     - Failing case
     - Severity
     - Fix in this design
     - Covered by
   * - R1
     - Each cell conveyed only into its own gain node, so the capacitor's
       common-mode current reached iout through the CMFB alone.
     - serious
     - Each input cell sinks its current from its own gain node and sources a
       pfet-mirrored copy into the other (eucaph_input), so the common mode
       cancels before the gain nodes. The CMFB only holds the DC level.
     - tran (function_tt, function), ac (allpass_f90, allpass_flatness), the
       common-mode gains printed by openloop, trim codes of both signs in the
       trim and dac benches
   * - R2
     - The next section's input X moves by I R/(1 + sRC); a bench load of
       40 Ohm hid an output that left saturation.
     - serious
     - Every bench that judges the section drives a second complete eucaph on
       its own supply and bias. The output window is swept by its own bench.
     - tran, ac, startup, trim, window (window_error, window_saturation), rout,
       headroom
   * - R3
     - lvt mirrors, a replica vcmref and the output halves gave 1.5 to 2.4 uA
       raw offset sigma against a 1.7 uA trim range.
     - serious
     - iout is the outc copy of the fed-back outn branch; offset-setting copies
       are nfet_01v8; the LSB is 55 nA (range 1.705 uA); the raw offset is run
       over 30 seeds on the first-cut schematic and its terms are recorded.
     - trim (offset_trimmed, offset_untrimmed, trim_range), dac
       (dac_monotonic, dac_monotonic_mismatch)
   * - R4
     - The translinear stack was taller than 1.71 V at ss -40 C.
     - serious
     - The loop is nfet_01v8_lvt at low overdrive with its lowest device on
       vss (eucaph_output).
     - headroom at every corner, openloop and loop at ss_1v71_m40C
   * - R5
     - k was set by an lvt diode, so mismatch could push it past one and latch
       a cell, and at low bias k nears one.
     - serious
     - M1's current is sensed by nfet_01v8; k is a width ratio of nfet_01v8
       fed from one current; the level shift has its body on its source so
       that k does not depend on body effect.
     - rin (rin_p, rin_n, rin_p_positive, rin_n_positive, rin_p_mismatch,
       rin_n_mismatch), startup case b (late, slow ibias)
   * - R6
     - 1/gm1 of 800 Ohm needs about 50 uA a cell, and a load on the macro's
       own supply would break the power row.
     - moderate
     - Each cell runs about 50 uA in M1; the load has its own supply, and the
       power figure reads the macro's vdd with the bench bias current.
     - startup (power)
   * - R7
     - Three non-dominant poles at three times the unity-gain frequency leave
       about 33 degrees; gm_out Rc near 0.7 lifts the crossover.
     - moderate
     - Rc is about 600 Ohm, so gm_out Rc stays under 0.5. The non-dominant
       poles are measured in the loop bench.
     - loop (phase_margin), openloop (gbw)
   * - R8
     - A gain read from the difference of both outputs is twice the gain that
       the section's loop sees.
     - moderate
     - gain and gbw are read from I(outn) alone for a differential input.
     - openloop (gain, gbw)
   * - R9
     - The plan's CPU allowance was misstated.
     - minor
     - One ngspice process a run, one thread; the trim search keeps one
       process a sample.
     - the time of the whole sign-off run in the README
   * - S1
     - Input mirrors large enough for the offset budget put a slow pole on the
       sensing gate line.
     - serious
     - A static nfet_01v8 sink takes 30 of M1's 50 uA, so the signal mirrors
       carry about 18 uA and stay small (6/1.5: at 8/2 the loop bench gave
       53 degrees of phase margin at ff 85 C on the schematic, against 58 at
       6/1.5). The case held: these small
       diodes and copies are the largest offset terms, and four times their
       area would cost the poles that the gbw row needs (Design failures,
       raw offset).
     - loop (phase_margin), trim (offset_untrimmed)
   * - S2
     - The device rules left no PMOS type for the class-AB outputs.
     - serious
     - The output pmos mirror is pfet_01v8 (copies 60/0.7). Its input is a
       flipped voltage follower rather than a diode, so the translinear nfet
       under it keeps 0.96 V of drain voltage, 0.90 V above saturation, at
       ss -40 C and 1.71 V (headroom bench of the sign-off run of the
       schematic at commit 0eccb10).
     - headroom at ss_1v71_m40C, trim (offset_untrimmed), loop
   * - S3
     - No bench exercised the output window that a chained section needs.
     - moderate
     - The window bench sweeps iin over +-5 uA DC into the next section at
       every corner and fails on a 3 % error or an output device out of
       saturation.
     - window (window_error, window_saturation)
   * - C1
     - The first cut's loop gain at ff 85 C and 1.71 V crossed 0 dB at
       16.5 MHz with 57 degrees of margin but reached -180 degrees at 40 MHz
       only 6 dB down; the 1 MHz square wave overshot by about 20 % and rang.
     - serious
     - The loop-path note sets every stage's lag at 40 MHz beside the offset
       terms. The revision (commit 03def27) gives 8.1 to 8.7 dB of gain
       margin and 63 to 70 degrees of phase margin; the square wave's
       overshoot reads 7 to 26 %. The margin stays short of 10 dB, because
       the sensing line and the conveying mirror peak near 100 MHz (Design
       failures, gain margin).
     - loop (phase_margin, gain_margin), tran (overshoot_pct, printed)
   * - C2
     - GBW 15.7 to 16.9 MHz against 30; Cc halved left 11 degrees.
     - serious
     - As C1; the revision reads 16.7 to 18.4 MHz at 2.45 pF. With 1.92 pF it
       reads 20 to 22 MHz and the phase margin at ff falls to 54 degrees.
       The row is pending after three attempts (Design failures,
       gain-bandwidth).
     - openloop (gbw), loop
   * - C3
     - Raw offset sigma 870 nA over 30 seeds, two seeds beyond the trim
       range.
     - serious
     - The output copies (mon, moc, mop 60/1 beside ma 20/1) carry the signal
       of a follower with a gain of 0.86. The trim bench over 30 seeds at
       commit 03def27 gives a raw sigma of 693 nA and every seed trimmed to
       26 nA or less. The 0.45 uA budget is not met; its terms are in the
       README.
     - trim (offset_trimmed, offset_untrimmed, trim_range), make
       offset-budget
   * - C4
     - rin over 30 seeds at ss -40 C read -9.3 to 59.7 Ohm.
     - serious
     - The level shift is a follower from vdd, so its current stays out of m3
       and k no longer moves with it over corners (nominal 49, 55 and
       65 Ohm at tt, ss and ff). Over 30 seeds the worst reading is 8.3 Ohm
       at the n input at ss, so rin_n_mismatch is pending after three
       attempts.
     - rin (every row, 30 seeds at every corner)
   * - C5
     - f-90 at -1.95 % at ff before layout.
     - serious
     - -1.87 % at ff on the revision, -1.46 % at tt and -1.13 % at ss. The
       1.2 % target needs the 40 MHz crossover that C2 did not reach.
     - ac (allpass_f90)
   * - C6
     - Gain 73.7 dB at ss.
     - moderate
     - The followers are 180/0.5 and the output reference vcmref is lower
       (ma 20/1), so the gain nodes sit lower and their pfet cascodes keep
       more drain voltage at ss: 79.6, 76.8 and 78.5 dB at tt, ss and ff.
     - openloop (gain), core_gain on the drawn core
   * - C7
     - The cmfb break dropped the sensing pairs' gate load.
     - minor
     - The cmfb bench places a second CMFB whose sensing gates sit on sp and
       sn, its outputs on nodes that follow the gain nodes.
     - cmfb (cmfb_phase_margin)
   * - V1
     - Buffers cannot pay for the output copies' offset; the follower gain
       was 0.45.
     - serious
     - mxn has its own follower and runs in strong inversion (4/4), so sn
       carries only gates and its follower gain is 0.86 (poles bench). The
       output copies were not halved in current, because the gain-bandwidth
       needs their gm.
     - poles (follower_gain_100k), openloop, trim
   * - V2
     - Small k units leave the spread of k three times over target.
     - serious
     - Not met. The k pair stays 6/1.5 against 1.5/1.5 on the sensing line,
       because a larger pair there costs the phase that C1 needs; its spread
       is what the 30 seeds of the rin rows show at each corner.
     - rin (rin_p_mismatch, rin_n_mismatch)
   * - V3
     - A gain node's impedance in M1's drain would raise Rin to kilohms; the
       first cut rests on gds1 Zd.
     - serious
     - M1's drain is not folded. The cascode that the plan named does not fit
       at ss (H1), so gds1 Zd stays in Rin and is made to track the corners
       through the level shift's change.
     - rin at every corner
   * - V4
     - High overdrive does not fit the gain-node sources and the CMFB tails
       at ss.
     - serious
     - High overdrive is used only in mxn and mb, which have room under vk.
       The gain-node devices and tails are unchanged.
     - headroom (45.6 mV at ss), window
   * - V5
     - The pole and f-90 budgets did not add up.
     - moderate
     - The loop-path note sums every stage's lag at 40 MHz from one bench.
     - poles, loop, ac
   * - H1
     - Review of the loop-path note: a pfet cascode on M1's drain cannot be
       biased at ss -40 C (p at 1.04 V, d1p at 0.79 V), and simulated with
       its gate on vss it put M1 in triode and gave 1264 Ohm.
     - serious
     - Dropped. The corner spread of Rin is cured instead by the level shift's
       change (C4).
     - rin, headroom
   * - H2
     - The 0.5 % k pair and a fast sensing line cannot share one gate line;
       today's sizes gave -0.4 to 57 Ohm over 30 seeds at ss, and the
       feedback copy's drain sits 0.27 to 0.91 V above the diode's.
     - serious
     - Partly fixed: with the level shift out of m3 the nominal stays 49 to
       65 Ohm over corners, and the worst of 30 seeds at ss is 8.3 Ohm.
       Listed as pending with three attempts.
     - rin (30 seeds, every corner)
   * - H3
     - A 10 uA sensing diode cuts off on the square wave's edges (tran error
       2.9 % at tt, 9.0 % at ff).
     - serious
     - The diode keeps its 18 uA.
     - tran (function_tt, function)
   * - H4
     - A separate follower for mxn alone still sees mxn's source, so its gain
       stays 0.41 and the gain-bandwidth fell to 12 MHz.
     - serious
     - mxn and mb run in strong inversion (4/4 and 1.33/4), which cuts mxn's
       gm to 83 uS against its follower's 430 uS at tt; the quiescent current
       is 15 uA in every output device.
     - openloop, loop, headroom
   * - H5
     - Halving the output copies' current takes outn and outc only to about
       260 nA each; the total stays near 670 nA.
     - serious
     - Accepted: the budget is recorded term by term (README), and every seed
       is trimmed. The 0.45 uA raw target is not met.
     - trim, make offset-budget
   * - D1
     - GBW 15.2 to 17.9 MHz on the drawn core against 30, and 6.4 dB of gain
       margin; with the conveying mirrors ideal the margins rose, and with Cc
       halved as well 31.8 MHz came with 54 degrees and 6.1 dB.
     - serious
     - Conveying mirror at 9 uA beside a static source with pfet_01v8 cascodes
       on a replica gate, followers at 60 uA, loop lines kept in one row of the
       drawing. The row stays open after three attempts (Design failures, gain-
       bandwidth and gain margin, second revision).
     - openloop (gbw), loop (phase_margin, gain_margin), poles (lag at 37 MHz)
   * - D2
     - On the drawn core at ss -40 C with 1.89 V the input resistance read -71
       Ohm at p and -66 Ohm at n.
     - serious
     - M1's drain sits on a flipped follower at a fixed level, and the static
       sink and m3's share are folded from units of M1's source; the nominal
       Rin stays 38 to 68 Ohm on the schematic and 42 to 77 Ohm on the
       extraction (commit 6c3a033) at 1.71 to 1.89 V at every corner.
     - rin (rin_p, rin_n, rin_p_positive, rin_n_positive at three supplies)
   * - D3
     - The square wave overshot by 34 % at tt (datasheet) and 36 % at ff 85 C
       with 1.71 V.
     - serious
     - As D1; the overshoot is printed at every corner and at ff with 1.71 V.
     - tran (overshoot_pct), make crossings
   * - D4
     - The dac bench took 10,900 of CI's 15,700 CPU seconds, simulating the
       extracted core 33 times for a figure of the DAC alone.
     - moderate
     - The dac bench holds the DAC and its bias with both outputs at the input
       level; the trim bench still drives the DAC through the core.
     - dac (dac_monotonic, dac_monotonic_mismatch), the time of the CI run
   * - D5
     - make tran stopped on a fresh clone, because the layout was not built.
     - moderate
     - tran and crossings depend on the layout target, as signoff and datasheet
       already did.
     - make tran on a fresh clone
   * - D6
     - The gain had 0.27 dB to spare at ss and f-90 0.03 % at ff.
     - moderate
     - The replica-biased conveying cascodes added 0.5 dB at ss and the input
       cells took it back: 75.16 dB at ss on the extraction (commit 6c3a033).
       f-90 is -1.90 % at ff there, so both margins stay thin.
     - openloop (gain), ac (allpass_f90)
   * - D7
     - About 160 fF of wiring on each sensing line and 100 fF on the output
       PMOS gate line.
     - moderate
     - Every device on d1p, d1n, e2p, e2n, pn and pp stands in that line's row,
       and the script stops if such a line would need a trunk (Drawn core).
     - the extraction's wiring per net (Drawn core), loop
   * - W1
     - Every speed lever lowers the gain at ss, which had 0.27 dB to spare.
     - serious
     - Each lever's cost at ss is listed (Design failures, gain-bandwidth and
       gain margin, second revision); the conveying cascodes are biased from a
       replica of their mirror.
     - openloop at ss_1v71_m40C
   * - W2
     - The Rc shelf is highest at ss with high R.
     - serious
     - Rc is 2/3 res_high_po, a third of its former length.
     - loop at ss_1v71_m40C and at the ss low-C crossing
   * - W3
     - 36 MHz at the locked ff corner leaves no margin at the ff high-C
       crossing.
     - serious
     - The target was 37 MHz; the crossing is run by make crossings. The gbw
       row is not met.
     - openloop at ff_1v89_85C_rchigh (Crossings)
   * - W4
     - k cannot be a ratio of identical nfet units, and it carried 1.5 times
       any error between vbp and vbn.
     - serious
     - The static sink and m3's static share are nfet units of a fold fed by
       units of M1's own pfet source, each cascoded at the shunt's drain
       voltage.
     - rin at every corner and supply
   * - W5
     - A 0.5 % k pair and a 300 MHz positive-feedback loop exceed the power.
     - serious
     - Accepted as found: sigma(k) is about 1.7 % and the 30-seed rows stay
       open (P1).
     - rin (30 seeds, every corner), startup (power)
   * - P1
     - Review of the note: 1/(gm1 + gds1) is 1.2 to 1.7 kOhm, not 500 to 760
       Ohm, so 1 - k = 0.075 would give 95 to 128 Ohm, and each 1 % of k moves
       Rin by 12 to 17 Ohm.
     - serious
     - 1 - k was set near 0.03 (nominal 38 to 68 Ohm). Twice gm1 would take
       about 120 uA more and was not built.
     - rin (nominal and 30 seeds)
   * - P2
     - The M1-to-m3 density term drifts 1.7 % over corners and supply, because
       M1's drain-source voltage followed vdd.
     - serious
     - M1's drain is held by the follower, and M1 and m3 are both at l = 1 and
       one finger width; gm1/(gm3 + gds3) moves 0.9 % over the nine points.
     - rin at three supplies
   * - P3
     - A follower at M1's drain does not speed the sensing line (12.0 against
       12.9 degrees at 37 MHz in the reviewer's deck).
     - serious
     - The follower only fixes M1's drain; the peaking was cut with a faster
       level shift (2.4 to 2.8 dB, against a 1 dB target).
     - poles (sense_peak_db, lag37_sense)
   * - P4
     - The offset terms already summed to 711 nA against 650, and a fold would
       add about 136 nA a cell.
     - serious
     - The fold units are long and the fold diode large (each cell 364 nA
       against 468 in the first fold); the raw offset is trimmed over 30 seeds.
     - make offset-budget, trim (offset_trimmed, trim_range)
   * - P5
     - The power paragraph left out the follower's feed and the folds; the plan
       reached about 1.32 mW.
     - serious
     - Branches are counted at tt: the cells take about 160 uA more (source,
       feed, fold and level shift), the followers 40 uA and the replica 5 uA;
       the total is under the 1.3 mW limit and over the 1.25 mW target.
     - startup (power)
   * - P6
     - The loop table's gain column did not close at 76 dB, and the conveying
       copies at ss have 0.16 V of room.
     - moderate
     - The shunt and the copies sit at one drain voltage (the follower's
       level); the gain at ss stays under the 76 dB target.
     - openloop (gain), headroom
   * - P7
     - k's drift was added in quadrature; A_ls drifts 0.56 % and i(m1)/i(m3)
       1.4 %.
     - moderate
     - The feedback copy and the static share are cascoded at the shunt's drain
       voltage; the k budget adds drift linearly (Loop path, poles and offset).
     - rin at three supplies
   * - M1
     - The loop, cmfb and poles benches carried the macro's total capacitance on
       p and n as lumps, counting again what the core's and the DAC's own
       extractions hold (72 fF on p, 50 fF on n, 38 fF from p to n), and left
       out op (48.8 fF); the gain margin at tt read 5.23 dB against 5.86.
     - moderate
     - The lumps are what the macro's extraction adds to the three blocks'
       own on p, n, iin and op (doc/layout.rst, Capacitance at the sensitive
       nodes).
     - loop (phase_margin, gain_margin), cmfb, poles
   * - M2
     - The pending gain margin row gave the figures from before the macro.
     - minor
     - The row gives the loop bench's figures with the macro's wiring.
     - loop (gain_margin)
   * - M3
     - The ibias track's metal4 reached 0.3 um past the macro's left edge,
       outside the abstract's size.
     - moderate
     - The track stops at the edge.
     - eucaph_macro (lef, drc)
   * - M4
     - The abstract obstructs metal4 only up to y = 253.9 um and metal5 not at
       all, so a router may run over the core's gain-node trunks and the
       capacitor array; a 1.6 um metal5 wire over the array adds 12 fF, which
       the extraction books on p although it faces the iin plates.
     - moderate
     - Not mended: Magic's ``lef write -hide`` obstructs each layer over its
       drawn extent, and obstruction paint over the cell did not reach the
       abstract. Listed on signoff/pending, and the layout notes tell the
       integrator to keep metal4 and metal5 off the macro.
     - signoff/pending (macro_abstract_routing)
   * - M5
     - The tap strips of the core, the bias block and the DAC reached metal at
       one end only, so their far ends hung on up to 24 kOhm of li1.
     - moderate
     - Every tap strip under a row is strapped on metal1 along its length
       (strap_along in layout/shapes.tcl). The second strip over a tall core
       row, which the terminal straps cross, is still strapped at one end.
     - eucaph_core, eucaph_bias, eucaph_trimdac, eucaph_macro (drc, lvs)
   * - M6
     - About 0.4 um of each pin's metal lies under neither a pin nor an
       obstruction in the abstract.
     - minor
     - Not mended; the lef check of the sign-off tool, which requires all
       metal under a pin or an obstruction, passes on this abstract, so it
       is listed as a tool item with what was seen.
     - signoff/pending (macro_abstract_pin_cover)
   * - M7
     - The macro's script failed to save the cut-back capacitor cell under a
       name that was taken, and waited on a prompt.
     - minor
     - The cell is saved in place.
     - make layout (build/layout/eucaph.log)
   * - M8
     - The layout notes held merge text and said the blocks were not drawn.
     - minor
     - Rewritten.
     - doc/layout.rst
   * - M9
     - The DAC's code trunks couple 3 to 4 fF each into p and n.
     - minor
     - Not mended; the codes are static in operation.
     - none
   * - M10
     - p carries 252 fF to vss and n 47 fF, so substrate noise becomes a
       differential input (about 129 nA for 10 mV at 10 MHz).
     - minor
     - Not mended; the bottom plates belong on p by the plan. No bench injects
       substrate noise.
     - none
   * - M11
     - The macro's join of cmd and cmg over the core couples 11.8 fF into the
       gain node's Rc line on one side only; the cmfb bench runs the core with
       the two apart.
     - minor
     - Not mended.
     - none
   * - G1
     - Slow transistors at 85 C and 1.71 V: the CMFB's static sources 4 mV
       from triode, gain 70.45 dB.
     - serious
     - vcp from an lvt diode of 1/2.5, which tracks the cascodes.
     - openloop (gain_ranges)
