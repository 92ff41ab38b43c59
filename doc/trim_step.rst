Trim step
=========

The trim of waver-trim steers PTAT current steps into VREF or away from it. Code k applies k - 8 steps, so codes 9 to 15 turn on one to seven add units of wt_tca and codes 0 to 7 turn on eight to one subtract units. The trim branch of wt_tca takes I1/4 from ng into the PMOS diode pt and returns I1/4 into the NMOS diode nt. Each diode is PARALLEL units in parallel, and each add or subtract unit is SERIES units in series on the same gate, so one step is

.. math::

   I_{step} = \frac{I_1 / 4}{PARALLEL \cdot SERIES}

PARALLEL and SERIES are constants of ip/wt_tca.py, which types out ip/wt_tca.sp. Both are 4, so the step is I1/64. A step moves the slope of VREF by the same amount at every code, and the slope per step scales with the inverse of the product PARALLEL · SERIES.

Criterion
---------

The step is the smallest one whose range holds the untrimmed slope of every mismatch sample at slow, typical and fast with at least two steps to spare at each end. The untrimmed slope is that of code 8, taken as the chord (VREF(90 C) - VREF(-10 C)) / 100 K, because the two-temperature pick nulls exactly that chord. A sample with untrimmed slope s8 and a slope per step d is nulled by the continuous code

.. math::

   k^* = 8 - s_8 / d

where d is the subtract step for a positive s8 and the add step for a negative one. The spare steps are k* below and 15 - k* above. The candidates are the products 12, 14, 15, 16 and 20, that is steps of I1/48, I1/56, I1/60, I1/64 and I1/80.

The untrimmed slope does not depend on the step, because every unit is dumped at code 8. Each sample is therefore simulated at the project's own step only, at codes 8, 0 and 15. Code 0 gives the subtract step (s8 - s0) / 8 and code 15 the add step (s15 - s8) / 7, and a candidate's step is that step times 16 over the candidate's product.

Testbench
---------

benches/step_mc.py copies the netlists of ip/ and the built decoder into its run folder and types out wt_tca there from ip/wt_tca.py (with other constants when ``--parallel`` or ``--series`` is given), so the project's files are never changed. It refuses to run when ip/wt_tca.sp is not what ip/wt_tca.py types out.

.. list-table::
   :header-rows: 1

   * - Setting
     - slow
     - tt
     - fast
   * - Kit sections, each with mismatch
     - mos_ss, res_wcs, hbt_wcs, cap_wcs
     - mos_tt, res_typ, hbt_typ, cap_typ
     - mos_ff, res_bcs, hbt_bcs, cap_bcs
   * - Supply
     - 1.08 V
     - 1.2 V
     - 1.32 V
   * - Temperature
     - DC sweep from 90 down to -10 C in 10 C steps
     - as at slow
     - as at slow
   * - Trim inputs
     - rst_n at VDD, code0 to code3 at VDD or 0 V, each through 1 kohm
     - as at slow
     - as at slow
   * - Samples
     - nominal (sections without mismatch) and seeds 1 to 40
     - as at slow
     - as at slow

The kit draws its mismatch while ngspice parses the netlist. Each run is therefore a control-only deck that calls setseed with the seed and then sources the testbench, and the code is set with alter afterwards, since reset would draw again. Every code of a sample runs in its own ngspice process and draws the same sample, because the seed and the netlist are the same.

The operating point from scratch is the difficult part. Gmin and source stepping fail at slow, where the first iteration at mos_ss already gives NaN on every node, and in some mismatch samples at tt, and a transient operating point chosen for a DC sweep stopped with a time step too small. The testbench therefore works in two stages:

1. For each of the three codes, an op analysis of the nominal sample at 90 C by a 200 us transient from 0 V (``optran 0 0 0 100n 200u 0``), whose log must report every transient operating point as finished. Where it fails, source stepping with ``.nodeset v(vref)=0.55`` follows (code 15 at fast). ngspice prints every node voltage.
2. Each sweep carries a .nodeset of those node voltages and starts with a Newton iteration from them, then source stepping (optran 1 0 1, itl2=100). A code that fails runs again from the sample's own nodes (stage 1 for that sample), then with gmin stepping and itl2=500, then also with pivrel=1e-5, then with gmin=1e-11.

Every log is checked for an operating point that did not converge, a transient one that was not chosen, a time step too small and an aborted analysis.

The runs behind this note were made on the schematic netlists of ip/ as committed in 19283d3, at the step I1/64::

   make step-mc
   python3 benches/step_mc.py --corners fast
   python3 benches/step_mc.py --corners tt --seeds 1 --series 5

