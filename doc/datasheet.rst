waver-trim datasheet
====================

waver-trim is a 0.55 V bandgap reference for IHP SG13G2 that runs from 1.08 to 1.32 V without an amplifier. A weak-inversion PTAT current I1 is mirrored into a diode-connected npn13G2, which gives the CTAT voltage VE, and into the output node. Two rhigh resistors sum the mirrored PTAT current I4 = S1·I1 with the current that VE drives through R2, so that

    VREF = R1/(R1 + R2)·(VE + I4·R2)

A 4-bit code k adds k − 8 equal PTAT steps of about I1/64 at the output, which turns the slope of VREF, so that the temperature coefficient of each die can be trimmed. The steps come from a trim branch of their own: a unit on ng, cascoded on nc, feeds a PMOS diode (rail pt), and a unit on pt, cascoded on pc, feeds an NMOS diode (rail nt). Seven add units on pt and eight subtract units on nt are each steered between vref and a dump node. No gate of the trim array sits on pg. The IP holds no register and no clock. The chip's trim register holds the code, and a combinational decoder maps it to the fifteen switch gates.

.. list-table:: Blocks
   :header-rows: 1

   * - Block
     - Function
   * - wt_ptat
     - PTAT current source, MN1 and eight times its size in MN2 in weak inversion, R3 under MN2, PMOS mirror with low-voltage cascodes, MN1 closed as a diode through a source follower
   * - wt_bias
     - cascode bias lines nc, nc2 and pc from copies of I1/4
   * - wt_ctat
     - 2·I1 into a diode-connected npn13G2, which gives VE
   * - wt_out
     - 2·I1 into vref, R2 from ve to vref, R1 from vref to vss, 1.35 pF of MIM on vref
   * - wt_tca
     - trim branch (feeds of I1/4 on ng and pt, diodes pt and nt), seven add units of four PMOS in series on pt under cascodes on pc, eight subtract units of four NMOS in series on nt, each steered by a 0.15u switch pair between vref and a dump node held by a replica; a dpantenna on every code line
   * - wt_startup
     - two injectors that pull ng up and pg down while the core carries no current, turned off by a copy of the core current
   * - wt_decoder
     - code to switch gates in thermometer order, code 8 while rst_n is low, unknown outputs for an unknown code, sg13g2 standard cells

The core (wt_core) contains wt_ptat, wt_bias, wt_ctat, wt_out and wt_tca, and is drawn with common-centroid mirror arrays with dummies and interdigitated resistors. wt_startup and the decoder are placed beside it.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdd
     - supply
     - 1.08 to 1.32 V, shared by the analog blocks and the decoder
   * - vss
     - ground
     - also the substrate
   * - vref
     - output
     - 0.55 V at code 8, for a gate or buffer input up to 2 pF and at most 1 nA (see Load)
   * - rst_n
     - input
     - active low, forces code 8, the untrimmed state, whatever code holds, while the chip's trim register is not yet valid
   * - code[3:0]
     - input
     - trim code k, 0 to 15, held static by the chip's trim register

Trim code
---------

.. list-table::
   :header-rows: 1

   * - Code k
     - Steps
     - sub[7:0]
     - add_n[6:0]
   * - 0
     - −8
     - 11111111
     - 1111111
   * - 1 to 7
     - k − 8
     - the 8 − k lowest bits set
     - 1111111
   * - 8 (and rst_n low)
     - 0
     - 00000000
     - 1111111
   * - 9 to 14
     - k − 8
     - 00000000
     - the k − 8 lowest bits cleared
   * - 15
     - +7
     - 00000000
     - 0000000

An unknown code bit with rst_n high gives unknown switch gates, and the model gives no code's value.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Max
     - Unit
   * - supply voltage
     - 1.08
     - 1.32
     - V
   * - temperature
     - −10
     - 90
     - C
   * - load capacitance on vref
     -
     - 2
     - pF
   * - DC load current out of vref, for less than 0.3 mV of error at slow
     -
     - 1
     - nA
   * - supply ramp from 0 V, for the start-up figures
     -
     - 10
     - us

Electrical characteristics
--------------------------

