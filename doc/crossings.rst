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
     - 441.6 ppm/V (at most 1500) at ss_cold_rbcs temp=27; 3 values from 78.5 to 441.6
   * - ss, -10 C, 1.08 V, res and cap bcs
     - line
     - wt_ptat, wt_bias, wt_tca
     - line_reg_ends
     - missed
     - 1842.2 ppm/V (at most 1500) at ss_cold_rbcs temp=90; 6 values from 49.6 to 1842.2, 1 outside
   * - ss, -10 C, 1.08 V, res and cap bcs
     - startup
     - wt_startup
     - startup_time
     - met
     - 71.08 us (at most 100) at ss_cold_rbcs temp=-10 vdd=1.08; 2 values from 70.92 to 71.08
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
     - 77.59 deg (at least 45) at ss_cold_rbcs
   * - ss, -10 C, 1.08 V, res and cap bcs
     - stability
     - wt_ptat
     - stability_margin
     - met
     - 77.59 deg (at least 60) at ss_cold_rbcs
   * - ss, -10 C, 1.08 V, res and cap bcs
     - codestep
     - wt_tca, wt_decoder
     - code_kick
     - met
     - 1.695 mV (at most 2) at ss_cold_rbcs
   * - ss, -10 C, 1.08 V, res and cap bcs
     - codestep
     - wt_tca, wt_decoder
     - code_settle
     - met
     - 1.437 us (at most 10) at ss_cold_rbcs
   * - ss, -10 C, 1.08 V, res and cap bcs
     - trim
     - wt_tca
     - function_typ
     - met
     - 4.06 ppm/C (at most 50) at ss_cold_rbcs
   * - ss, -10 C, 1.08 V, res and cap bcs
     - trim
     - wt_tca
     - function
     - met
     - 4.06 ppm/C (at most 50) at ss_cold_rbcs
   * - ff, 90 C, 1.08 V, bcs
     - op
     - wt_ptat, wt_bias, wt_ctat, wt_out
     - vref_typ
     - met
     - 0.54612 V (at least 0.5, at most 0.6) at ff_hot_low
   * - ff, 90 C, 1.08 V, bcs
     - op
     - wt_ptat, wt_bias, wt_ctat, wt_out
     - idd_typ
     - met
     - 7.36222 uA (at most 8) at ff_hot_low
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
     - 381.5 ppm/V (at most 1500) at ff_hot_low temp=27; 3 values from 74.3 to 381.5
   * - ff, 90 C, 1.08 V, bcs
     - line
     - wt_ptat, wt_bias, wt_tca
     - line_reg_ends
     - met
     - 1027.2 ppm/V (at most 1500) at ff_hot_low temp=90; 6 values from 43.7 to 1027.2
   * - ff, 90 C, 1.08 V, bcs
     - startup
     - wt_startup
     - startup_time
     - met
     - 66.17 us (at most 100) at ff_hot_low temp=90 vdd=1.08; 2 values from 64.92 to 66.17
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
     - 81.55 deg (at least 45) at ff_hot_low
   * - ff, 90 C, 1.08 V, bcs
     - stability
     - wt_ptat
     - stability_margin
     - met
     - 81.55 deg (at least 60) at ff_hot_low
   * - ff, 90 C, 1.08 V, bcs
     - codestep
     - wt_tca, wt_decoder
     - code_kick
     - met
     - 0.432 mV (at most 2) at ff_hot_low
   * - ff, 90 C, 1.08 V, bcs
     - codestep
     - wt_tca, wt_decoder
     - code_settle
     - met
     - 1.107 us (at most 10) at ff_hot_low
   * - ff, 90 C, 1.08 V, bcs
     - trim
     - wt_tca
     - function_typ
     - met
     - 5.04 ppm/C (at most 50) at ff_hot_low
   * - ff, 90 C, 1.08 V, bcs
     - trim
     - wt_tca
     - function
     - met
     - 5.04 ppm/C (at most 50) at ff_hot_low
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
     - 3.33921 uA (at most 8) at tt_rwcs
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
     - 294.6 ppm/V (at most 1500) at tt_rwcs temp=27; 3 values from 67.1 to 294.6
   * - tt, 27 C, 1.2 V, res and cap wcs
     - line
     - wt_ptat, wt_bias, wt_tca
     - line_reg_ends
     - met
     - 478.2 ppm/V (at most 1500) at tt_rwcs temp=90; 6 values from 69.2 to 478.2
   * - tt, 27 C, 1.2 V, res and cap wcs
     - startup
     - wt_startup
     - startup_time
     - met
     - 78 us (at most 100) at tt_rwcs temp=90 vdd=1.08; 2 values from 77.7 to 78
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
     - 77.35 deg (at least 45) at tt_rwcs
   * - tt, 27 C, 1.2 V, res and cap wcs
     - stability
     - wt_ptat
     - stability_margin
     - met
     - 77.35 deg (at least 60) at tt_rwcs
   * - tt, 27 C, 1.2 V, res and cap wcs
     - codestep
     - wt_tca, wt_decoder
     - code_kick
     - met
     - 0.408 mV (at most 2) at tt_rwcs
   * - tt, 27 C, 1.2 V, res and cap wcs
     - codestep
     - wt_tca, wt_decoder
     - code_settle
     - met
     - 2.537 us (at most 10) at tt_rwcs
   * - tt, 27 C, 1.2 V, res and cap wcs
     - trim
     - wt_tca
     - function_typ
     - met
     - 10.96 ppm/C (at most 50) at tt_rwcs
   * - tt, 27 C, 1.2 V, res and cap wcs
     - trim
     - wt_tca
     - function
     - met
     - 10.96 ppm/C (at most 50) at tt_rwcs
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
     - 324.8 ppm/V (at most 1500) at tt_rbcs temp=27; 3 values from 38.5 to 324.8
   * - tt, 27 C, 1.2 V, res and cap bcs
     - line
     - wt_ptat, wt_bias, wt_tca
     - line_reg_ends
     - met
     - 673.3 ppm/V (at most 1500) at tt_rbcs temp=90; 6 values from 50.9 to 673.3
   * - tt, 27 C, 1.2 V, res and cap bcs
     - startup
     - wt_startup
     - startup_time
     - met
     - 68.67 us (at most 100) at tt_rbcs temp=90 vdd=1.08; 2 values from 67.3 to 68.67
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
     - 76.17 deg (at least 45) at tt_rbcs
   * - tt, 27 C, 1.2 V, res and cap bcs
     - stability
     - wt_ptat
     - stability_margin
     - met
     - 76.17 deg (at least 60) at tt_rbcs
   * - tt, 27 C, 1.2 V, res and cap bcs
     - codestep
     - wt_tca, wt_decoder
     - code_kick
     - met
     - 0.482 mV (at most 2) at tt_rbcs
   * - tt, 27 C, 1.2 V, res and cap bcs
     - codestep
     - wt_tca, wt_decoder
     - code_settle
     - met
     - 1.289 us (at most 10) at tt_rbcs
   * - tt, 27 C, 1.2 V, res and cap bcs
     - trim
     - wt_tca
     - function_typ
     - met
     - 6.41 ppm/C (at most 50) at tt_rbcs
   * - tt, 27 C, 1.2 V, res and cap bcs
     - trim
     - wt_tca
     - function
     - met
     - 6.41 ppm/C (at most 50) at tt_rbcs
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
     - 346.1 ppm/V (at most 1500) at sf_cold temp=27; 3 values from 26 to 346.1
   * - sf, -10 C, 1.08 V
     - line
     - wt_ptat, wt_bias, wt_tca
     - line_reg_ends
     - met
     - 670.3 ppm/V (at most 1500) at sf_cold temp=90; 6 values from 33.7 to 670.3
   * - sf, -10 C, 1.08 V
     - startup
     - wt_startup
     - startup_time
     - met
     - 75.39 us (at most 100) at sf_cold temp=-10 vdd=1.08; 2 values from 75.16 to 75.39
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
     - 77.48 deg (at least 45) at sf_cold
   * - sf, -10 C, 1.08 V
     - stability
     - wt_ptat
     - stability_margin
     - met
     - 77.48 deg (at least 60) at sf_cold
   * - sf, -10 C, 1.08 V
     - codestep
     - wt_tca, wt_decoder
     - code_kick
     - missed
     - 2.389 mV (at most 2) at sf_cold
   * - sf, -10 C, 1.08 V
     - codestep
     - wt_tca, wt_decoder
     - code_settle
     - met
     - 1.978 us (at most 10) at sf_cold
   * - sf, -10 C, 1.08 V
     - trim
     - wt_tca
     - function_typ
     - met
     - 9.12 ppm/C (at most 50) at sf_cold
   * - sf, -10 C, 1.08 V
     - trim
     - wt_tca
     - function
     - met
     - 9.12 ppm/C (at most 50) at sf_cold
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
     - 269.9 ppm/V (at most 1500) at fs_hot temp=27; 3 values from 98.5 to 269.9
   * - fs, 90 C, 1.08 V
     - line
     - wt_ptat, wt_bias, wt_tca
     - line_reg_ends
     - met
     - 488.5 ppm/V (at most 1500) at fs_hot temp=90; 6 values from 76 to 488.5
   * - fs, 90 C, 1.08 V
     - startup
     - wt_startup
     - startup_time
     - met
     - 72.77 us (at most 100) at fs_hot temp=90 vdd=1.08; 2 values from 70.75 to 72.77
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
     - 79.8 deg (at least 45) at fs_hot
   * - fs, 90 C, 1.08 V
     - stability
     - wt_ptat
     - stability_margin
     - met
     - 79.8 deg (at least 60) at fs_hot
   * - fs, 90 C, 1.08 V
     - codestep
     - wt_tca, wt_decoder
     - code_kick
     - met
     - 0.385 mV (at most 2) at fs_hot
   * - fs, 90 C, 1.08 V
     - codestep
     - wt_tca, wt_decoder
     - code_settle
     - met
     - 1.669 us (at most 10) at fs_hot
   * - fs, 90 C, 1.08 V
     - trim
     - wt_tca
     - function_typ
     - met
     - 12.79 ppm/C (at most 50) at fs_hot
   * - fs, 90 C, 1.08 V
     - trim
     - wt_tca
     - function
     - met
     - 12.79 ppm/C (at most 50) at fs_hot

Rows missed: 3.