``make step-mc`` runs seeds 1 to 40 and the nominal sample at slow, tt and fast, with at most two ngspice processes at a time. Its fast corner failed on the nominal sample at code 15, where the transient operating point stopped and source stepping without a .nodeset on vref failed too. The nodeset was added to that fallback, and fast was run again with the second command. At slow and tt the fallback was reached only for the samples' own nodes of seeds 14, 26 and 30 at slow, still without the nodeset. The third command checks the scaling of the step with a typed-out wt_tca of SERIES = 5.

Results
-------

Slopes are in uV/K, at step I1/64.

.. list-table::
   :header-rows: 1

   * - Corner
     - Nominal code-8 slope
     - Samples
     - Code-8 slope, mean and sigma
     - Lowest and highest
     - Subtract and add step
   * - slow
     - +6.93
     - 40 (3 without code 15)
     - 6.70, 8.78
     - -7.94 and 32.06
     - 5.31 and 4.92
   * - tt
     - +9.48
     - 40
     - 9.21, 8.73
     - -5.26 and 34.44
     - 5.41 and 5.02
   * - fast
     - +23.73
     - 40
     - 23.38, 8.74
     - 8.92 and 48.56
     - 5.52 and 5.13

At slow, seeds 14, 26 and 30 converged at codes 8 and 0 only. Every option set failed at code 15, and for seed 30 the transient operating point and source stepping of its own nodes failed too. All three have a positive untrimmed slope (24.26, 32.06 and 15.52 uV/K), which subtract steps null, so their spare steps come from codes 8 and 0 and they are included in the slow row above and in the tables below. The testbench itself counts them as failed samples and exits with an error.

The subtract step is 7 to 8 % larger than the add step at every corner. The sigma of either step over the samples is 0.05 to 0.09 uV/K, under 2 %.

Spare steps of the worst sample, below code 0's end and above code 15's end, with the circuit as it is:

.. list-table::
   :header-rows: 1

   * - Corner
     - I1/48
     - I1/56
     - I1/60
     - I1/64
     - I1/80
   * - slow
     - 3.52, 5.78
     - 2.77, 5.57
     - 2.40, 5.47
     - 2.02, 5.37
     - 0.53, 4.96
   * - tt
     - 3.27, 6.21
     - 2.49, 6.07
     - 2.09, 6.01
     - 1.70, 5.94
     - 0.12, 5.68
   * - fast
     - 1.48, 8.21
     - 0.40, 8.41
     - -0.15, 8.52
     - -0.69, 8.62
     - -2.86, 9.02

No candidate holds every corner. The untrimmed slope is positive at every corner and the range runs out below code 0, above all at fast, whose nominal slope is 23.7 uV/K, 4.3 subtract steps above zero. The nominal sample at tt is flattest at code 6, not code 8.

The same samples with the code-8 slope moved by -9.48 uV/K at every corner, so that the nominal sample at tt is centred on code 8 (a re-centring is expected to shift the corners by different amounts, so this is an estimate):

.. list-table::
   :header-rows: 1

   * - Corner
     - I1/48
     - I1/56
     - I1/60
     - I1/64
     - I1/80
   * - slow
     - 4.84, 4.32
     - 4.32, 3.87
     - 4.05, 3.65
     - 3.79, 3.42
     - 2.74, 2.53
   * - tt
     - 4.57, 4.77
     - 4.00, 4.40
     - 3.72, 4.22
     - 3.43, 4.03
     - 2.29, 3.29
   * - fast
     - 2.75, 6.92
     - 1.88, 6.90
     - 1.44, 6.90
     - 1.01, 6.89
     - -0.74, 6.86

After that re-centring slow and tt hold even I1/80, and fast holds I1/48 only. Fast sits 14.2 uV/K above tt in the nominal sample and its mean, so the fast corner sets the step unless the corner shift of the untrimmed slope is reduced as well. The untrimmed slopes of all three corners span 56.5 uV/K (-7.94 at slow to 48.56 at fast). Moved by -15.4 uV/K instead, which puts the nominal sample at tt near code 9, they leave 2.07 steps below at fast and 2.21 above at slow at I1/64, and 2.44 and 2.51 at I1/60.

Scaling of the step
-------------------

The nominal sample at tt with wt_tca typed out for SERIES = 5 (step I1/80, third command above) has the same code-8 slope, 9.478 uV/K, as at I1/64. Its subtract step is 4.306 uV/K against 4.309 scaled from I1/64 (5.386 · 16/20), and its add step 4.021 uV/K against 4.007. The scaling by the inverse of the product therefore holds within 0.4 %, and the spare steps of the other candidates are scaled from the I1/64 runs. A sample with mismatch can't be compared this way, because a netlist with more devices draws other values for the same seed.

Trim bench
----------

