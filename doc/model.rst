Real-number model
=================

model/waver_trim_model.sv is a real-number SystemVerilog model of waver_trim for chip-level simulation. It has the digital ports of the IP, real inputs for the supply and the temperature, and a real output for VREF. The seven switch gates come from the decoder itself (logic/wt_decoder.sv, instance ``decoder``), so a testbench can read ``dut.decoder.add_n`` and ``dut.decoder.sub``.

.. list-table::
   :header-rows: 1

   * - Port
     - Type
     - Description
   * - vdd
     - input real
     - supply in volts
   * - temp_c
     - input real
     - junction temperature in degrees C
   * - rst_n
     - input logic
     - active low, forces code 4
   * - code[2:0]
     - input logic
     - trim code k
   * - vref
     - output real
     - VREF in volts, recomputed whenever an input changes

The model compiles with ``iverilog -g2012 model/waver_trim_model.sv logic/wt_decoder.sv TESTBENCH``.

Equations
---------

The model solves the node equations of the architecture with the loaded CTAT branch:

.. code-block:: none

   I1 = I1(T, vdd),   I4 = S1·I1
   Iq = S2·I1 − I5,   VE = nf·VT·ln(1 + Iq/IS(T)),   I5 = (VE − VR)/R2
   VR·(1/R1 + 1/R2) = S1·I1 + VE/R2 + n_add·Istep_add·I1 − n_sub·Istep_sub·I1

n_add is the number of add_n bits that are low and n_sub the number of sub bits that are high. VE and VR are found by eight fixed-point iterations. Their loop gain is about 0.07, so the iteration error is far below a microvolt. IS(T) has the usual form, IS(T) = is_27·r^(xti/nf)·exp((r − 1)·eg/(nf·VT)) with r = T/300.15 K. The 1 inside the logarithm keeps VE at zero when the branch carries no current.

Every temperature dependence is a polynomial in dT = T − 27 C, relative to the value at 27 C. I1 also carries its supply dependence, which is linear around vdd_nom in the working range. Below vdd_full the current falls as 1 − (1 − rise)^supply_knee, where rise goes from 0 at vdd_off to 1 at vdd_full, and it is zero at and below vdd_off. VREF is therefore 0 V without a supply, so a power-up or a supply loss in a chip simulation shows no valid reference until the supply passes vdd_off.

VREF is −1.0 V (the localparam ``VREF_UNKNOWN``) while any switch gate is x or z, or while vdd or temp_c is not a number. A reference never sits below ground, so the value cannot pass for a voltage.

Parameters
----------

The parameters are read at time 0 from the file named by ``+model_params=PATH``. Each line holds a name and a number, and ``#`` starts a comment. A file with an unknown name, a name given twice, a missing name or a line that does not hold exactly one number stops the simulation with ``$fatal``. Without the plusarg the model uses its built-in values, which the model bench fitted at the typical corner.

.. list-table::
   :header-rows: 1

   * - Names
     - Meaning
     - Block simulation
   * - i1_27, i1_tc1 to i1_tc3, i1_line, vdd_nom
     - I1 at 27 C and vdd_nom, its cubic in dT and its slope per volt
     - drain current of MP2 in wt_ptat with wt_bias and wt_startup, loaded by one wt_ctat, wt_out and wt_tca, -10 to 90 C in 5 C steps at 1.08, 1.2 and 1.32 V
   * - vdd_off, vdd_full, supply_knee
     - supply below which I1 is zero, supply above which it is whole, shape between
     - wt_ptat with wt_bias and wt_startup, supply swept from 1.32 V down to 0 V in 10 mV steps at the corner's temperature
   * - s1, s1_tc1, s1_line, s2, s2_tc1, s2_line
     - mirror ratios of the output and CTAT branches to I1
     - supply current of wt_out (vref held at 0.55 V) and of wt_ctat (into its own npn13G2) over I1, same sweep as I1
   * - is_27, nf, xti, eg
     - law of the diode-connected npn13G2
     - wt_ctat with its mirror off and a current forced into ve, 25 nA to 3 uA, -10 to 90 C in 10 C steps, fitted by least squares where the current lies between 40 % and 100 % of S2·I1
   * - r1_27, r1_tc1, r1_tc2, r2_27, r2_tc1, r2_tc2
     - R1 and R2 of the kit's rhigh with the segments of wt_out
     - wt_out with its mirror off, vref held at 0.55 V and ve following the CTAT branch, same sweep as I1
   * - istep_add, istep_add_tc1, istep_add_tc2, istep_sub, istep_sub_tc1, istep_sub_tc2
     - add and subtract step as fractions of I1
     - wt_tca into vref held at 0.55 V with every switch off, every add unit on and every subtract unit on, each with its own loaded wt_ptat, same sweep as I1

