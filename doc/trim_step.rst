Trim step selection
===================

Each trim step is a PTAT current Istep = I1/S at vref, made by S PMOS units in series on pg for an add unit and S/4 NMOS units in series on ng for a subtract unit. The step was chosen by a Monte Carlo of the whole circuit at the slow corner, where the yield row of the specification applies.

Run
---

``python3 benches/step_mc.py --step S --seeds 1-40`` (``make step-mc`` runs the step of ip/wt_tca.sp). Each sample uses mos_ss, res, hbt and cap wcs with the kit's mismatch libraries, 1.08 V, one fixed seed, and one DC temperature sweep per code from -10 to 90 C in 5 C steps plus 27 C. The code is picked by the two-temperature method of measure/trimpick.py, and the box TC of the picked code is compared with 50 ppm/C. A sample whose operating point from scratch fails with the base options is run again with pivrel=1e-5, and then with a 1e15 ohm shunt on every node.

Results
-------

.. list-table::
   :header-rows: 1

   * - Step
     - Samples
     - Slope per step (uV/K)
     - Code-4 slope, mean and sigma (uV/K)
     - Trim range (uV/K)
     - Yield at 50 ppm/C
     - Worst picked TC (ppm/C)
     - Mean picked TC (ppm/C)
   * - I1/12
     - 20
     - 20.2
     - -3.3, 9.1
     - -60.6 to 80.8
     - 20 of 20
     - 29.4
     - 20.1
   * - I1/16
     - 40
     - 15.1
     - -5.1, 8.3
     - -45.2 to 60.2
     - 40 of 40
     - 24.6
     - 18.3
   * - I1/20
     - 40
     - 12.0
     - -5.4, 8.3
     - -36.0 to 48.0
     - 40 of 40
     - 22.7
     - 17.1

One sample took 10.6 to 15.5 s of CPU on average, depending on the step, and at most 20 s.

Choice
------

The step is I1/16. Its range leaves the mean less three sigma of the code-4 slope one step inside the lowest code, where I1/20 leaves half a step, and that margin must also take the shift between corners, which this run does not cover (the trim bench at fast picks code 3 with the nominal sample). The picked TC is set mostly by curvature, about 15 ppm/C, so the smaller step of I1/20 gains only 2 ppm/C in the worst sample. I1/12 was run with 20 samples only, because it was already clear that it costs residual slope.
