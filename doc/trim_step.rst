Trim step
=========

The trim of waver-trim adds PTAT current steps into VREF or takes them away. Code k applies k - 4 steps, so codes 5 to 7 turn on one to three add units and codes 0 to 3 turn on four to one subtract units. An add unit in wt_tca is a chain of N PMOS units (8u/10u) in series on pg under a cascode, and a subtract unit a chain of N/4 NMOS units (8u/2u) in series on ng. A PMOS unit on pg carries I1 and an NMOS unit on ng carries I1/4, so both steps are I1/N. The step is I1/16 (16 PMOS and 4 NMOS units), chosen with the Monte Carlo described here.

Criterion
---------

Every step moves the slope of VREF by the same amount, so codes 0 to 7 null a code-4 slope between -3 and +4 steps. A smaller step leaves less slope after trim but narrows that range. The step chosen is the smallest of I1/12, I1/16 and I1/20 whose range holds the code-4 slope spread, taken as the mean ± 3 sigma of the samples, at the slow corner of the Monte Carlo and at the typical corner.

Testbench
---------

The testbench benches/step_mc.py runs one ngspice process per sample. It copies the netlists of ip/ into its run folder, with a copy of wt_tca whose chains have the series counts of the step under test, so the project's own wt_tca is never changed. The runs behind this note were made with these commands::

   python3 benches/step_mc.py --step 16 --seeds 1-40
   python3 benches/step_mc.py --step 20 --seeds 1-40
   python3 benches/step_mc.py --step 12 --seeds 1-20
   python3 benches/step_mc.py --step 20 --corner tt --seeds 1-20
   python3 benches/step_mc.py --step 16 --corner tt --seeds 1-20

``make step-mc`` repeats the slow run for the step that ip/wt_tca.sp holds, with seeds 1 to 40.

.. list-table::
   :header-rows: 1

   * - Setting
     - Slow corner
     - Typical corner
   * - Kit sections
     - mos_ss, res_wcs, hbt_wcs and cap_wcs, each with mismatch
     - mos_tt, res_typ, hbt_typ and cap_typ, each with mismatch
   * - Supply
     - 1.08 V
     - 1.2 V
   * - Temperature
     - DC sweep from -10 to 90 C in 5 C steps, and 27 C, for each code 0 to 7
     - as at slow
   * - Trim inputs
     - rst_n at VDD, code0 to code2 at VDD or 0 V, each through 1 kohm
     - as at slow

Each sample gives the following figures:

- the code-4 slope, the least-squares slope of VREF over the 22 temperatures at code 4
- the slope per step, the least-squares slope of the eight code slopes against the code
- the picked code, by the two-temperature method on VREF at -10 and 90 C
- the box TC of the picked code over the 22 temperatures, normalised to VREF at 27 C, and the code with the least box TC

The yield is the share of samples whose picked code has a box TC of at most 50 ppm/C.

Results
-------

.. list-table::
   :header-rows: 1

   * - Step
     - Corner
     - Samples
     - Code-4 slope, mean and sigma (uV/K)
     - Code-4 slope, lowest to highest (uV/K)
     - Slope per step (uV/K)
     - Slope nulled by codes 0 to 7 (uV/K)
     - Mean - 3 sigma inside the range (steps)
     - Yield at 50 ppm/C
     - Picked TC, mean and worst (ppm/C)
   * - I1/12
     - slow
     - 20
     - -3.26, 9.08
     - -16.14 to 11.89
     - 20.19
     - -60.6 to 80.8
     - 1.49
     - 20 of 20
     - 20.11, 29.44
   * - I1/16
     - slow
     - 40
     - -5.07, 8.33
     - -16.44 to 18.07
     - 15.05
     - -45.2 to 60.2
     - 1.00
     - 40 of 40
     - 18.32, 24.60
   * - I1/20
     - slow
     - 40
     - -5.40, 8.33
     - -16.75 to 17.76
     - 12.00
     - -36.0 to 48.0
     - 0.47
     - 40 of 40
     - 17.08, 22.72
   * - I1/16
     - typical
     - 20
     - -13.11, 8.99
     - -26.64 to 2.01
     - 14.57
     - -43.7 to 58.3
     - 0.25
     - 20 of 20
     - 10.35, 18.05
   * - I1/20
     - typical
     - 20
     - -14.64, 8.99
     - -28.14 to 0.49
     - 11.51
     - -34.5 to 46.0
     - -0.62
     - 20 of 20
     - 9.43, 15.73

