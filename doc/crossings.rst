Crossings
=========

The shortest benches were run once at the crossings of the specification's
ranges, outside CI, by ``make crossings JOBS=3`` (``benches/crossings.py``,
which writes a configuration of its own with these corners under
build/crossings) on commit 23620fb, whose circuits and drawing are those of
the sign-off run on commit d2d30fb. Every bench simulates what it simulates in the sign-off run: the
macro's extraction, the core's, the DAC's with the bias block's, or the
blocks' with the macro's wiring lumped. The crossings are slow and cold at
the high supply, fast and hot at the low supply, slow and hot at both
supplies, and each process corner with the other passive corner: ff 85 C
with high R and C is where the gain-bandwidth is lowest, and ss -40 C with
low R and C where the loop crosses highest. The slow and hot crossings take
high R and C, as the ss corner does. Each line holds the figures that the
bench's rows judge. The window bench at ss_1v89_m40C and ss_1v71_m40C_rclow
stopped without figures while a sign-off run shared the machine, its log
ending in the middle of the sweep after 29 minutes, and was run again by the
command that the script uses, beside fewer runs.

.. list-table::
   :header-rows: 1

   * - bench
     - crossing
     - figures
   * - rin
     - ss_1v89_m40C
     - p_ohm 41.478, n_ohm 48.045, p_min_ohm 33.668
   * - rin
     - ff_1v71_85C
     - p_ohm 72.827, n_ohm 79.545, p_min_ohm 68.594
   * - rin
     - ss_1v71_m40C_rclow
     - p_ohm 45.393, n_ohm 56.718, p_min_ohm 39.653
   * - rin
     - ff_1v89_85C_rchigh
     - p_ohm 74.217, n_ohm 74.173, p_min_ohm 68.102
   * - rin
     - ss_1v71_85C
     - p_ohm 50.538, n_ohm 81.107, p_min_ohm 50.219
   * - rin
     - ss_1v89_85C
     - p_ohm 58.296, n_ohm 70.744, p_min_ohm 58.005
   * - openloop
     - ss_1v89_m40C
     - gain_db 81.284, gbw_mhz 18.589
   * - openloop
     - ff_1v71_85C
     - gain_db 75.94, gbw_mhz 15.157
   * - openloop
     - ss_1v71_m40C_rclow
     - gain_db 76.664, gbw_mhz 21.358
   * - openloop
     - ff_1v89_85C_rchigh
     - gain_db 77.08, gbw_mhz 12.877
   * - openloop
     - ss_1v71_85C
     - gain_db 75.925, gbw_mhz 12.939
   * - openloop
     - ss_1v89_85C
     - gain_db 78.514, gbw_mhz 13.23
   * - loop
     - ss_1v89_m40C
     - pm_deg 67.927, gm_db 5.2024
   * - loop
     - ff_1v71_85C
     - pm_deg 60.041, gm_db 6.1288
   * - loop
     - ss_1v71_m40C_rclow
     - pm_deg 55.46, gm_db 4.7911
   * - loop
     - ff_1v89_85C_rchigh
     - pm_deg 70.186, gm_db 6.9068
   * - loop
     - ss_1v71_85C
     - pm_deg 69.591, gm_db 6.6717
   * - loop
     - ss_1v89_85C
     - pm_deg 69.423, gm_db 6.6831
   * - cmfb
     - ss_1v89_m40C
     - pm_deg 89.91
   * - cmfb
     - ff_1v71_85C
     - pm_deg 89.125
   * - cmfb
     - ss_1v71_m40C_rclow
     - pm_deg 89.144
   * - cmfb
     - ff_1v89_85C_rchigh
     - pm_deg 89.736
   * - cmfb
     - ss_1v71_85C
     - pm_deg 88.804
   * - cmfb
     - ss_1v89_85C
     - pm_deg 89.107
   * - headroom
     - ss_1v89_m40C
     - margin_mv 112.38
   * - headroom
     - ff_1v71_85C
     - margin_mv 53.621
   * - headroom
     - ss_1v71_m40C_rclow
     - margin_mv 23.686
   * - headroom
     - ff_1v89_85C_rchigh
     - margin_mv 109.64
   * - headroom
     - ss_1v71_85C
     - margin_mv -13.429
   * - headroom
     - ss_1v89_85C
     - margin_mv 102.39
   * - window
     - ss_1v89_m40C
     - err_pct 0.14327, margin_mv 94.627
   * - window
     - ff_1v71_85C
     - err_pct 0.14956, margin_mv 52.168
   * - window
     - ss_1v71_m40C_rclow
     - err_pct 0.12443, margin_mv 23.686
   * - window
     - ff_1v89_85C_rchigh
     - err_pct 0.45897, margin_mv -32.138
   * - window
     - ss_1v71_85C
     - err_pct 0.23778, margin_mv -49.28
   * - window
     - ss_1v89_85C
     - err_pct 0.22958, margin_mv 4.791
   * - dac
     - ss_1v89_m40C
     - min_step_na 71.928
   * - dac
     - ff_1v71_85C
     - min_step_na 69.572
   * - dac
     - ss_1v71_m40C_rclow
     - min_step_na 71.405
   * - dac
     - ff_1v89_85C_rchigh
     - min_step_na 69.899
   * - dac
     - ss_1v71_85C
     - min_step_na 69.696
   * - dac
     - ss_1v89_85C
     - min_step_na 70.035
   * - startup
     - ss_1v89_m40C
     - settle_us 0.57, power_mw 1.363
   * - startup
     - ff_1v71_85C
     - settle_us 0, power_mw 1.2156
   * - startup
     - ss_1v71_m40C_rclow
     - settle_us 0.33, power_mw 1.2224
   * - startup
     - ff_1v89_85C_rchigh
     - settle_us 0, power_mw 1.3502
   * - startup
     - ss_1v71_85C
     - settle_us 0.33, power_mw 1.2234
   * - startup
     - ss_1v89_85C
     - settle_us 0.03, power_mw 1.3605
   * - ac
     - ss_1v89_m40C
     - f90_err_pct -1.132, mag_dev_db 0.15071
   * - ac
     - ff_1v71_85C
     - f90_err_pct -1.9547, mag_dev_db 0.16786
   * - ac
     - ss_1v71_m40C_rclow
     - f90_err_pct -1.7247, mag_dev_db 0.17298
   * - ac
     - ff_1v89_85C_rchigh
     - f90_err_pct -1.291, mag_dev_db 0.14673
   * - ac
     - ss_1v71_85C
     - f90_err_pct -1.3125, mag_dev_db 0.14737
   * - ac
     - ss_1v89_85C
     - f90_err_pct -1.3117, mag_dev_db 0.14488
   * - tran
     - ss_1v89_m40C
     - err_pct 2.0161, overshoot_pct 30.364
   * - tran
     - ff_1v71_85C
     - err_pct 1.3565, overshoot_pct 35.515
   * - tran
     - ss_1v71_m40C_rclow
     - err_pct 2.5665, overshoot_pct 44.524
   * - tran
     - ff_1v89_85C_rchigh
     - err_pct 1.0789, overshoot_pct 19.92
   * - tran
     - ss_1v71_85C
     - err_pct 1.0777, overshoot_pct 21.516
   * - tran
     - ss_1v89_85C
     - err_pct 1.0673, overshoot_pct 21.621