The PTAT block must carry its real loads, because the gate current of the PMOS units of wt_tca into pg (2.5 nA at typical, 27 C) moves I1 by 0.8 %. With three copies of wt_tca on one core, I1 came out 1.6 % low against the whole circuit and the model 3 to 5 mV off, and on wt_ptat alone I1 came out 0.9 % high.

Model bench
-----------

The command bench ``model`` (benches/model.py) prints err_mv for the row model_agree of the specification. At each corner it runs the block simulations above through $SIGNOFF_HEADER with the schematics of ip/, writes the parameter file and runs the model in Icarus (benches/model_tb.sv) for the eight codes at -10, 27 and 90 C and at 0, 1.08 and 1.32 V. It then runs the whole reference with the extracted core of $SIGNOFF_NETLIST as the trim bench does, one ngspice process for each code and supply, with a DC sweep from 90 down to -10 C in 1 C steps and the same retries. err_mv is the largest difference of VREF between model and circuit over the 72 points. The bench also prints the code, temperature and supply of that point, both values there, the largest residual of the npn13G2 law in its fit window (npn_fit_mv) and the retry set the circuit needed. A simulation that fails every retry or an Icarus error fails the bench.

The results below come from ``make model-bench``, which runs ``signoff sim signoff/waver_trim.toml model --corner tt,slow,fast --samples 0 -j 3 --out build/model/sim``. The CPU time is the user time of ``/usr/bin/time signoff sim signoff/waver_trim.toml model --corner CORNER --samples 0`` for one corner alone.

.. list-table::
   :header-rows: 1

   * - Corner
     - err_mv (limit 2)
     - Worst point
     - npn_fit_mv
     - CPU time
   * - tt
     - 0.152
     - code 0, 90 C, 1.32 V
     - 0.131
     - 73 s
   * - slow
     - 0.145
     - code 0, 90 C, 1.08 V
     - 0.137
     - 70 s
   * - fast
     - 0.218
     - code 0, 90 C, 1.32 V
     - 0.142
     - 71 s

Of each run 20 to 24 s go to the block simulations and the rest to the 24 sweeps of the whole circuit. On the schematic core (``--schematic``) the typical corner gives 0.097 mV, and there the extracted and the schematic core differ by at most 0.07 mV over the 1 C sweeps.

The planted fault tests/faults/sub_switch_to_dump.patch puts the drain of the switch of subtract unit 3 on sdump. The fault run copies build/ as it was, and signoff refuses an extraction that no longer matches the patched schematic, so the fault's build step makes the drawn core again (``make -B layout``). The model then takes its subtract step from four units of which one never reaches vref, while in the circuit codes 0 to 3 lose the whole step of unit 3. Run by hand on a patched copy with the core rebuilt, the bench gave err_mv of 5.30, 5.27 and 5.34 mV at tt, slow and fast, at code 3, 90 C, 1.32 V.

VREF over temperature
---------------------

``make model-vref`` runs the model bench at the three corners and then ``python3 model/records.py vref --sim build/model/sim --out build/model/vref``, which evaluates the model from -10 to 90 C in 1 C steps with each corner's parameter file, and compares every point with the 1 C sweeps of the extracted core that the bench left behind. The curves are written to build/model/vref. At 1.08 V:

.. list-table::
   :header-rows: 1

   * - Code
     - VREF at -10, 27 and 90 C, slow (mV)
     - Box TC, slow (ppm/C)
     - Box TC, tt (ppm/C)
     - Box TC, fast (ppm/C)
   * - 0
     - 522.01, 520.69, 517.41
     - 88.4
     - 92.7
     - 89.6
   * - 1
     - 527.73, 526.87, 524.39
     - 63.3
     - 67.7
     - 65.3
   * - 2
     - 533.43, 533.05, 531.38
     - 38.9
     - 43.1
     - 41.4
   * - 3
     - 539.12, 539.22, 538.35
     - 17.5
     - 20.4
     - 18.8
   * - 4
     - 544.80, 545.38, 545.32
     - 11.3
     - 7.0
     - 5.2
   * - 5
     - 550.61, 551.86, 553.08
     - 44.9
     - 39.9
     - 39.2
   * - 6
     - 556.40, 558.34, 560.84
     - 79.5
     - 74.3
     - 72.6
   * - 7
     - 562.19, 564.81, 568.59
     - 113.3
     - 108.0
     - 105.2

