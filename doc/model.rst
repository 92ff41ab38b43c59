Real-number model
=================

model/waver_trim_model.sv is a real-number SystemVerilog model of waver_trim for chip-level simulation. It has the digital ports of the IP, real inputs for the supply and the temperature, and a real output for VREF. The fifteen switch gates come from the decoder itself (logic/wt_decoder.sv, instance ``decoder``), so a testbench can read ``dut.decoder.add_n`` and ``dut.decoder.sub``.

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
     - active low, forces code 8
   * - code[3:0]
     - input logic
     - trim code k, which applies k − 8 steps
   * - vref
     - output real
     - VREF in volts, recomputed whenever an input or a switch gate changes

The model compiles with ``iverilog -g2012 model/waver_trim_model.sv logic/wt_decoder.sv TESTBENCH``. It carries a timescale of 1 ns, so the testbench needs one too.

Equations
---------

The model solves the node equations of the architecture with the loaded CTAT branch and the compliance of each branch:

.. code-block:: none

   I1 = I1(T, vdd)·core(vdd)
   I4 = S1·I1·out(vdd − VR),   I3 = S2·I1·ctat(vdd − VE)
   I3 = IS(T)·(exp(VE/(nf·VT)) − 1) + (VE − VR)/R2
   VR/R1 + (VR − VE)/R2 = I4 + I1·(n_add·Istep_add·add(vdd − VR) − n_sub·Istep_sub·sub(VR))

n_add is the number of add_n bits that are low and n_sub the number of sub bits that are high, so the add and subtract steps are separate. IS(T) = is_27·r^(xti/nf)·exp((r − 1)·eg/(nf·VT)) with r = T/300.15 K. Every temperature dependence of I1, S1, S2, R1, R2 and the steps is a polynomial in dT = T − 27 C relative to its value at 27 C, and I1, S1 and S2 carry a slope per volt around vdd_nom.

core, out, ctat, add and sub are the shares of each branch's saturated current. Each is a table of 67 points from 0 to 1.32 V in 20 mV steps against what sets its compliance (the supply for the PTAT core, the headroom below vdd for the PMOS mirrors and add units, VREF for the subtract units), read with linear interpolation at x + shift·dT. The shares are 1 in the working range, so only supplies below about 0.9 V see them.

Both node balances fall monotonically as their own node voltage rises, so each has one root between 0 V and vdd. The model brackets VE in that range, and for each trial VE brackets VR, with a secant step kept inside the bracket whose stale end is halved (Illinois method), at most 200 steps or until the bracket is narrower than 1 pV. VREF therefore never leaves 0 V to vdd, and it is 0 V without a supply.

VREF is −1.0 V (the localparam ``VREF_INVALID``) while any switch gate is x or z, which an unknown code with rst_n high or an unknown rst_n gives, and while vdd lies outside 0 V to vdd_max or temp_c outside temp_min to temp_max. Each entry into such a state gives a ``$warning``. A reference never sits below ground, so the value cannot pass for a code's voltage.

Parameters
----------

The parameters are read at time 0 from the file named by ``+model_params=PATH``. Each line holds a name and a number, and ``#`` starts a comment. Table entries are named after their table and point (``core_share_0`` to ``core_share_66``). A file with an unknown name, a name given twice, a missing name, a share outside 0 to 1 or a line that does not hold exactly one number stops the simulation with ``$fatal``. Without the plusarg the model uses its built-in values, which the model bench fitted at the typical corner on the schematic core.

.. list-table::
   :header-rows: 1

   * - Names
     - Meaning
     - Block simulation
   * - i1_27, i1_tc1 to i1_tc3, i1_line, vdd_nom
     - I1 at 27 C and vdd_nom, its cubic in dT and its slope per volt
     - drain current of MP2 in wt_ptat with wt_bias and wt_startup, loaded by one wt_ctat, wt_out and wt_tca, −10 to 90 C in 5 C steps at 1.08, 1.2 and 1.32 V
   * - s1, s1_tc1, s1_line, s2, s2_tc1, s2_line
     - mirror ratios of the output and CTAT branches to I1
     - supply current of wt_out (vref held at 0.55 V) and of wt_ctat (into its own npn13G2) over I1, same sweep
   * - is_27, nf, xti, eg
     - law of the diode-connected npn13G2
     - wt_ctat with its mirror off and a current forced into ve, 25 nA to 3 uA, −10 to 90 C in 10 C steps, fitted where the current lies between 40 % and 100 % of S2·I1
   * - r1_27, r1_tc1, r1_tc2, r2_27, r2_tc1, r2_tc2
     - R1 and R2 as drawn in wt_out
     - wt_out with its mirror off, vref held at 0.55 V and ve following the CTAT branch, same sweep as I1
   * - istep_add, istep_sub and their tc1, tc2
     - add and subtract step as shares of I1
     - wt_tca into vref held at 0.55 V with every unit dumped, the seven add units on and the eight subtract units on, each with its own loaded wt_ptat, same sweep as I1
   * - core_share, out_share, ctat_share, add_share, sub_share
     - branch compliance at 27 C
     - one sweep from 1.32 V down to 0.1 V in 20 mV steps of the supply of wt_ptat, wt_bias, wt_startup and wt_ctat (core and ctat), and of the node into which wt_out, the add units and the subtract units drive from a 1.32 V supply
   * - core_shift, out_shift, ctat_shift, add_shift, sub_shift
     - shift of each table's axis per kelvin
     - the same sweep at −10 and 90 C, least squares over the table
   * - vdd_max, temp_min, temp_max
     - fitted range, 1.32 V and −10 to 90 C
     - the ranges of the sweeps

