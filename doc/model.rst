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
   I4 = S1·I1·out(vdd, vdd − VR),   I3 = S2·I1·ctat(vdd, vdd − VE)
   I3 = IS(T)·(exp(VE/(nf·VT)) − 1) + (VE − VR)/R2
   VR/R1 + (VR − VE)/R2 = I4 + I1·(n_add·Istep_add·add(vdd − VR) − n_sub·Istep_sub·sub(VR))

n_add is the number of add_n bits that are low and n_sub the number of sub bits that are high, so the add and subtract steps are separate. IS(T) = is_27·r^(xti/nf)·exp((r − 1)·eg/(nf·VT)) with r = T/300.15 K. Every temperature dependence of I1, S1, S2, R1, R2 and the steps is a polynomial in dT = T − 27 C relative to its value at 27 C, and I1, S1 and S2 carry a slope per volt around vdd_nom.

core, out, ctat, add and sub are the shares of each branch's saturated current, each held as a table at temp_min, 27 C and temp_max and read linearly in temperature between them. core, add and sub are tables of 67 points from 0 to 1.32 V in 20 mV steps against what sets their compliance (the supply for the PTAT core, the headroom below vdd for the add units, VREF for the subtract units). out and ctat are tables in two inputs, 34 supplies from 0 to 1.32 V in 40 mV steps by 26 headrooms from 0 to 0.5 V in 20 mV steps, because below about 0.7 V the cascode bias pc falls to a few tens of millivolts and the mirrors' compliance then depends on the supply as well as on their headroom. All tables are read with linear interpolation and held at their ends. The shares are 1 in the working range, so only supplies below about 0.9 V see them.

Both node balances fall monotonically as their own node voltage rises, so each has one root between 0 V and vdd. The model brackets VE in that range, and for each trial VE brackets VR, with a secant step kept inside the bracket whose stale end is halved (Illinois method), at most 200 steps or until the bracket is narrower than 1 pV. VREF therefore never leaves 0 V to vdd, and it is 0 V without a supply.

VREF is −1.0 V (the localparam ``VREF_INVALID``) while any switch gate is x or z, which an unknown code with rst_n high or an unknown rst_n gives, and while vdd lies outside 0 V to vdd_max or temp_c outside temp_min to temp_max. Each entry into such a state gives a ``$warning``. A reference never sits below ground, so the value cannot pass for a code's voltage.

Parameters
----------

The parameters are read at time 0 from the file named by ``+model_params=PATH``. Each line holds a name and a number, and ``#`` starts a comment. Table entries are named after their branch, their temperature (cold, nom or hot for temp_min, 27 C and temp_max) and their point: ``core_hot_12`` is point 12 of the core's table at temp_max, and ``out_nom_5_3`` is supply point 5 and headroom point 3 of the output mirror's table at 27 C. A file with an unknown name, a name given twice, a missing name, a share outside 0 to 1 or a line that does not hold exactly one number stops the simulation with ``$fatal``. Without the plusarg the model uses its built-in values, which the model bench fitted at the typical corner on the schematic core and ``python3 model/builtin.py PARAMS`` wrote into the source.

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
   * - core, add and sub tables
     - compliance of the PTAT core and the trim units at −10, 27 and 90 C
     - the core: its drain current of MP2 in the sweep below. The trim units: wt_tca with its own wt_ptat at 1.32 V, driving into a node swept from 1.32 V down to 0.1 V in 20 mV steps, after a sweep that brings the supply up from 0 V in 5 mV steps with the node at the supply (design failure note Model bench compliance sweep at slow, -10 C)
   * - out and ctat tables
     - compliance of the output and CTAT mirrors at −10, 27 and 90 C
     - wt_ptat, wt_bias and wt_startup on a supply swept from 0 to 1.32 V in 10 mV steps, with 26 copies each of wt_out and wt_ctat whose output (or ve) is held 0 to 0.5 V below the supply; ve is held within 0 to 0.85 V, and points outside take the share of the nearest point at the same supply
   * - vdd_max, temp_min, temp_max
     - fitted range, 1.32 V and −10 to 90 C
     - the ranges of the sweeps

A share is the current over a straight line through its saturated range (1.08 to 1.32 V of supply, 0.53 to 0.77 V of headroom, 0.5 to 0.6 V of VREF), clipped to 0 to 1 and made non-decreasing. For the mirrors the current is their ratio to I1 of the same sweep point, and the line runs through the ratio at 0.5 V of headroom over 1.08 to 1.32 V of supply. The unit counts come from the ports of ip/wt_tca.sp.