The mean + 3 sigma end lies at least 2 steps inside the range in every row, so the add side, with its three steps, is the one that limits. At I1/16 and slow the ± 3 sigma spread of the code-4 slope (-30.1 to +19.9 uV/K) is 3.3 steps wide, and the samples picked codes 2 to 5 only. At the slow corner the same seed draws the same core at every step. Between I1/16 and I1/20, VREF at 27 C differs by 0.22 mV and the code-4 slope by 0.33 uV/K in every sample, with a sigma of 2 uV and 0.016 uV/K, so the rows compare the steps on identical cores.

At slow, the code with the least box TC gives a mean of 18.1 ppm/C at I1/16 and 16.8 ppm/C at I1/20, close to the picked code, so the TC after trim is set mostly by the curvature of VREF and only in part by the step.

The nominal sample, run with the kit sections without mismatch, has a code-4 slope at I1/16 of -4.8 uV/K at slow, -13.8 uV/K at typical and +2.0 uV/K at fast (ff, bcs, 1.32 V). Its picked code gives 15.8, 14.2 and 35.2 ppm/C.

Choice
------

I1/20 meets the criterion at the slow corner, with 0.47 steps between the mean - 3 sigma slope and the end of the range, and gives the lowest TC after trim there. At the typical corner the code-4 slope sits 8 to 9 uV/K lower, and the mean - 3 sigma slope of I1/20 falls 0.62 steps (7 uV/K) beyond code 7. Code 7 then no longer nulls a part more than 2.2 sigma below the typical mean, and beyond 2.9 sigma more than half a step of slope is left. I1/16 holds the typical spread with 0.25 steps to spare, and it still trims a part to within half a step down to -51.0 uV/K, 4.2 sigma below the typical mean. The step therefore stays at I1/16. I1/12 holds every spread with more room, but on seeds 1 to 20 at slow it raises the mean picked TC from 17.7 to 20.1 ppm/C and the worst from 24.1 to 29.4 ppm/C.

The add side limits the range because the untrimmed slope is negative at slow and typical. With the spreads above, raising the code-4 slope by 7 to 28 uV/K at both corners would let I1/20 hold both.

Seeds and mismatch
------------------

The MOS, rhigh and npn13G2 cells of the kit draw their mismatch with agauss and gauss, gated by the instance parameter mm_ok, which defaults to 1. The mismatch sections therefore vary every instance (delvto of three NMOS units of wt_ptat read 0.64, 0.29 and -0.11 mV in one sample). The draw is made while ngspice parses the netlist, before the control section of that deck runs. Each sample is therefore a control-only deck that calls setseed with the seed and then sources the testbench netlist. In ngspice 45, set rndseed in the control section or in .spiceinit gave a different draw on every run of the same seed. The codes are changed with alter, which keeps the draw, while reset draws again. Seeds 1 and 2 at I1/16 were run a second time and gave identical VREF traces, and their VREF at 27 C differs by 7.3 mV.

Convergence
-----------

The testbench fails a run whose log shows an operating point that did not converge or a transient operating point. With the options reltol=1e-4 noopiter, the operating point from scratch (at -10 C or at 27 C) failed in 11 of 40 samples at I1/16 and slow, 10 of 40 at I1/20, 2 of 20 at I1/12 and 1 of 20 in each typical run. Dynamic and true gmin stepping and source stepping failed, and the transient operating point then failed in the npn13G2. Such a sample is run again with pivrel=1e-5, and if that fails too with rshunt=1e15. The second set converged in every such sample except seed 9 at I1/20 and slow, which converged with the third. Two earlier runs of I1/16 at slow used pivrel=1e-5 and rshunt=1e15 for every sample. On the 39 samples that converged in both, the two sets agree within 0.02 uV/K of code-4 slope, 2 uV of VREF at 27 C and 0.09 ppm/C of TC, with the same picked code. A singular-matrix warning that names nodes of the rhigh chains is seen in half to three quarters of the samples, and gmin stepping converges after it. It disappears with rshunt=1e15.

CPU time
--------

One sample, with eight sweeps and eight points at 27 C, takes 13.2 s of CPU on average at I1/16 and slow (at most 17.0 s), 15.5 s at I1/20 and 10.6 s at I1/12. A run that ends in a failed transient operating point takes 40 to 440 s of wall time before the next option set starts. The times were taken for the ngspice process alone, with two samples and other simulations sharing the machine.

Not run
-------

The Monte Carlo was not run at the fast corner, whose nominal code-4 slope lies near the middle of the range, nor at supplies other than those given above. I1/12 was run with 20 samples at slow only, and the typical runs have 20 samples each. The pick uses the simulated VREF at -10 and 90 C exactly, so the error of a tester's temperature and of its voltage reading is not included. Every run is on the schematic, none on an extracted layout.
