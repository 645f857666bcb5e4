Crossings
=========

The shortest benches were run once at the crossings of the specification's
ranges, outside CI, by ``make crossings JOBS=5`` (``benches/crossings.py``,
which writes a configuration of its own with these corners under
build/crossings), on the drawn core of commit 6c3a033 (its C-only extraction,
with the bias block, the DAC and the all-pass R and C as schematics). They
have not been run again since the whole section was drawn, although the
macro's wiring on p lowers the gain margin by about 0.8 dB; this is listed
as open. The
crossings are slow and cold at the high supply, fast and hot at the low
supply, and each process corner with the other passive corner: ff 85 C with
high R and C is where the gain-bandwidth is lowest, and ss -40 C with low R
and C where the loop crosses highest. Each line holds the figures that the
bench's rows judge.

.. list-table::
   :header-rows: 1

   * - bench
     - crossing
     - figures
   * - rin
     - ss_1v89_m40C
     - p_ohm 42.175, n_ohm 45.873, p_min_ohm 32.408
   * - rin
     - ff_1v71_85C
     - p_ohm 72.332, n_ohm 77.064, p_min_ohm 67.655
   * - rin
     - ss_1v71_m40C_rclow
     - p_ohm 45.524, n_ohm 53.504, p_min_ohm 37.223
   * - rin
     - ff_1v89_85C_rchigh
     - p_ohm 74.214, n_ohm 71.025, p_min_ohm 66.564
   * - openloop
     - ss_1v89_m40C
     - gain_db 78.862, gbw_mhz 18.392
   * - openloop
     - ff_1v71_85C
     - gain_db 75.012, gbw_mhz 15.287
   * - openloop
     - ss_1v71_m40C_rclow
     - gain_db 75.194, gbw_mhz 21.199
   * - openloop
     - ff_1v89_85C_rchigh
     - gain_db 76.102, gbw_mhz 12.984
   * - loop
     - ss_1v89_m40C
     - pm_deg 68.673, gm_db 6.1606
   * - loop
     - ff_1v71_85C
     - pm_deg 60.602, gm_db 7.0515
   * - loop
     - ss_1v71_m40C_rclow
     - pm_deg 56.458, gm_db 5.7377
   * - loop
     - ff_1v89_85C_rchigh
     - pm_deg 70.548, gm_db 7.8163
   * - cmfb
     - ss_1v89_m40C
     - pm_deg 90.089
   * - cmfb
     - ff_1v71_85C
     - pm_deg 89.289
   * - cmfb
     - ss_1v71_m40C_rclow
     - pm_deg 89.376
   * - cmfb
     - ff_1v89_85C_rchigh
     - pm_deg 89.832
   * - headroom
     - ss_1v89_m40C
     - margin_mv 70.963
   * - headroom
     - ff_1v71_85C
     - margin_mv 49.928
   * - headroom
     - ss_1v71_m40C_rclow
     - margin_mv 42.848
   * - headroom
     - ff_1v89_85C_rchigh
     - margin_mv 104.46
   * - window
     - ss_1v89_m40C
     - err_pct 0.14548, margin_mv 70.909
   * - window
     - ff_1v71_85C
     - err_pct 0.1563, margin_mv 48.479
   * - window
     - ss_1v71_m40C_rclow
     - err_pct 0.12967, margin_mv 28.929
   * - window
     - ff_1v89_85C_rchigh
     - err_pct 0.44286, margin_mv -28.386
   * - dac
     - ss_1v89_m40C
     - min_step_na 69.583
   * - dac
     - ff_1v71_85C
     - min_step_na 71.161
   * - dac
     - ss_1v71_m40C_rclow
     - min_step_na 69.066
   * - dac
     - ff_1v89_85C_rchigh
     - min_step_na 71.499
   * - startup
     - ss_1v89_m40C
     - settle_us 0.59, power_mw 1.3323
   * - startup
     - ff_1v71_85C
     - settle_us 0, power_mw 1.2192
   * - startup
     - ss_1v71_m40C_rclow
     - settle_us 0.33, power_mw 1.1947
   * - startup
     - ff_1v89_85C_rchigh
     - settle_us 0, power_mw 1.3544
   * - ac
     - ss_1v89_m40C
     - f90_err_pct -1.1274, mag_dev_db 0.16186
   * - ac
     - ff_1v71_85C
     - f90_err_pct -1.9025, mag_dev_db 0.17591
   * - ac
     - ss_1v71_m40C_rclow
     - f90_err_pct -1.6962, mag_dev_db 0.1841
   * - ac
     - ff_1v89_85C_rchigh
     - f90_err_pct -1.2645, mag_dev_db 0.15428
   * - tran
     - ss_1v89_m40C
     - err_pct 1.0804, overshoot_pct 24.55
   * - tran
     - ff_1v71_85C
     - err_pct 1.0499, overshoot_pct 30.956
   * - tran
     - ss_1v71_m40C_rclow
     - err_pct 1.1307, overshoot_pct 39.966
   * - tran
     - ff_1v89_85C_rchigh
     - err_pct 1.0811, overshoot_pct 14.733

Misses
------

One crossing misses a row of the specification's corners, and it is on the
pending list as the project's own row.

- **Output window at ff 85 C, 1.89 V with high R and C: -28.4 mV** (-18.8 mV
  on the schematic before the second revision). The outn and outc pfet
  cascodes take their gate from a 42 kOhm res_high_po line, whose high corner
  with fast transistors puts the cascode sources too low for the top of the
  window. Not mended.

The input resistance now holds at both supply crossings (42.2 and 45.9 Ohm
at ss -40 C with 1.89 V, 72.3 and 77.1 Ohm at ff 85 C with 1.71 V), where the
first revision read -12.3 and 112.7 Ohm on the schematic. The phase margin at
the ss low-C crossing is 56.5 degrees, just above the row's 55, and the
square wave there overshoots by 40 %, the most of any case (the second
revision's target was 15 %). The gain-bandwidth at the ff high-C crossing is
13.0 MHz, and the gain margin 5.7 to 7.8 dB, as open as at the specification's
corners. The supply power reaches 1.33 mW at ss -40 C with 1.89 V and 1.35 mW
at ff 85 C with 1.89 V; the power row is judged at typical and 1.8 V only,
where it reads 1.28 mW.
