Crossings
=========

The shortest benches were run once at the crossings of the specification's
ranges, outside CI, by ``make crossings`` (``benches/crossings.py``, which
writes a configuration of its own with these corners under build/crossings),
on the schematic of commit 9d2646f. The crossings are slow and cold at the
high supply, fast and hot at the low supply, and each process corner with the
other passive corner. Each line holds the figures that the bench's rows judge.

.. list-table::
   :header-rows: 1

   * - bench
     - crossing
     - figures
   * - rin
     - ss_1v89_m40C
     - p_ohm -12.347, n_ohm -12.348, p_min_ohm -13.468
   * - rin
     - ff_1v71_85C
     - p_ohm 112.68, n_ohm 112.68, p_min_ohm 111.11
   * - rin
     - ss_1v71_m40C_rclow
     - p_ohm 55.266, n_ohm 55.266, p_min_ohm 54.429
   * - rin
     - ff_1v89_85C_rchigh
     - p_ohm 67.87, n_ohm 67.872, p_min_ohm 66.309
   * - openloop
     - ss_1v89_m40C
     - gain_db 80.444, gbw_mhz 18.828
   * - openloop
     - ff_1v71_85C
     - gain_db 77.521, gbw_mhz 16.463
   * - openloop
     - ss_1v71_m40C_rclow
     - gain_db 76.829, gbw_mhz 22.212
   * - openloop
     - ff_1v89_85C_rchigh
     - gain_db 78.437, gbw_mhz 13.727
   * - loop
     - ss_1v89_m40C
     - pm_deg 70.837, gm_db 8.5277
   * - loop
     - ff_1v71_85C
     - pm_deg 62.371, gm_db 8.1332
   * - loop
     - ss_1v71_m40C_rclow
     - pm_deg 59.979, gm_db 8.0392
   * - loop
     - ff_1v89_85C_rchigh
     - pm_deg 71.664, gm_db 8.8723
   * - cmfb
     - ss_1v89_m40C
     - pm_deg 89.821
   * - cmfb
     - ff_1v71_85C
     - pm_deg 88.923
   * - cmfb
     - ss_1v71_m40C_rclow
     - pm_deg 89.231
   * - cmfb
     - ff_1v89_85C_rchigh
     - pm_deg 89.476
   * - headroom
     - ss_1v89_m40C
     - margin_mv 90.146
   * - headroom
     - ff_1v71_85C
     - margin_mv 67.194
   * - headroom
     - ss_1v71_m40C_rclow
     - margin_mv 45.61
   * - headroom
     - ff_1v89_85C_rchigh
     - margin_mv 129.05
   * - window
     - ss_1v89_m40C
     - err_pct 0.14637, margin_mv 113.77
   * - window
     - ff_1v71_85C
     - err_pct 0.13869, margin_mv 65.372
   * - window
     - ss_1v71_m40C_rclow
     - err_pct 0.13108, margin_mv 60.373
   * - window
     - ff_1v89_85C_rchigh
     - err_pct 0.3222, margin_mv -18.751
   * - dac
     - ss_1v89_m40C
     - min_step_na 54.887
   * - dac
     - ff_1v71_85C
     - min_step_na 56.004
   * - dac
     - ss_1v71_m40C_rclow
     - min_step_na 54.498
   * - dac
     - ff_1v89_85C_rchigh
     - min_step_na 56.26
   * - startup
     - ss_1v89_m40C
     - settle_us 0.61, power_mw 0.93514
   * - startup
     - ff_1v71_85C
     - settle_us 1.8435, power_mw 0.85151
   * - startup
     - ss_1v71_m40C_rclow
     - settle_us 2.77, power_mw 0.83605
   * - startup
     - ff_1v89_85C_rchigh
     - settle_us 0.39, power_mw 0.94837
   * - ac
     - ss_1v89_m40C
     - f90_err_pct -1.1225, mag_dev_db 0.15294
   * - ac
     - ff_1v71_85C
     - f90_err_pct -1.8793, mag_dev_db 0.18361
   * - ac
     - ss_1v71_m40C_rclow
     - f90_err_pct -1.6661, mag_dev_db 0.18222
   * - ac
     - ff_1v89_85C_rchigh
     - f90_err_pct -1.2752, mag_dev_db 0.15779
   * - tran
     - ss_1v89_m40C
     - err_pct 0.97153, overshoot_pct 8.8691
   * - tran
     - ff_1v71_85C
     - err_pct 1.0862, overshoot_pct 25.46
   * - tran
     - ss_1v71_m40C_rclow
     - err_pct 0.94587, overshoot_pct 24.228
   * - tran
     - ff_1v89_85C_rchigh
     - err_pct 1.1146, overshoot_pct 10.224

Misses
------

Two crossings miss a row of the specification's corners, and both are on the
pending list as the project's own rows.

- **Input resistance at ss -40 C and 1.89 V: -12.3 Ohm** (112.7 Ohm at ff
  85 C and 1.71 V). The input level p follows vdd through m3, the level shift
  and m1, while the sensing diode holds m1's drain, so m1's drain voltage and
  its drain conductance term gds1 Zd move with the supply (0.24 V of drain
  voltage at ss and 1.71 V). The first cut moved further: -37 and 130 Ohm at
  the same crossings (``signoff sim ... rin --at vdd=...`` on commit
  98b812d). A cascode on the feedback copy took off only 6 Ohm of the 67 Ohm
  swing, m1 and m3 at l = 1 made it worse, and an lvt level shift, which lifts
  p by about 0.1 V, cut the swing to 21 Ohm but left the output window 1 to
  14 mV of margin. The cure is a drain cascode on m1 with room made for it,
  which the present levels at ss do not give.
- **Output window at ff 85 C, 1.89 V with high R and C: -18.8 mV.** The outn
  and outc pfet cascodes take their gate from a 42 kOhm res_high_po line, whose
  high corner with fast transistors puts the cascode sources too low for the
  top of the window.

Every other figure lies inside its row's limit at every crossing. The gain
margin (8.0 to 8.9 dB) and gain-bandwidth (13.7 to 22.2 MHz) are as open as
at the specification's corners.