Misses
------

Three crossings miss a row of the specification's corners, and each is on
the pending list as the project's own row.

- **Output window at ff 85 C, 1.89 V with high R and C: -32.1 mV** (-28.4 mV
  on the drawn core alone). The outn and outc pfet cascodes take their gate
  from a 42 kOhm res_high_po line, whose high corner with fast transistors
  puts the cascode sources too low for the top of the window. Not mended.
- **Headroom at ss 85 C, 1.71 V: -13.4 mV, and the output window there:
  -49.3 mV at iin = -5 uA.** Both are the outp half's pfet cascodes (xmkp,
  5/0.75), whose drain is op. op sits on its 20 uA termination diode, which
  with slow transistors hot rises to 1.39 V at idle and higher as outp
  sources more current. op carries no signal out of the section, and the
  all-pass, transient and gain rows hold there. Not mended.

The open-loop gain holds at every crossing, 75.9 dB at least (ss 85 C and
ff 85 C, both at 1.71 V), as the row gain_ranges holds it at each corner. The
input resistance holds at every crossing (41.5 to 81.1 Ohm). The phase margin
at the ss low-C crossing is 55.5 degrees, just above the row's 55, and the
square wave there overshoots by 44.5 % with a transient error of 2.57 %, the
most of any case (the second revision's target was 15 %). The gain-bandwidth
at the ff high-C crossing is 12.9 MHz, and the gain margin 4.8 to 6.9 dB, as
open as at the specification's corners. The supply power reaches 1.36 mW at
ss with 1.89 V, cold or hot, and 1.35 mW at ff 85 C with 1.89 V; the power
row is judged at typical and 1.8 V only, where it reads 1.288 mW.