Model bench
-----------

The command bench ``model`` (benches/model.py) prints err_mv for the locked row model_agree and err_low_mv for the own row model_low_supply. At each corner it runs the block simulations above through $SIGNOFF_HEADER with the schematics of ip/, writes the parameter file and runs the model in Icarus (benches/model_tb.sv). It then simulates the whole waver_trim with the core of $SIGNOFF_NETLIST, the start-up and the synthesised decoder, with rst_n and the code bits from sg13g2_tiehi and sg13g2_tielo cells through 1 kohm, so that they follow the supply. Nothing but the supply and these cells drives the IP.

For each code, one deck holds two copies of the IP, one on the swept supply and one on 1.08/1.32 of it, and sweeps the supply from 0 to 1.32 V in 5 mV steps at 90 C with 200 Newton iterations a point. A second deck starts from the last point of that sweep, given as a nodeset of every node, with the first Newton iteration on and gmin and source stepping off (the operating point from a supply sweep, as in the supply rejection bench), and sweeps the temperature from 90 down to −10 C in 1 C steps. Code 8 is swept from 0 to 1.08 V in the same way at −10 and 27 C. At −10 C, tt, on the schematic, 10 mV steps failed near 0.87 V, where the start-up lets go; 5 mV steps converge. A transient operating point fails the run. One ngspice process runs at a time, as in every bench.

err_mv is the largest difference of VREF between model and circuit over the sixteen codes at −10, 27 and 90 C at 1.08 and 1.32 V, at 0 V for every code at 90 C and for code 8 at −10 and 27 C. err_low_mv is the largest over code 8 from 0.3 to 1.08 V in 20 mV steps at the same temperatures. The bench also prints the worst points and the largest residual of the npn13G2 law in its fit window (npn_fit_mv).

The figures below are the model's against the whole circuit, from ``signoff sim signoff/waver_trim.toml model --corner CORNER --samples 0 --schematic`` for each corner alone, so the core is the schematic. The CPU time is the user time of that command, of ngspice and Icarus together.

.. list-table::
   :header-rows: 1

   * - Corner
     - err_mv (limit 2)
     - err_low_mv (limit 10)
     - Worst low-supply point
     - CPU time
   * - tt
     - 0.068
     - 4.95
     - −10 C, 0.44 V
     - 210 s
   * - slow
     - 0.075
     - 3.71
     - −10 C, 0.5 V
     - 209 s
   * - fast
     - 0.121
     - 7.40
     - −10 C, 0.4 V
     - 192 s

The tables are read linearly in temperature between −10, 27 and 90 C, which are also the temperatures of the comparison, so the bench does not test the interpolation between them at low supply.

The planted fault tests/faults/sub_switch_to_dump.patch puts the drain of one subtract switch on sdump, so that the circuit loses that unit's step while the model takes its subtract step from every unit. Its [[fault]] entry expects model_agree to fail. It has not been run against this bench, since the patch is being made again for the second version's wt_tca.

Records
-------

``make model-vref`` runs the model bench at the three corners and then ``python3 model/records.py vref --sim build/model/sim --out build/model/vref``, which evaluates the model (model/trim_tb.sv) for the sixteen codes from −10 to 90 C in 1 C steps with each corner's parameter file at 1.08 and 1.32 V, picks the code by the two-temperature method, and compares every point with the temperature sweeps of the whole circuit that the bench left behind.

``make model-yield`` runs the block simulations of the model bench for the 40 mismatch samples at slow, draws 1000 parameter sets from their mean and correlation with seed 1, and trims each set at 1.08 V by the two-temperature method.

The VREF record was last run on the bench of the previous model, whose circuit decks tied the switch gates to their decoder levels, and has not been run again. On that run the model stayed within 0.151 mV of the whole circuit over every code, temperature, corner and supply, and the two-temperature method picks code 6 at tt (box TC 7.3 ppm/C at 1.08 V), 7 at slow (8.5 ppm/C) and 4 at fast (4.2 ppm/C), at both supplies. These are model figures of the nominal sample, picked before the pick aimed its hot-minus-cold difference at +0.09 mV (datasheet, Trim procedure), which model/records.py now does too.

The yield record has not been run for the second version. The first version's figures (3-bit trim) no longer describe the IP.