A share is the current over a straight line through its saturated range (1.08 to 1.32 V of supply, 0.53 to 0.77 V of headroom, 0.5 to 0.6 V of VREF), clipped to 0 to 1 and made non-decreasing. The unit counts come from the ports of ip/wt_tca.sp.

Model bench
-----------

The command bench ``model`` (benches/model.py) prints err_mv for the locked row model_agree and err_low_mv for the own row model_low_supply. At each corner it runs the block simulations above through $SIGNOFF_HEADER with the schematics of ip/, writes the parameter file and runs the model in Icarus (benches/model_tb.sv). It then simulates the whole waver_trim with the core of $SIGNOFF_NETLIST, the start-up and the synthesised decoder: for each code one deck with a DC sweep from 90 down to −10 C in 1 C steps at 1.32 and 1.08 V and an operating point at 0 V for each of −10, 27 and 90 C, and for code 8 one deck for each of these temperatures with a DC sweep of vdd from 1.32 down to 0.3 V in 20 mV steps. Each deck is one ngspice process, and two run at a time.

err_mv is the largest difference of VREF between model and circuit over the sixteen codes at −10, 27 and 90 C and 0, 1.08 and 1.32 V. err_low_mv is the largest over code 8 from 0.3 to 1.08 V at the same temperatures. The bench also prints the worst points, the largest residual of the npn13G2 law in its fit window (npn_fit_mv) and the largest tie current (tie_na).

Source stepping fails on the whole circuit when the decoder alone drives the switch gates, and the operating point then falls back to a transient one. Each gate line is therefore tied to its decoder's level by a 0 V source in parallel with the decoder output. The ties carry only the leakage of the lines (up to 17 nA at fast, 90 C), and the bench fails when one carries more than 1 uA, which would mean that the decoder drives the other level.

The figures below come from ``signoff sim signoff/sch.toml model --corner tt,slow,fast --samples 0 -j 1 --out build/model/sim``, where signoff/sch.toml is the configuration without the layout of wt_core, so the core is the schematic. The drawn core of the second version was not yet made. The CPU time is the user time of ``signoff sim signoff/sch.toml model --corner CORNER --samples 0`` for one corner alone, of which the block simulations take about 60 s.

.. list-table::
   :header-rows: 1

   * - Corner
     - err_mv (limit 2)
     - err_low_mv (limit 10)
     - Worst low-supply point
     - CPU time
   * - tt
     - 0.073
     - 36.6
     - 90 C, 0.34 V
     - 178 s
   * - slow
     - 0.072
     - 24.2
     - 90 C, 0.38 V
     - 140 s
   * - fast
     - 0.124
     - 46.6
     - 90 C, 0.32 V
     - 110 s

The row model_low_supply is not met. At 27 C the model stays within 10 mV, and the error grows at −10 and 90 C below 0.5 V. A one-off run of the whole circuit at tt, 27 C with the branch currents saved (not kept as a bench) showed I1 within 0.1 % of the PTAT block's sweep and the CTAT share as the table gives it, while the output mirror carried 93 to 95 % of S1·I1 at 0.54 to 0.6 V with 0.14 V of headroom, where its table reads 1. Below 0.7 V the cascode bias pc falls to a few tens of millivolts, so the output mirror's compliance depends on the supply as well as on its headroom, and a table measured at 1.32 V cannot follow it.

The planted fault tests/faults/sub_switch_to_dump.patch puts the drain of one subtract switch on sdump, so that the circuit loses that unit's step while the model takes its subtract step from every unit. Its [[fault]] entry expects model_agree to fail. It has not been run against this bench, since the patch is being made again for the second version's wt_tca.

Records
-------

``make model-vref`` runs the model bench at the three corners and then ``python3 model/records.py vref --sim build/model/sim --out build/model/vref``, which evaluates the model (model/trim_tb.sv) for the sixteen codes from −10 to 90 C in 1 C steps with each corner's parameter file at 1.08 and 1.32 V, picks the code by the two-temperature method, and compares every point with the code sweeps of the whole circuit that the bench left behind.

``make model-yield`` runs the block simulations of the model bench for the 40 mismatch samples at slow, draws 1000 parameter sets from their mean and correlation with seed 1, and trims each set at 1.08 V by the two-temperature method.

The VREF record was run on the bench output named above (schematic core). The model stays within 0.151 mV of the whole circuit over every code, temperature, corner and supply, and the two-temperature method picks code 6 at tt (box TC 7.3 ppm/C at 1.08 V), 7 at slow (8.5 ppm/C) and 4 at fast (4.2 ppm/C), at both supplies. These are model figures of the nominal sample.

The yield record has not been run for the second version. The first version's figures (3-bit trim) no longer describe the IP.
