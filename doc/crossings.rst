Crossings
=========

The shortest bench of each block was run once at the crossings of the specification's ranges
that the three sign-off corners leave out, on the schematic with the nominal sample. Every row
of the whole reference that the bench feeds is judged at the crossing as it is at a sign-off
corner. This page is written by ``make crossings`` (benches/crossings.py) and is not edited by hand.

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
     - 0.552314 V (at least 0.5, at most 0.6) at ss_cold_rbcs
   * - ss, -10 C, 1.08 V, res and cap bcs
     - op
     - wt_ptat, wt_bias, wt_ctat, wt_out
     - idd_typ
     - met
     - 4.43219 uA (at most 8) at ss_cold_rbcs
   * - ss, -10 C, 1.08 V, res and cap bcs
     - op
     - wt_ptat, wt_bias, wt_ctat, wt_out
     - mn2_drain
     - met
     - 0.231287 V (at least 0.125) at ss_cold_rbcs temp=90
   * - ss, -10 C, 1.08 V, res and cap bcs
     - op
     - wt_ptat, wt_bias, wt_ctat, wt_out
     - cascode_mn2cc
     - missed
     - 1.00853 UT (at least 4) at ss_cold_rbcs temp=90; 2 values from 1.0085 to 4.85, 1 outside
   * - ss, -10 C, 1.08 V, res and cap bcs
     - op
     - wt_ptat, wt_bias, wt_ctat, wt_out
     - cascode_mn1c
     - met
     - 11.9443 UT (at least 4) at ss_cold_rbcs temp=90; 2 values from 11.944 to 22.951
   * - ss, -10 C, 1.08 V, res and cap bcs
     - op
     - wt_ptat, wt_bias, wt_ctat, wt_out
     - cascode_nc2
     - met
     - 8.71195 UT (at least 4) at ss_cold_rbcs temp=90; 2 values from 8.7119 to 14.352
   * - ss, -10 C, 1.08 V, res and cap bcs
     - line
     - wt_ptat, wt_bias, wt_tca
     - line_reg
     - met
     - 459.9 ppm/V (at most 1500) at ss_cold_rbcs temp=27; 3 values from 71.7 to 459.9
   * - ss, -10 C, 1.08 V, res and cap bcs
     - line
     - wt_ptat, wt_bias, wt_tca
     - line_reg_ends
     - missed
     - 1842.5 ppm/V (at most 1500) at ss_cold_rbcs temp=90; 6 values from 39.6 to 1842.5, 1 outside
   * - ss, -10 C, 1.08 V, res and cap bcs
     - startup
     - wt_startup
     - startup_time
     - met
     - 64.8 us (at most 100) at ss_cold_rbcs temp=90 vdd=1.08; 2 values from 57.84 to 64.8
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
     - 77.49 deg (at least 45) at ss_cold_rbcs
   * - ss, -10 C, 1.08 V, res and cap bcs
     - stability
     - wt_ptat
     - stability_margin
     - met
     - 77.49 deg (at least 60) at ss_cold_rbcs
   * - ss, -10 C, 1.08 V, res and cap bcs
     - codestep
     - wt_tca, wt_decoder
     - code_kick
     - met
     - 0.866 mV (at most 2) at ss_cold_rbcs
   * - ss, -10 C, 1.08 V, res and cap bcs
     - codestep
     - wt_tca, wt_decoder
     - code_settle
     - met
     - 1.295 us (at most 10) at ss_cold_rbcs
   * - ss, -10 C, 1.08 V, res and cap bcs
     - trim
     - wt_tca
     - function_typ
     - met
     - 4 ppm/C (at most 50) at ss_cold_rbcs
   * - ss, -10 C, 1.08 V, res and cap bcs
     - trim
     - wt_tca
     - function
     - met
     - 4 ppm/C (at most 50) at ss_cold_rbcs
   * - ff, 90 C, 1.08 V, bcs
     - op
     - wt_ptat, wt_bias, wt_ctat, wt_out
     - vref_typ
     - met
     - 0.545957 V (at least 0.5, at most 0.6) at ff_hot_low
   * - ff, 90 C, 1.08 V, bcs
     - op
     - wt_ptat, wt_bias, wt_ctat, wt_out
     - idd_typ
     - met
     - 7.35803 uA (at most 8) at ff_hot_low
   * - ff, 90 C, 1.08 V, bcs
     - op
     - wt_ptat, wt_bias, wt_ctat, wt_out
     - mn2_drain
     - met
     - 0.209914 V (at least 0.125) at ff_hot_low temp=90
   * - ff, 90 C, 1.08 V, bcs
     - op
     - wt_ptat, wt_bias, wt_ctat, wt_out
     - cascode_mn2cc
     - met
     - 5.90033 UT (at least 4) at ff_hot_low temp=90; 2 values from 5.9003 to 12.321
   * - ff, 90 C, 1.08 V, bcs
     - op
     - wt_ptat, wt_bias, wt_ctat, wt_out
     - cascode_mn1c
     - met
     - 5.40277 UT (at least 4) at ff_hot_low temp=90; 2 values from 5.4028 to 16.082
   * - ff, 90 C, 1.08 V, bcs
     - op
     - wt_ptat, wt_bias, wt_ctat, wt_out
     - cascode_nc2
     - met
     - 14.1837 UT (at least 4) at ff_hot_low temp=90; 2 values from 14.184 to 21.584
   * - ff, 90 C, 1.08 V, bcs
     - line
     - wt_ptat, wt_bias, wt_tca
     - line_reg
     - met
     - 392.6 ppm/V (at most 1500) at ff_hot_low temp=27; 3 values from 84.3 to 392.6
   * - ff, 90 C, 1.08 V, bcs
     - line
     - wt_ptat, wt_bias, wt_tca
     - line_reg_ends
     - met
     - 1052.9 ppm/V (at most 1500) at ff_hot_low temp=90; 6 values from 61.3 to 1052.9
   * - ff, 90 C, 1.08 V, bcs
     - startup
     - wt_startup
     - startup_time
     - met
     - 61.73 us (at most 100) at ff_hot_low temp=90 vdd=1.08; 2 values from 55.48 to 61.73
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
     - 81.43 deg (at least 45) at ff_hot_low
   * - ff, 90 C, 1.08 V, bcs
     - stability
     - wt_ptat
     - stability_margin
     - met
     - 81.43 deg (at least 60) at ff_hot_low
   * - ff, 90 C, 1.08 V, bcs
     - codestep
     - wt_tca, wt_decoder
     - code_kick
     - met
     - 0.446 mV (at most 2) at ff_hot_low
   * - ff, 90 C, 1.08 V, bcs
     - codestep
     - wt_tca, wt_decoder
     - code_settle
     - met
     - 1.129 us (at most 10) at ff_hot_low
   * - ff, 90 C, 1.08 V, bcs
     - trim
     - wt_tca
     - function_typ
     - met
     - 4.07 ppm/C (at most 50) at ff_hot_low
   * - ff, 90 C, 1.08 V, bcs
     - trim
     - wt_tca
     - function
     - met
     - 4.07 ppm/C (at most 50) at ff_hot_low
   * - tt, 27 C, 1.2 V, res and cap wcs
     - op
     - wt_ptat, wt_bias, wt_ctat, wt_out
     - vref_typ
     - met
     - 0.54156 V (at least 0.5, at most 0.6) at tt_rwcs
   * - tt, 27 C, 1.2 V, res and cap wcs
     - op
     - wt_ptat, wt_bias, wt_ctat, wt_out
     - idd_typ
     - met
     - 3.33844 uA (at most 8) at tt_rwcs
   * - tt, 27 C, 1.2 V, res and cap wcs
     - op
     - wt_ptat, wt_bias, wt_ctat, wt_out
     - mn2_drain
     - met
     - 0.168672 V (at least 0.125) at tt_rwcs temp=90
   * - tt, 27 C, 1.2 V, res and cap wcs
     - op
     - wt_ptat, wt_bias, wt_ctat, wt_out
     - cascode_mn2cc
     - met
     - 11.1124 UT (at least 4) at tt_rwcs temp=90; 2 values from 11.112 to 17.397
   * - tt, 27 C, 1.2 V, res and cap wcs
     - op
     - wt_ptat, wt_bias, wt_ctat, wt_out
     - cascode_mn1c
     - met
     - 7.28978 UT (at least 4) at tt_rwcs temp=90; 2 values from 7.2898 to 17.837
   * - tt, 27 C, 1.2 V, res and cap wcs
     - op
     - wt_ptat, wt_bias, wt_ctat, wt_out
     - cascode_nc2
     - met
     - 19.3962 UT (at least 4) at tt_rwcs temp=90; 2 values from 19.396 to 26.661
   * - tt, 27 C, 1.2 V, res and cap wcs
     - line
     - wt_ptat, wt_bias, wt_tca
     - line_reg
     - met
     - 283.5 ppm/V (at most 1500) at tt_rwcs temp=27; 3 values from 80.7 to 283.5
   * - tt, 27 C, 1.2 V, res and cap wcs
     - line
     - wt_ptat, wt_bias, wt_tca
     - line_reg_ends
     - met
     - 521.4 ppm/V (at most 1500) at tt_rwcs temp=90; 6 values from 90.7 to 521.4
   * - tt, 27 C, 1.2 V, res and cap wcs
     - startup
     - wt_startup
     - startup_time
     - met
     - 71.22 us (at most 100) at tt_rwcs temp=90 vdd=1.08; 2 values from 63.18 to 71.22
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
     - 77.33 deg (at least 45) at tt_rwcs
   * - tt, 27 C, 1.2 V, res and cap wcs
     - stability
     - wt_ptat
     - stability_margin
     - met
     - 77.33 deg (at least 60) at tt_rwcs
   * - tt, 27 C, 1.2 V, res and cap wcs
     - codestep
     - wt_tca, wt_decoder
     - code_kick
     - met
     - 0.41 mV (at most 2) at tt_rwcs
   * - tt, 27 C, 1.2 V, res and cap wcs
     - codestep
     - wt_tca, wt_decoder
     - code_settle
     - met
     - 2.445 us (at most 10) at tt_rwcs
   * - tt, 27 C, 1.2 V, res and cap wcs
     - trim
     - wt_tca
     - function_typ
     - met
     - 10.67 ppm/C (at most 50) at tt_rwcs
   * - tt, 27 C, 1.2 V, res and cap wcs
     - trim
     - wt_tca
     - function
     - met
     - 10.67 ppm/C (at most 50) at tt_rwcs
   * - tt, 27 C, 1.2 V, res and cap bcs
     - op
     - wt_ptat, wt_bias, wt_ctat, wt_out
     - vref_typ
     - met
     - 0.550588 V (at least 0.5, at most 0.6) at tt_rbcs
   * - tt, 27 C, 1.2 V, res and cap bcs
     - op
     - wt_ptat, wt_bias, wt_ctat, wt_out
     - idd_typ
     - met
     - 5.47399 uA (at most 8) at tt_rbcs
   * - tt, 27 C, 1.2 V, res and cap bcs
     - op
     - wt_ptat, wt_bias, wt_ctat, wt_out
     - mn2_drain
     - met
     - 0.221926 V (at least 0.125) at tt_rbcs temp=90
   * - tt, 27 C, 1.2 V, res and cap bcs
     - op
     - wt_ptat, wt_bias, wt_ctat, wt_out
     - cascode_mn2cc
     - met
     - 6.68653 UT (at least 4) at tt_rbcs temp=90; 2 values from 6.6865 to 13.658
   * - tt, 27 C, 1.2 V, res and cap bcs
     - op
     - wt_ptat, wt_bias, wt_ctat, wt_out
     - cascode_mn1c
     - met
     - 9.00932 UT (at least 4) at tt_rbcs temp=90; 2 values from 9.0093 to 19.405
   * - tt, 27 C, 1.2 V, res and cap bcs
     - op
     - wt_ptat, wt_bias, wt_ctat, wt_out
     - cascode_nc2
     - met
     - 15.3002 UT (at least 4) at tt_rbcs temp=90; 2 values from 15.3 to 23.303
   * - tt, 27 C, 1.2 V, res and cap bcs
     - line
     - wt_ptat, wt_bias, wt_tca
     - line_reg
     - met
     - 329.1 ppm/V (at most 1500) at tt_rbcs temp=27; 3 values from 30.9 to 329.1
   * - tt, 27 C, 1.2 V, res and cap bcs
     - line
     - wt_ptat, wt_bias, wt_tca
     - line_reg_ends
     - met
     - 678.8 ppm/V (at most 1500) at tt_rbcs temp=90; 6 values from 31.9 to 678.8
   * - tt, 27 C, 1.2 V, res and cap bcs
     - startup
     - wt_startup
     - startup_time
     - met
     - 62.87 us (at most 100) at tt_rbcs temp=90 vdd=1.08; 2 values from 56.21 to 62.87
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
     - 76 deg (at least 45) at tt_rbcs
   * - tt, 27 C, 1.2 V, res and cap bcs
     - stability
     - wt_ptat
     - stability_margin
     - met
     - 76 deg (at least 60) at tt_rbcs
   * - tt, 27 C, 1.2 V, res and cap bcs
     - codestep
     - wt_tca, wt_decoder
     - code_kick
     - met
     - 0.492 mV (at most 2) at tt_rbcs
   * - tt, 27 C, 1.2 V, res and cap bcs
     - codestep
     - wt_tca, wt_decoder
     - code_settle
     - met
     - 1.223 us (at most 10) at tt_rbcs
   * - tt, 27 C, 1.2 V, res and cap bcs
     - trim
     - wt_tca
     - function_typ
     - met
     - 6.13 ppm/C (at most 50) at tt_rbcs
   * - tt, 27 C, 1.2 V, res and cap bcs
     - trim
     - wt_tca
     - function
     - met
     - 6.13 ppm/C (at most 50) at tt_rbcs
   * - sf, -10 C, 1.08 V
     - op
     - wt_ptat, wt_bias, wt_ctat, wt_out
     - vref_typ
     - met
     - 0.543676 V (at least 0.5, at most 0.6) at sf_cold
   * - sf, -10 C, 1.08 V
     - op
     - wt_ptat, wt_bias, wt_ctat, wt_out
     - idd_typ
     - met
     - 3.35527 uA (at most 8) at sf_cold
   * - sf, -10 C, 1.08 V
     - op
     - wt_ptat, wt_bias, wt_ctat, wt_out
     - mn2_drain
     - met
     - 0.193824 V (at least 0.125) at sf_cold temp=90
   * - sf, -10 C, 1.08 V
     - op
     - wt_ptat, wt_bias, wt_ctat, wt_out
     - cascode_mn2cc
     - met
     - 5.84887 UT (at least 4) at sf_cold temp=90; 2 values from 5.8489 to 10.985
   * - sf, -10 C, 1.08 V
     - op
     - wt_ptat, wt_bias, wt_ctat, wt_out
     - cascode_mn1c
     - met
     - 9.62084 UT (at least 4) at sf_cold temp=90; 2 values from 9.6208 to 20.266
   * - sf, -10 C, 1.08 V
     - op
     - wt_ptat, wt_bias, wt_ctat, wt_out
     - cascode_nc2
     - met
     - 12.5859 UT (at least 4) at sf_cold temp=90; 2 values from 12.586 to 18.194
   * - sf, -10 C, 1.08 V
     - line
     - wt_ptat, wt_bias, wt_tca
     - line_reg
     - met
     - 365.2 ppm/V (at most 1500) at sf_cold temp=27; 3 values from 36.4 to 365.2
   * - sf, -10 C, 1.08 V
     - startup
     - wt_startup
     - startup_time
     - met
     - 67.8 us (at most 100) at sf_cold temp=90 vdd=1.08; 2 values from 61.43 to 67.8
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
     - 77.44 deg (at least 45) at sf_cold
   * - sf, -10 C, 1.08 V
     - stability
     - wt_ptat
     - stability_margin
     - met
     - 77.44 deg (at least 60) at sf_cold
   * - sf, -10 C, 1.08 V
     - codestep
     - wt_tca, wt_decoder
     - code_kick
     - met
     - 1.141 mV (at most 2) at sf_cold
   * - sf, -10 C, 1.08 V
     - codestep
     - wt_tca, wt_decoder
     - code_settle
     - met
     - 1.934 us (at most 10) at sf_cold
   * - sf, -10 C, 1.08 V
     - trim
     - wt_tca
     - function_typ
     - met
     - 9.53 ppm/C (at most 50) at sf_cold
   * - sf, -10 C, 1.08 V
     - trim
     - wt_tca
     - function
     - met
     - 9.53 ppm/C (at most 50) at sf_cold
   * - fs, 90 C, 1.08 V
     - op
     - wt_ptat, wt_bias, wt_ctat, wt_out
     - vref_typ
     - met
     - 0.546605 V (at least 0.5, at most 0.6) at fs_hot
   * - fs, 90 C, 1.08 V
     - op
     - wt_ptat, wt_bias, wt_ctat, wt_out
     - idd_typ
     - met
     - 5.58478 uA (at most 8) at fs_hot
   * - fs, 90 C, 1.08 V
     - op
     - wt_ptat, wt_bias, wt_ctat, wt_out
     - mn2_drain
     - met
     - 0.1859 V (at least 0.125) at fs_hot temp=90
   * - fs, 90 C, 1.08 V
     - op
     - wt_ptat, wt_bias, wt_ctat, wt_out
     - cascode_mn2cc
     - met
     - 5.39353 UT (at least 4) at fs_hot temp=90; 2 values from 5.3935 to 10.466
   * - fs, 90 C, 1.08 V
     - op
     - wt_ptat, wt_bias, wt_ctat, wt_out
     - cascode_mn1c
     - met
     - 6.34592 UT (at least 4) at fs_hot temp=90; 2 values from 6.3459 to 16.882
   * - fs, 90 C, 1.08 V
     - op
     - wt_ptat, wt_bias, wt_ctat, wt_out
     - cascode_nc2
     - met
     - 15.1234 UT (at least 4) at fs_hot temp=90; 2 values from 15.123 to 21.696
   * - fs, 90 C, 1.08 V
     - line
     - wt_ptat, wt_bias, wt_tca
     - line_reg
     - met
     - 269.6 ppm/V (at most 1500) at fs_hot temp=27; 3 values from 93.6 to 269.6
   * - fs, 90 C, 1.08 V
     - line
     - wt_ptat, wt_bias, wt_tca
     - line_reg_ends
     - met
     - 471.2 ppm/V (at most 1500) at fs_hot temp=90; 6 values from 74.8 to 471.2
   * - fs, 90 C, 1.08 V
     - startup
     - wt_startup
     - startup_time
     - met
     - 67.37 us (at most 100) at fs_hot temp=90 vdd=1.08; 2 values from 58.9 to 67.37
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
     - 79.71 deg (at least 45) at fs_hot
   * - fs, 90 C, 1.08 V
     - stability
     - wt_ptat
     - stability_margin
     - met
     - 79.71 deg (at least 60) at fs_hot
   * - fs, 90 C, 1.08 V
     - codestep
     - wt_tca, wt_decoder
     - code_kick
     - met
     - 0.392 mV (at most 2) at fs_hot
   * - fs, 90 C, 1.08 V
     - codestep
     - wt_tca, wt_decoder
     - code_settle
     - met
     - 1.594 us (at most 10) at fs_hot
   * - fs, 90 C, 1.08 V
     - trim
     - wt_tca
     - function_typ
     - met
     - 12.99 ppm/C (at most 50) at fs_hot
   * - fs, 90 C, 1.08 V
     - trim
     - wt_tca
     - function
     - met
     - 12.99 ppm/C (at most 50) at fs_hot

Rows missed: 2.