Every figure below comes from one ``bash .ci/run`` on a clean clone of commit 5f2b8c4 with an empty HOME, which ran ``signoff run signoff/waver_trim.toml`` (run folders under build/signoff/waver_trim). Each transistor figure simulates the whole reference with the drawn core as extracted (Magic's netlist with selft=0 on the npn13G2), and with wt_startup and the decoder as schematic. The corners are tt (1.2 V, 27 C), slow (ss, res, cap and hbt wcs, 1.08 V, −10 C) and fast (ff, bcs, 1.32 V, 90 C), and a row at −10 or 90 C keeps the corner's process and supply. Figures are for the nominal sample unless mismatch samples are named.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Bench
   * - VREF
     - code 8, tt
     -
     - 0.5473
     -
     - V
     - op
   * - VREF
     - code 8, every corner at −10 and 90 C
     - 0.5457
     -
     - 0.5510
     - V
     - op
   * - VREF, 40 mismatch samples
     - code 8, slow, 1.08 V, −10 C
     - 0.5405
     -
     - 0.5519
     - V
     - startup
   * - TC after the two-temperature trim
     - nominal sample, tt, slow, fast
     - 3.99
     - 6.30
     - 7.45
     - ppm/C
     - trim
   * - TC after the two-temperature trim, 40 mismatch samples
     - slow, 1.08 V
     - 5.46
     -
     - 10.40
     - ppm/C
     - trim
   * - TC after the two-temperature trim, 40 mismatch samples
     - tt
     - 4.33
     -
     - 7.87
     - ppm/C
     - trim
   * - TC lost by the two-temperature pick against the best code
     - 80 mismatch samples at slow, 1.08 V and tt, and the nominal samples
     -
     -
     - 0.30
     - ppm/C
     - trim
   * - TC of the untrimmed code 8
     - nominal sample, slow, tt, fast
     - 12.7
     - 17.4
     - 43.3
     - ppm/C
     - trim
   * - residual after an ideal slope trim (box TC of VREF less its line through −10 and 90 C)
     - nominal sample, tt, slow, fast
     - 4.37
     - 4.37
     - 6.12
     - ppm/C
     - trim
   * - trim step at 27 C
     - every corner and sample
     - 1.41
     - 1.60
     - 1.80
     - mV
     - trim
   * - line regulation, 1.08 to 1.32 V
     - codes 0, 8 and 15, 27 C, every corner
     -
     -
     - 563
     - ppm/V
     - line
   * - line regulation, 1.08 to 1.32 V
     - codes 0, 8 and 15, −10 and 90 C, every corner
     -
     -
     - 1291
     - ppm/V
     - line
   * - supply current
     - code 8, tt
     -
     - 3.86
     -
     - uA
     - op
   * - supply current
     - code 8, fast, 90 C
     -
     -
     - 7.09
     - uA
     - op
   * - PSRR at 100 kHz
     - 2 pF load, every corner
     - 29.1
     - 30.8
     - 32.7
     - dB
     - psrr
   * - output resistance at 1 Hz
     - code 8, fast, tt, slow
     - 141
     - 219
     - 302
     - kohm
     - psrr
   * - capacitance on pg at the operating point (cgg of every gate, cdd of every drain, extracted wiring)
     - code 8, slow, tt, fast
     - 6.48
     - 6.95
     - 7.65
     - pF
     - psrr
   * - output noise, 0.1 to 10 Hz, from .noise
     - code 8, every corner
     - 33.4
     - 35.0
     - 37.5
     - uVrms
     - psrr
   * - output noise, 10 Hz to 1 MHz, from .noise
     - code 8, every corner
     - 144
     - 146
     - 148
     - uVrms
     - psrr
   * - start-up settling to 1 %
     - 10 us ramp to 1.08 V and to the corner's supply, −10 and 90 C, every corner, and 40 mismatch samples at slow, 1.08 V, −10 C
     -
     -
     - 21.7
     - us
     - startup
   * - start-up settling to 0.1 %
     - as above
     -
     -
     - 26.0
     - us
     - startup
   * - fall of VREF below its running peak at power-up, after 0.1 V
     - as above
     -
     -
     - 2.61
     - mV
     - startup
   * - start-up overshoot
     - as above
     -
     -
     - 0.33
     - %
     - startup
   * - recovery to 1 % after 10 us at 0.6 V
     - every corner, −10 and 90 C, and 40 mismatch samples at slow, 1.08 V, −10 C
     -
     -
     - 5.66
     - us
     - startup
   * - settling after a code change to 0.1 %
     - codes 8, 0, 15, 8, 15, 2 pF, every corner
     - 1.32
     -
     - 4.65
     - us
     - codestep
   * - kick of a code change beyond the old and new values
     - as above
     - 0.67
     -
     - 6.74
     - mV
     - codestep
   * - phase margin of the follower loop
     - code 8, every corner
     - 90.1
     -
     -
     - deg
     - stability
   * - model against transistors
     - sixteen codes, −10, 27 and 90 C, 0, 1.08 and 1.32 V
     -
     -
     - 0.106
     - mV
     - model
   * - model against transistors at low supply
     - code 8, 0.3 to 1.08 V, −10, 27 and 90 C
     -
     -
     - 7.46
     - mV
     - model
   * - decoder timing slack, setup and hold
     - 50 MHz virtual clock, slow and fast Liberty, 5 % derate
     - 1.18
     -
     -
     - ns
     - flow

Two figures miss a limit and are in the pending list: the code-change kick (2.87 mV at tt and 6.74 mV at fast against 2 mV) and PSRR (29.1 dB at slow against the stretch goal of 40 dB). Line regulation at fast, 90 C and code 15 (1291 ppm/V) stays under the 1500 ppm/V of the rows but over the design's own budget of 1000 ppm/V, which is in the pending list too.

The drawn core measures 0.0525 mm² (the figure wt_core.area_um2 of ``signoff run signoff/wt_core.toml``). Its gate line pg carries 150 fF of extracted wiring and the gates of ten 8u/10u PMOS units of the core (the first version had 58). At the operating point the psrr bench adds up cgg of every gate, cdd of every drain on pg and the extracted wiring: 6.48 pF at slow, 6.95 pF at tt and 7.65 pF at fast, under the 8 pF of the own row pg_capacitance. The full oxide capacitance of those gates, 14.0 pF (``make netcap``), is an upper bound that no operating point reaches.


Trim procedure
--------------

The code is chosen once per die with the two-temperature method of the published design (Section IV.D of A CMOS Bandgap Reference Circuit with a Temperature Coefficient Adjustment Block), at the supply at which the part will run. The figures above were picked at 1.08 V at slow and at the corner's own supply elsewhere.

1. Hold rst_n high and measure VREF at −10 C for each of the sixteen codes.
2. Measure VREF at 90 C for the same codes.
3. Keep the code whose reading at 90 C less its reading at −10 C is nearest +0.09 mV, and store it in the chip's trim memory.

The published method keeps the code with the smallest difference. What an ideal slope trim leaves of the nominal tt curve peaks at 20 C, below the middle of the range, so a code that leaves the hot end high widens the box less than one that leaves it low by as much, and the pick aims 0.09 mV above zero (the tie between two neighbouring codes on that curve, measure/trimpick.py). In tt mismatch sample 17 of ``signoff sim signoff/waver_trim.toml trim --corner tt --samples 18`` on ecf6d4b, codes 7 and 8 moved −0.269 and +0.269 mV between the two temperatures, the smallest difference kept code 7 at 8.37 ppm/C, and code 8 gave 6.31 ppm/C.

The trim bench runs the same choice on the transistors and also sweeps every code over the whole range, so that the chosen code can be compared with the best one. It repeats the pick with reading errors drawn uniformly within ±A on each of the 32 readings (1000 draws from a fixed seed) and reports the worst TC picked. Over the 80 mismatch samples and the three nominal samples of the run above the worst TC after trim was 11.7 ppm/C for A = 0.1 mV, 17.2 ppm/C for 0.2 mV and 30.5 ppm/C for 0.5 mV. A tester reading VREF to ±0.5 mV at both temperatures therefore keeps the specification's 50 ppm/C, and ±0.1 mV keeps the trimmed TC near the simulated one. Each code moves VREF by one step at 27 C (1.41 to 1.80 mV over the corners and samples), so the code also shifts VREF from its code-8 value.

Power-up
--------

The start-up acts at DC and starts the core from any operating point. Its figures hold for a supply ramp of 10 us. Slower ramps fail. Ramps of 30 and 100 us overshoot far above the final value at slow and tt. At −10 C, ramps of 100 and 300 us at tt and of 100 us to 3 ms at slow leave the core off long after vdd is final, and VREF then overshoots in the same way. After a 10 us ramp of vdd, VREF is within 1 % of its final value after at most 21.7 us and within 0.1 % after at most 26.0 us, at every corner, both temperature ends and in 40 mismatch samples at slow. Once past 0.1 V, VREF falls at most 2.61 mV below its running peak while the start-up lets go (0.7 pF on the sense node sn holds the injectors on until the core has taken over, design failure note Start-up), so a comparator on VREF with more than 2.6 mV of hysteresis does not chatter. After a 10 us ramp, a chip should treat VREF as invalid for 40 us after the start of the supply ramp, the limit of the own row startup_settle. After a brown-out to 0.6 V for 10 us, VREF is back within 1 % at most 5.7 us after the supply returns, with at most 11.7 % of overshoot (fast, 90 C).

Code change
-----------

The code may change while rst_n is high. The switches of the steered units move charge onto vref, and VREF settles to within 0.1 % of its new value in at most 4.65 us (slow). The kick outside the span of its old and new values is 0.67 mV at slow, 2.87 mV at tt and 6.74 mV at fast on the drawn core, with a 2 pF load. A code change while the reference is in use moves an ADC conversion by the kick, so the trim is best written before the reference is used, or the ADC waits out the settling time.

Load
----

VREF is a high-impedance node: its output resistance is 141 kohm at fast, 219 kohm at tt and 302 kohm at slow (psrr bench, 1 Hz). It must drive only a gate or the input of a buffer. Every nanoampere drawn from vref lowers VREF by 0.14 to 0.30 mV, so the load's leakage must stay under 1 nA, and a resistive or switched load (a sampling capacitor of an ADC) needs a buffer: a 1 pF capacitor switched onto VREF every microsecond draws about 0.5 uA and would pull VREF down by over 100 mV. The 1.35 pF MIM capacitor inside wt_out and up to 2 pF outside set the output pole near 220 kHz at tt, which filters supply noise and the charge of code changes. A larger load only slows the settling.

rst_n should be held low while the trim memory is loaded. The decoder then gives code 8, the untrimmed state, whatever the code inputs hold, including unknown values.

Noise
-----

The output noise is computed by ngspice's .noise on the extracted core at code 8, into the 2 pF load, and integrated over 0.1 to 10 Hz and 10 Hz to 1 MHz (psrr bench). It is 33 to 38 uVrms in the low band and 144 to 148 uVrms in the wide band over the corners. The kit's rhigh makes thermal and flicker noise in .noise. Most of the low-band noise is flicker noise of the PTAT PMOS mirror.

The npn13G2 at 90 C
-------------------

The kit's npn13G2 card is fitted for VBE from 0.65 to 0.96 V at 27 C. At 90 C this design runs the diode near 0.575 V, below that range, and about 14 uA would be needed to stay inside it. The hot end of every curve and figure therefore rests on the card's extrapolation, and the TC after trim at 90 C can differ on silicon by more than the simulated spread.

Real-number model
-----------------

model/waver_trim_model.sv gives VREF against vdd, temperature, rst_n and code for chip simulations. It solves the loaded node equations of VE and VR with parameters measured on single blocks at a corner, follows each branch's compliance below the working supply, uses wt_decoder for the switch gates, and never gives VREF above vdd. Its valid range is the fitted one, 0 to 1.32 V and −10 to 90 C; outside it, and for an unknown code or rst_n, it warns and gives −1 V, which is no code's value. It agrees with the transistors within 0.106 mV over sixteen codes at −10, 27 and 90 C and 1.08 and 1.32 V, and within 7.46 mV at code 8 from 0.3 to 1.08 V (model bench, extracted core). It gives the DC value at each supply and no start-up delay, so it does not show the failure after a slow ramp (Power-up). Its ports, parameters and records are described in doc/model.rst.

Changes from the published design
---------------------------------

The topology is that of A CMOS Bandgap Reference Circuit with a Temperature Coefficient Adjustment Block (Fig. 2 and Section IV), ported from 0.35 um CMOS at 1.0 V to IHP SG13G2 at 1.08 to 1.32 V. What changed, and why:

.. list-table::
   :header-rows: 1

   * - Change
     - Reason
   * - A vertical npn13G2 in place of the CMOS process's bipolar device, with selft=0
     - It is the kit's bipolar device. Its self-heating at 1 uA is a few millikelvin, and its thermal node stalls the solver at zero current and at cold.
   * - Sizes from hand analysis of the loaded node equations, then simulation over corners and mismatch, in place of a genetic algorithm
     - R2 draws 28 % of the CTAT branch current at 27 C and 46 % at −10 C, so the equations must be solved loaded, and the corners and mismatch set the sizes, not the typical case alone.
   * - MN1 closed as a diode through a source follower, with 1.35 pF of MIM at the follower's gate
     - MN1's gate is too low for a cascode otherwise. The follower forms a local loop, compensated to 90 degrees of phase margin or more on the extracted core.
   * - A second cascode on MN2 (nc2), and cascodes on every PMOS mirror
     - Line regulation at 90 C and at fast, and the drain room of MN2 at 90 C.
   * - A 4-bit TCA of fifteen units of about I1/64 on a trim branch of its own, fed from ng and cascoded, in place of units mirrored from the core's gate lines
     - The first version's 48 add-chain gates on pg set its start-up time (83 us) and limited its range to a step of about 38 ppm/C. The branch puts no gate on pg, the start-up settles in under 40 us, and one step moves the slope by about 5 uV/K.
   * - Trim units steered between vref and a dump node held by a replica, in place of switched-off units
     - A unit's current source never stops, so a code change kicks VREF by millivolts instead of tens and settles in microseconds.
   * - Step of I1/64, set by the project's own Monte Carlo (doc/trim_step.rst)
     - The step of the plan. The Monte Carlo shows that sixteen codes hold the untrimmed slope of every sample at slow with two steps to spare, at tt with 1.7 below code 0's end, and at fast only once the untrimmed slope is re-centred, which is in the pending list.
   * - A combinational decoder with rst_n forcing code 8, unknown outputs for an unknown code, and no register in the IP
     - A clocked register would draw 9 to 13 uA from a free-running clock, above the 8 uA limit, and a default code would hide an unknown trim input in simulation.
   * - A start-up of two parts that sense a copy of the core current and act at DC, without the published design's capacitors
     - A 10 us supply ramp and any operating point start the core. Slower ramps fail (Power-up). The injectors are off once the core runs. The published start-up took up to 0.77 s.
   * - Every device no longer than 10 um, longer ones as series stacks
     - The kit's MOS models are fitted up to 10 um.
   * - 1.35 pF of MIM on vref, switches of the smallest width (0.15u/0.13u)
     - The switches' charge reaches vref at each code change.
   * - A dpantenna on every code line beside its switch gates
     - The code lines reach the 0.15u gates through long metal, beyond the kit's antenna ratio. The dantenna's model stops ngspice's DC sweeps (design failure note Antenna diode).

Curves
------

Each curve is drawn by doc/plots.py (``make plots``) from fresh runs of the sign-off benches with the extracted core, wt_startup and the decoder as schematic, nominal sample unless noted. The trim histogram was drawn from the samples of the clean-clone run named above (``python3 doc/plots.py build/signoff/waver_trim``).

.. figure:: vref_temperature.png

   VREF against temperature for the sixteen codes, tt, 1.2 V (trim bench).

.. figure:: vref_supply.png

   VREF against supply at codes 0, 8 and 15, tt, 27 C (line bench). The working range is shaded.

.. figure:: startup.png

   VREF after a 10 us ramp of vdd to 1.08 V, slow corner, −10 and 90 C (startup bench).

.. figure:: trim_yield.png

   TC after the two-temperature trim over 40 mismatch samples, slow corner, 1.08 V (trim bench). The line marks the 50 ppm/C limit.

.. figure:: layout.png

   Layout of wt_core (layout/plot.py).