The two-temperature method picks code 4 at every corner and at both supplies. Over the whole sweep the model stays within 0.22 mV of the extracted core at every code, corner and supply.

Trim yield
----------

``make model-yield`` runs the model bench at the three corners and then ``python3 model/records.py yield --sim build/model/sim --out build/model/yield``. The block simulations of the model bench are run for the 40 mismatch samples at slow (the kit's mismatch sections with seeds 1 to 40, in the header form that signoff uses for samples). Because every block instance draws its own mismatch, each parameter carries the spread of the block that it comes from. The 40 parameter sets give a mean and a correlation matrix (is_27 on a log scale), and 1000 sets are drawn from that normal distribution with seed 1. The model (model/trim_tb.sv) gives VREF at 1.08 V from -10 to 90 C in 1 C steps for the eight codes, and for a 4-bit trim with 16 codes of half a step over the same range, in which code k applies k − 8 half steps. Each set is trimmed by the two-temperature method, and its box TC is normalised to VREF at 27 C. The run took 5.8 min of wall time and 17 CPU minutes on three cores.

.. list-table::
   :header-rows: 1

   * - Model runs
     - Yield at 50 ppm/C
     - TC mean, sigma (ppm/C)
     - 90 % of parts at or under (ppm/C)
     - Worst (ppm/C)
   * - 40 block samples, 3-bit
     - 40 of 40
     - 10.95, 3.23
     - 14.2
     - 19.7
   * - 1000 drawn sets, code 4 untrimmed
     - 989 of 1000
     - 18.16, 10.33
     - 33.2
     - 69.1
   * - 1000 drawn sets, 3-bit
     - 1000 of 1000
     - 10.87, 2.95
     - 15.2
     - 20.6
   * - 1000 drawn sets, 4-bit
     - 1000 of 1000
     - 8.77, 1.41
     - 10.7
     - 13.3

.. list-table:: Share of the 1000 drawn sets at or under a TC limit
   :header-rows: 1

   * - Trim
     - 10 ppm/C
     - 15 ppm/C
     - 20 ppm/C
     - 25 ppm/C
     - 30 ppm/C
     - 40 ppm/C
     - 50 ppm/C
   * - untrimmed
     - 24.3 %
     - 50.0 %
     - 66.1 %
     - 79.4 %
     - 86.9 %
     - 95.2 %
     - 98.9 %
   * - 3-bit
     - 46.7 %
     - 88.6 %
     - 99.7 %
     - 100 %
     - 100 %
     - 100 %
     - 100 %
   * - 4-bit
     - 81.7 %
     - 100 %
     - 100 %
     - 100 %
     - 100 %
     - 100 %
     - 100 %

The 3-bit trim picked codes 1 to 5 (3, 70, 368, 499 and 60 sets). The largest relative spreads among the parameters are those of is_27 (13 %), istep_sub (2.0 %), i1_27 (1.0 %) and the mirror ratios (0.4 to 0.5 %).

The published design (A CMOS Bandgap Reference Circuit with a Temperature Coefficient Adjustment Block, Section IV.B and the Abstract) reports from a 1000-sample Monte Carlo at 1.0 V a TC of 24 ppm/C mean and 10 ppm/C sigma without the trim block and 18 ppm/C mean and 4.8 ppm/C sigma with its 3-bit block, and a TC under 26.6 ppm/C for 90 % of its circuits. The model of waver-trim gives 18.2 and 10.3 ppm/C untrimmed, 10.9 and 3.0 ppm/C with the 3-bit trim, and 90 % of parts under 15.2 ppm/C. Section IV.A of that paper found the gain from more bits small beside its cost, which it read from its curves of valid circuits against the TC limit. Here the 4-bit trim moves the 90 % point from 15.2 to 10.7 ppm/C, while both trims pass every drawn set at the 50 ppm/C limit of the specification. The figures compare different processes, supplies and mismatch models, and the model's spread covers block mismatch only as the block simulations draw it.