The trim bench, benches/trim.py, runs in CI for every sample of the TC rows. One ngspice run at 90 C ramps the supply from 0 V in 10 us with rst_n low, releases rst_n at code 0 and then steps the code up through the other fifteen in a transient. Code 0 is read 25 us after the release and every other code 15 us after it was set, and only if VREF has moved less than 50 uV in the last 6 us. One run a code then sweeps the temperature from 90 down to -10 C in 4 C steps, with that code's reading as the nodeset of every node; a code the walk did not settle first sweeps the supply from 0 V at its own code. The first point of each temperature sweep must lie within 0.5 mV of the walk's VREF. VREF at 27 C, the box TC's reference, is interpolated between 26 and 30 C. Against the earlier bench (sixteen supply sweeps, 2 C steps), the box TC of the picked code moved by at most 0.05 ppm/C in the nominal sample and samples 1, 2, 3, 15 and 22 at slow (``signoff sim signoff/waver_trim.toml trim --corner slow --samples 40`` on the earlier bench against the clean-clone run of 5f2b8c4), and the extremes over the 80 samples of the two clean-clone runs of 67d8653 and 5f2b8c4 moved by at most 0.05 ppm/C. It prints the figures below for each sample.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - tc_ppm, code
     - box TC and code of the two-temperature pick
   * - tc_best_ppm, code_best
     - box TC and code of the best of the sixteen codes
   * - pick_loss_ppm
     - tc_ppm less tc_best_ppm
   * - tc_read01_ppm, tc_read02_ppm, tc_read05_ppm
     - worst box TC that the pick reaches with reading errors of 0.1, 0.2 and 0.5 mV
   * - residual_ppm
     - box TC of what an ideal slope trim leaves of the code-8 sweep
   * - tc_code8_ppm
     - box TC of the untrimmed code
   * - tc_pass, tc_pass_stretch, tc_pass12
     - 1 when tc_ppm is at most 50, 30 and 12 ppm/C
   * - step_add_mv, step_sub_mv, step_min_mv, step_max_mv, steps_ok
     - mean add step (codes 9 to 15 against code 8), mean subtract step (codes 0 to 7), the smallest and largest step between neighbouring codes, and whether VREF rises at every code, all at 27 C

The box TC is the spread of VREF over the sweep divided by VREF at 27 C and by 100 K. The residual after an ideal slope trim is VREF less the straight line through its values at -10 and 90 C, as a box TC over the same 100 K.

For the reading errors, a tester reads VREF at -10 and 90 C for each of the sixteen codes, and every one of these 32 readings gets its own error, drawn uniformly between -A and +A. The pick is repeated for 1000 such draws from a fixed seed, and the figure is the largest box TC among the codes picked. A difference between two readings can thus be off by up to 2A.

The nominal sample on the schematic (``signoff sim`` of the trim bench with ``--samples 0``, configuration without the drawn core):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - fast
   * - code, code_best
     - 6, 6
     - 4, 4
   * - tc_ppm (ppm/C)
     - 6.32
     - 4.06
   * - pick_loss_ppm (ppm/C)
     - 0
     - 0
   * - tc_read01_ppm, tc_read02_ppm, tc_read05_ppm (ppm/C)
     - 7.54, 14.19, 26.45
     - 10.0, 13.26, 23.3
   * - residual_ppm (ppm/C)
     - 4.41
     - 5.40
   * - tc_code8_ppm (ppm/C)
     - 17.39
     - 43.21
   * - step_add_mv, step_sub_mv (mV)
     - 1.608, 1.596
     - 1.628, 1.642

A step moves VREF by about 1.6 mV at 27 C and its slope by about 5.4 uV/K (9.8 ppm/C). With 0.2 mV of reading error the pick can land one code off, and with 0.5 mV two to three codes off.

CPU time
--------

One sample of the step Monte Carlo (three codes, eleven temperatures) takes 3.4 to 3.9 s of CPU on average and at most 5.5 s, and each corner's node voltages of the nominal sample about 30 s. The whole ``make step-mc`` took 698 s of wall time and 1147 s of CPU, with other simulations sharing the machine.

One nominal sample of the trim bench took 52 s of CPU at tt (sixteen processes of 3.3 s, of which about 0.9 s is loading the netlist, 0.7 s the operating point and 2.1 s the 100 points of the sweep). At slow the trim bench fails: every retry set fails at code 0 after 87 s.

Not run
-------

The trim bench does not converge at slow. Node voltages from a chosen transient operating point, with the code ramped within the sweep from code 8 above 90 C, converged at tt but took 198 s a sample, because the Newton iteration from those nodes failed and every point of the ramp fell back to source stepping, so it was not kept. The step Monte Carlo was not run at the resistor crossings, at other supplies or on the extracted core. Seeds 14, 26 and 30 at slow have no code-15 sweep. The tester's temperature error is not included in the reading errors.
