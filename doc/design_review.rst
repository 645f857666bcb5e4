Design review
=============

The plan of EUCAPH was reviewed before any circuit existed (findings R1 to R9),
and read again later (cases S1 to S3). This table keeps each finding with the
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
