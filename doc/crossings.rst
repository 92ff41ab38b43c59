Crossings
=========

The shortest bench of each block was run once at the crossings of the specification's ranges
that the three sign-off corners leave out, with the nominal sample, on the whole reference as
signoff/waver_trim.toml simulates it (the extracted core, wt_startup and the decoder as schematic).
Every row that the bench feeds is judged at the crossing as it is at a sign-off corner. This page
is written by ``make crossings`` (benches/crossings.py) and is not edited by hand.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Bench
     - Blocks
     - Row
     - Verdict
     - Figure
   * - ss, -10 C, 1.08 V, res and cap bcs
     - op
     - wt_ptat, wt_bias, wt_ctat, wt_out
     - vref_typ
     - met
     - 0.552325 V (at least 0.5, at most 0.6) at ss_cold_rbcs
   * - ss, -10 C, 1.08 V, res and cap bcs
     - op
     - wt_ptat, wt_bias, wt_ctat, wt_out
     - idd_typ
     - met
     - 4.43241 uA (at most 8) at ss_cold_rbcs
   * - ss, -10 C, 1.08 V, res and cap bcs
     - op
     - wt_ptat, wt_bias, wt_ctat, wt_out
     - mn2_drain
     - met
     - 0.231296 V (at least 0.125) at ss_cold_rbcs temp=90
   * - ss, -10 C, 1.08 V, res and cap bcs
     - op
     - wt_ptat, wt_bias, wt_ctat, wt_out
     - cascode_mn2cc
     - missed
     - 1.00825 UT (at least 4) at ss_cold_rbcs temp=90; 2 values from 1.0083 to 4.8495, 1 outside
   * - ss, -10 C, 1.08 V, res and cap bcs
     - op
     - wt_ptat, wt_bias, wt_ctat, wt_out
     - cascode_mn1c
     - met
     - 11.9445 UT (at least 4) at ss_cold_rbcs temp=90; 2 values from 11.944 to 22.951
   * - ss, -10 C, 1.08 V, res and cap bcs
     - op
     - wt_ptat, wt_bias, wt_ctat, wt_out
     - cascode_nc2
     - met
     - 8.71143 UT (at least 4) at ss_cold_rbcs temp=90; 2 values from 8.7114 to 14.351
   * - ss, -10 C, 1.08 V, res and cap bcs
     - line
     - wt_ptat, wt_bias, wt_tca
     - line_reg
     - met
     - 444.3 ppm/V (at most 1500) at ss_cold_rbcs temp=27; 3 values from 81.1 to 444.3
   * - ss, -10 C, 1.08 V, res and cap bcs
     - line
     - wt_ptat, wt_bias, wt_tca
     - line_reg_ends
     - missed
     - 1841.2 ppm/V (at most 1500) at ss_cold_rbcs temp=90; 6 values from 52.4 to 1841.2, 1 outside
   * - ss, -10 C, 1.08 V, res and cap bcs
     - startup
     - wt_startup
     - startup_time
     - met
     - 71.28 us (at most 100) at ss_cold_rbcs temp=-10 vdd=1.08; 2 values from 71.08 to 71.28
   * - ss, -10 C, 1.08 V, res and cap bcs
     - startup
     - wt_startup
     - startup_peak
     - met
     - 0 % (at most 10) at ss_cold_rbcs temp=-10; 2 values from 0 to 0
   * - ss, -10 C, 1.08 V, res and cap bcs
     - stability
     - wt_ptat
     - stability
     - met
     - 77.64 deg (at least 45) at ss_cold_rbcs
   * - ss, -10 C, 1.08 V, res and cap bcs
     - stability
     - wt_ptat
     - stability_margin
     - met
     - 77.64 deg (at least 60) at ss_cold_rbcs
   * - ss, -10 C, 1.08 V, res and cap bcs
     - codestep
     - wt_tca, wt_decoder
     - code_kick
     - met
     - 1.102 mV (at most 2) at ss_cold_rbcs
   * - ss, -10 C, 1.08 V, res and cap bcs
     - codestep
     - wt_tca, wt_decoder
     - code_settle
     - met
     - 2.292 us (at most 10) at ss_cold_rbcs
   * - ss, -10 C, 1.08 V, res and cap bcs
     - trim
     - wt_tca
     - function_typ
     - met
     - 4.11 ppm/C (at most 50) at ss_cold_rbcs
   * - ss, -10 C, 1.08 V, res and cap bcs
     - trim
     - wt_tca
     - function
     - met
     - 4.11 ppm/C (at most 50) at ss_cold_rbcs
   * - ff, 90 C, 1.08 V, bcs
     - op
     - wt_ptat, wt_bias, wt_ctat, wt_out
     - vref_typ
     - met
     - 0.546121 V (at least 0.5, at most 0.6) at ff_hot_low
   * - ff, 90 C, 1.08 V, bcs
     - op
     - wt_ptat, wt_bias, wt_ctat, wt_out
     - idd_typ
     - met
     - 7.36221 uA (at most 8) at ff_hot_low
   * - ff, 90 C, 1.08 V, bcs
     - op
     - wt_ptat, wt_bias, wt_ctat, wt_out
     - mn2_drain
     - met
     - 0.210007 V (at least 0.125) at ff_hot_low temp=90
   * - ff, 90 C, 1.08 V, bcs
     - op
     - wt_ptat, wt_bias, wt_ctat, wt_out
     - cascode_mn2cc
     - met
     - 5.89389 UT (at least 4) at ff_hot_low temp=90; 2 values from 5.8939 to 12.316
   * - ff, 90 C, 1.08 V, bcs
     - op
     - wt_ptat, wt_bias, wt_ctat, wt_out
     - cascode_mn1c
     - met
     - 5.40532 UT (at least 4) at ff_hot_low temp=90; 2 values from 5.4053 to 16.084
   * - ff, 90 C, 1.08 V, bcs
     - op
     - wt_ptat, wt_bias, wt_ctat, wt_out
     - cascode_nc2
     - met
     - 14.1782 UT (at least 4) at ff_hot_low temp=90; 2 values from 14.178 to 21.58
   * - ff, 90 C, 1.08 V, bcs
     - line
     - wt_ptat, wt_bias, wt_tca
     - line_reg
     - met
     - 376.6 ppm/V (at most 1500) at ff_hot_low temp=27; 3 values from 72.9 to 376.6
   * - ff, 90 C, 1.08 V, bcs
     - line
     - wt_ptat, wt_bias, wt_tca
     - line_reg_ends
     - met
     - 1031.4 ppm/V (at most 1500) at ff_hot_low temp=90; 6 values from 39.9 to 1031.4
   * - ff, 90 C, 1.08 V, bcs
     - startup
     - wt_startup
     - startup_time
     - met
     - 66.34 us (at most 100) at ff_hot_low temp=90 vdd=1.08; 2 values from 65.15 to 66.34
   * - ff, 90 C, 1.08 V, bcs
     - startup
     - wt_startup
     - startup_peak
     - met
     - 0 % (at most 10) at ff_hot_low temp=-10; 2 values from 0 to 0
   * - ff, 90 C, 1.08 V, bcs
     - stability
     - wt_ptat
     - stability
     - met
     - 81.59 deg (at least 45) at ff_hot_low
   * - ff, 90 C, 1.08 V, bcs
     - stability
     - wt_ptat
     - stability_margin
     - met
     - 81.59 deg (at least 60) at ff_hot_low
   * - ff, 90 C, 1.08 V, bcs
     - codestep
     - wt_tca, wt_decoder
     - code_kick
     - met
     - 0.264 mV (at most 2) at ff_hot_low
   * - ff, 90 C, 1.08 V, bcs
     - codestep
     - wt_tca, wt_decoder
     - code_settle
     - met
     - 1.758 us (at most 10) at ff_hot_low
   * - ff, 90 C, 1.08 V, bcs
     - trim
     - wt_tca
     - function_typ
     - met
     - 5.06 ppm/C (at most 50) at ff_hot_low
   * - ff, 90 C, 1.08 V, bcs
     - trim
     - wt_tca
     - function
     - met
     - 5.06 ppm/C (at most 50) at ff_hot_low
   * - tt, 27 C, 1.2 V, res and cap wcs
     - op
     - wt_ptat, wt_bias, wt_ctat, wt_out
     - vref_typ
     - met
     - 0.541618 V (at least 0.5, at most 0.6) at tt_rwcs
   * - tt, 27 C, 1.2 V, res and cap wcs
     - op
     - wt_ptat, wt_bias, wt_ctat, wt_out
     - idd_typ
     - met
     - 3.3392 uA (at most 8) at tt_rwcs
   * - tt, 27 C, 1.2 V, res and cap wcs
     - op
     - wt_ptat, wt_bias, wt_ctat, wt_out
     - mn2_drain
     - met
     - 0.168702 V (at least 0.125) at tt_rwcs temp=90
   * - tt, 27 C, 1.2 V, res and cap wcs
     - op
     - wt_ptat, wt_bias, wt_ctat, wt_out
     - cascode_mn2cc
     - met
     - 11.1101 UT (at least 4) at tt_rwcs temp=90; 2 values from 11.11 to 17.395
   * - tt, 27 C, 1.2 V, res and cap wcs
     - op
     - wt_ptat, wt_bias, wt_ctat, wt_out
     - cascode_mn1c
     - met
     - 7.29064 UT (at least 4) at tt_rwcs temp=90; 2 values from 7.2906 to 17.837
   * - tt, 27 C, 1.2 V, res and cap wcs
     - op
     - wt_ptat, wt_bias, wt_ctat, wt_out
     - cascode_nc2
     - met
     - 19.3943 UT (at least 4) at tt_rwcs temp=90; 2 values from 19.394 to 26.659
   * - tt, 27 C, 1.2 V, res and cap wcs
     - line
     - wt_ptat, wt_bias, wt_tca
     - line_reg
     - met
     - 285.9 ppm/V (at most 1500) at tt_rwcs temp=27; 3 values from 71.4 to 285.9
   * - tt, 27 C, 1.2 V, res and cap wcs
     - line
     - wt_ptat, wt_bias, wt_tca
     - line_reg_ends
     - met
     - 498.6 ppm/V (at most 1500) at tt_rwcs temp=90; 6 values from 86.9 to 498.6
   * - tt, 27 C, 1.2 V, res and cap wcs
     - startup
     - wt_startup
     - startup_time
     - met
     - 78.36 us (at most 100) at tt_rwcs temp=90 vdd=1.08; 2 values from 78.19 to 78.36
   * - tt, 27 C, 1.2 V, res and cap wcs
     - startup
     - wt_startup
     - startup_peak
     - met
     - 0 % (at most 10) at tt_rwcs temp=-10; 2 values from 0 to 0
   * - tt, 27 C, 1.2 V, res and cap wcs
     - stability
     - wt_ptat
     - stability
     - met
     - 77.4 deg (at least 45) at tt_rwcs
   * - tt, 27 C, 1.2 V, res and cap wcs
     - stability
     - wt_ptat
     - stability_margin
     - met
     - 77.4 deg (at least 60) at tt_rwcs
   * - tt, 27 C, 1.2 V, res and cap wcs
     - codestep
     - wt_tca, wt_decoder
     - code_kick
     - met
     - 0.247 mV (at most 2) at tt_rwcs
   * - tt, 27 C, 1.2 V, res and cap wcs
     - codestep
     - wt_tca, wt_decoder
     - code_settle
     - met
     - 4.096 us (at most 10) at tt_rwcs
   * - tt, 27 C, 1.2 V, res and cap wcs
     - trim
     - wt_tca
     - function_typ
     - met
     - 10.93 ppm/C (at most 50) at tt_rwcs
   * - tt, 27 C, 1.2 V, res and cap wcs
     - trim
     - wt_tca
     - function
     - met
     - 10.93 ppm/C (at most 50) at tt_rwcs
   * - tt, 27 C, 1.2 V, res and cap bcs
     - op
     - wt_ptat, wt_bias, wt_ctat, wt_out
     - vref_typ
     - met
     - 0.550629 V (at least 0.5, at most 0.6) at tt_rbcs
   * - tt, 27 C, 1.2 V, res and cap bcs
     - op
     - wt_ptat, wt_bias, wt_ctat, wt_out
     - idd_typ
     - met
     - 5.47487 uA (at most 8) at tt_rbcs
   * - tt, 27 C, 1.2 V, res and cap bcs
     - op
     - wt_ptat, wt_bias, wt_ctat, wt_out
     - mn2_drain
     - met
     - 0.221955 V (at least 0.125) at tt_rbcs temp=90
   * - tt, 27 C, 1.2 V, res and cap bcs
     - op
     - wt_ptat, wt_bias, wt_ctat, wt_out
     - cascode_mn2cc
     - met
     - 6.68452 UT (at least 4) at tt_rbcs temp=90; 2 values from 6.6845 to 13.656
   * - tt, 27 C, 1.2 V, res and cap bcs
     - op
     - wt_ptat, wt_bias, wt_ctat, wt_out
     - cascode_mn1c
     - met
     - 9.00989 UT (at least 4) at tt_rbcs temp=90; 2 values from 9.0099 to 19.405
   * - tt, 27 C, 1.2 V, res and cap bcs
     - op
     - wt_ptat, wt_bias, wt_ctat, wt_out
     - cascode_nc2
     - met
     - 15.2984 UT (at least 4) at tt_rbcs temp=90; 2 values from 15.298 to 23.301
   * - tt, 27 C, 1.2 V, res and cap bcs
     - line
     - wt_ptat, wt_bias, wt_tca
     - line_reg
     - met
     - 325.7 ppm/V (at most 1500) at tt_rbcs temp=27; 3 values from 43.8 to 325.7
   * - tt, 27 C, 1.2 V, res and cap bcs
     - line
     - wt_ptat, wt_bias, wt_tca
     - line_reg_ends
     - met
     - 678.8 ppm/V (at most 1500) at tt_rbcs temp=90; 6 values from 40.7 to 678.8
   * - tt, 27 C, 1.2 V, res and cap bcs
     - startup
     - wt_startup
     - startup_time
     - met
     - 68.84 us (at most 100) at tt_rbcs temp=90 vdd=1.08; 2 values from 67.52 to 68.84
   * - tt, 27 C, 1.2 V, res and cap bcs
     - startup
     - wt_startup
     - startup_peak
     - met
     - 0 % (at most 10) at tt_rbcs temp=-10; 2 values from 0 to 0
   * - tt, 27 C, 1.2 V, res and cap bcs
     - stability
     - wt_ptat
     - stability
     - met
     - 76.22 deg (at least 45) at tt_rbcs
   * - tt, 27 C, 1.2 V, res and cap bcs
     - stability
     - wt_ptat
     - stability_margin
     - met
     - 76.22 deg (at least 60) at tt_rbcs
   * - tt, 27 C, 1.2 V, res and cap bcs
     - codestep
     - wt_tca, wt_decoder
     - code_kick
     - met
     - 0.294 mV (at most 2) at tt_rbcs
   * - tt, 27 C, 1.2 V, res and cap bcs
     - codestep
     - wt_tca, wt_decoder
     - code_settle
     - met
     - 2.047 us (at most 10) at tt_rbcs
   * - tt, 27 C, 1.2 V, res and cap bcs
     - trim
     - wt_tca
     - function_typ
     - met
     - 6.43 ppm/C (at most 50) at tt_rbcs
   * - tt, 27 C, 1.2 V, res and cap bcs
     - trim
     - wt_tca
     - function
     - met
     - 6.43 ppm/C (at most 50) at tt_rbcs
   * - sf, -10 C, 1.08 V
     - op
     - wt_ptat, wt_bias, wt_ctat, wt_out
     - vref_typ
     - met
     - 0.543755 V (at least 0.5, at most 0.6) at sf_cold
   * - sf, -10 C, 1.08 V
     - op
     - wt_ptat, wt_bias, wt_ctat, wt_out
     - idd_typ
     - met
     - 3.35643 uA (at most 8) at sf_cold
   * - sf, -10 C, 1.08 V
     - op
     - wt_ptat, wt_bias, wt_ctat, wt_out
     - mn2_drain
     - met
     - 0.193877 V (at least 0.125) at sf_cold temp=90
   * - sf, -10 C, 1.08 V
     - op
     - wt_ptat, wt_bias, wt_ctat, wt_out
     - cascode_mn2cc
     - met
     - 5.84503 UT (at least 4) at sf_cold temp=90; 2 values from 5.845 to 10.982
   * - sf, -10 C, 1.08 V
     - op
     - wt_ptat, wt_bias, wt_ctat, wt_out
     - cascode_mn1c
     - met
     - 9.622 UT (at least 4) at sf_cold temp=90; 2 values from 9.622 to 20.267
   * - sf, -10 C, 1.08 V
     - op
     - wt_ptat, wt_bias, wt_ctat, wt_out
     - cascode_nc2
     - met
     - 12.5826 UT (at least 4) at sf_cold temp=90; 2 values from 12.583 to 18.192
   * - sf, -10 C, 1.08 V
     - line
     - wt_ptat, wt_bias, wt_tca
     - line_reg
     - met
     - 344.8 ppm/V (at most 1500) at sf_cold temp=27; 3 values from 21.6 to 344.8
   * - sf, -10 C, 1.08 V
     - line
     - wt_ptat, wt_bias, wt_tca
     - line_reg_ends
     - met
     - 670.7 ppm/V (at most 1500) at sf_cold temp=90; 6 values from 33.9 to 670.7
   * - sf, -10 C, 1.08 V
     - startup
     - wt_startup
     - startup_time
     - met
     - 75.73 us (at most 100) at sf_cold temp=-10 vdd=1.08; 2 values from 75.42 to 75.73
   * - sf, -10 C, 1.08 V
     - startup
     - wt_startup
     - startup_peak
     - met
     - 0 % (at most 10) at sf_cold temp=-10; 2 values from 0 to 0
   * - sf, -10 C, 1.08 V
     - stability
     - wt_ptat
     - stability
     - met
     - 77.53 deg (at least 45) at sf_cold
   * - sf, -10 C, 1.08 V
     - stability
     - wt_ptat
     - stability_margin
     - met
     - 77.53 deg (at least 60) at sf_cold
   * - sf, -10 C, 1.08 V
     - codestep
     - wt_tca, wt_decoder
     - code_kick
     - met
     - 1.498 mV (at most 2) at sf_cold
   * - sf, -10 C, 1.08 V
     - codestep
     - wt_tca, wt_decoder
     - code_settle
     - met
     - 3.18 us (at most 10) at sf_cold
   * - sf, -10 C, 1.08 V
     - trim
     - wt_tca
     - function_typ
     - met
     - 9.23 ppm/C (at most 50) at sf_cold
   * - sf, -10 C, 1.08 V
     - trim
     - wt_tca
     - function
     - met
     - 9.23 ppm/C (at most 50) at sf_cold
   * - fs, 90 C, 1.08 V
     - op
     - wt_ptat, wt_bias, wt_ctat, wt_out
     - vref_typ
     - met
     - 0.546641 V (at least 0.5, at most 0.6) at fs_hot
   * - fs, 90 C, 1.08 V
     - op
     - wt_ptat, wt_bias, wt_ctat, wt_out
     - idd_typ
     - met
     - 5.58548 uA (at most 8) at fs_hot
   * - fs, 90 C, 1.08 V
     - op
     - wt_ptat, wt_bias, wt_ctat, wt_out
     - mn2_drain
     - met
     - 0.185918 V (at least 0.125) at fs_hot temp=90
   * - fs, 90 C, 1.08 V
     - op
     - wt_ptat, wt_bias, wt_ctat, wt_out
     - cascode_mn2cc
     - met
     - 5.39225 UT (at least 4) at fs_hot temp=90; 2 values from 5.3922 to 10.465
   * - fs, 90 C, 1.08 V
     - op
     - wt_ptat, wt_bias, wt_ctat, wt_out
     - cascode_mn1c
     - met
     - 6.34647 UT (at least 4) at fs_hot temp=90; 2 values from 6.3465 to 16.883
   * - fs, 90 C, 1.08 V
     - op
     - wt_ptat, wt_bias, wt_ctat, wt_out
     - cascode_nc2
     - met
     - 15.1223 UT (at least 4) at fs_hot temp=90; 2 values from 15.122 to 21.695
   * - fs, 90 C, 1.08 V
     - line
     - wt_ptat, wt_bias, wt_tca
     - line_reg
     - met
     - 269.9 ppm/V (at most 1500) at fs_hot temp=27; 3 values from 101 to 269.9
   * - fs, 90 C, 1.08 V
     - line
     - wt_ptat, wt_bias, wt_tca
     - line_reg_ends
     - met
     - 474.7 ppm/V (at most 1500) at fs_hot temp=90; 6 values from 73.6 to 474.7
   * - fs, 90 C, 1.08 V
     - startup
     - wt_startup
     - startup_time
     - met
     - 73.03 us (at most 100) at fs_hot temp=90 vdd=1.08; 2 values from 71.1 to 73.03
   * - fs, 90 C, 1.08 V
     - startup
     - wt_startup
     - startup_peak
     - met
     - 0 % (at most 10) at fs_hot temp=-10; 2 values from 0 to 0
   * - fs, 90 C, 1.08 V
     - stability
     - wt_ptat
     - stability
     - met
     - 79.84 deg (at least 45) at fs_hot
   * - fs, 90 C, 1.08 V
     - stability
     - wt_ptat
     - stability_margin
     - met
     - 79.84 deg (at least 60) at fs_hot
   * - fs, 90 C, 1.08 V
     - codestep
     - wt_tca, wt_decoder
     - code_kick
     - met
     - 0.235 mV (at most 2) at fs_hot
   * - fs, 90 C, 1.08 V
     - codestep
     - wt_tca, wt_decoder
     - code_settle
     - met
     - 2.659 us (at most 10) at fs_hot
   * - fs, 90 C, 1.08 V
     - trim
     - wt_tca
     - function_typ
     - met
     - 12.86 ppm/C (at most 50) at fs_hot
   * - fs, 90 C, 1.08 V
     - trim
     - wt_tca
     - function
     - met
     - 12.86 ppm/C (at most 50) at fs_hot

Rows missed: 2.
