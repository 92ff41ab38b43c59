waver-trim datasheet
====================

waver-trim is a 0.55 V bandgap reference for IHP SG13G2 that runs from 1.08 to 1.32 V without an amplifier. A weak-inversion PTAT current I1 is mirrored into a diode-connected npn13G2, which gives the CTAT voltage VE, and into the output node. Two rhigh resistors sum the mirrored PTAT current I4 = S1·I1 with the current that VE drives through R2, so that

    VREF = R1/(R1 + R2)·(VE + I4·R2)

A 3-bit code k adds k − 4 equal PTAT steps of I1/16 at the output, which turns the slope of VREF, so that the temperature coefficient of each die can be trimmed. The IP holds no register and no clock. The chip's trim register holds the code, and a combinational decoder maps it to the seven switch gates of the trim array.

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
     - three add units (PMOS chains on pg) and four subtract units (NMOS chains on ng), each steered between vref and a dump node held near VREF
   * - wt_startup
     - two injectors that pull ng up and pg down while the core carries no current, turned off by a copy of the core current
   * - wt_decoder
     - code to switch gates, code 4 while rst_n is low, sg13g2 standard cells

The core (wt_core) contains wt_ptat, wt_bias, wt_ctat, wt_out and wt_tca, and is drawn with common-centroid mirrors and interdigitated resistors. Its area is 0.119 mm² (the figure wt_core.area_um2 of ``signoff run signoff/wt_core.toml``). wt_startup and the decoder are placed beside it.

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
     - 0.55 V at code 4, output resistance about 220 kohm, for a high-impedance load up to 2 pF
   * - rst_n
     - input
     - active low, forces code 4 whatever code holds, while the chip's trim register is not yet valid
   * - code[2:0]
     - input
     - trim code k, 0 to 7, held static by the chip's trim register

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
   * - DC load current out of vref, for less than 0.25 mV of error
     -
     - 1
     - nA

Electrical characteristics
--------------------------

Every figure below except the output resistance (see Application notes) comes from one ``bash .ci/run`` on a clean clone of the commit that merged the model (10c40be), which ran ``signoff run signoff/waver_trim.toml`` and ended SIGNOFF PASS (run folders under build/signoff/waver_trim). Each transistor figure simulates the whole reference with the drawn core as extracted and wt_startup and the decoder as schematic. The corners are tt (1.2 V, 27 C), slow (ss, res, cap and hbt wcs, 1.08 V, −10 C) and fast (ff, bcs, 1.32 V, 90 C), and a row at −10 or 90 C keeps the corner's process and supply. Figures are for the nominal sample unless mismatch samples are named.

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
     - code 4, tt
     -
     - 0.5455
     -
     - V
     - op
   * - VREF
     - code 4, every corner at −10 and 90 C
     - 0.5448
     -
     - 0.5463
     - V
     - op
   * - VREF, 40 mismatch samples
     - code 4, slow, 1.08 V, −10 C
     - 0.5374
     -
     - 0.5494
     - V
     - startup
   * - TC after the two-temperature trim
     - nominal sample, tt, slow, fast
     -
     - 6.23
     - 10.45
     - ppm/C
     - trim
   * - TC after the two-temperature trim, 40 mismatch samples
     - slow, 1.08 V, and tt (80 samples)
     - 3.99
     -
     - 18.10
     - ppm/C
     - trim
   * - trim yield at 50 ppm/C
     - 40 samples, slow, 1.08 V
     -
     - 40 of 40
     -
     -
     - trim
   * - trim step at 27 C, add
     - every corner and sample
     - 6.31
     -
     - 6.66
     - mV
     - trim
   * - trim step at 27 C, subtract
     - every corner and sample
     - 5.76
     -
     - 6.51
     - mV
     - trim
   * - line regulation, 1.08 to 1.32 V
     - codes 0, 4 and 7, 27 C, every corner
     -
     -
     - 377
     - ppm/V
     - line
   * - line regulation, 1.08 to 1.32 V
     - codes 0, 4 and 7, −10 and 90 C, every corner
     -
     -
     - 1031
     - ppm/V
     - line
   * - supply current
     - code 4, tt
     -
     - 4.14
     -
     - uA
     - op
   * - supply current
     - code 4, fast, 90 C
     -
     -
     - 7.48
     - uA
     - op
   * - PSRR at 100 kHz
     - 2 pF load, every corner
     - 35.2
     -
     - 38.2
     - dB
     - psrr
   * - start-up settling to 1 %
     - 10 us ramp to 1.08 V, −10 and 90 C, every corner
     -
     -
     - 83.2
     - us
     - startup
   * - start-up overshoot
     - 10 us ramp to the corner's supply, −10 and 90 C
     -
     - 0
     -
     - %
     - startup
   * - settling after a code change to 0.1 %
     - codes 4, 0, 4, 7, 4, 2 pF, every corner
     - 1.77
     -
     - 4.57
     - us
     - codestep
   * - kick of a code change
     - codes 4, 0, 4, 7, 4, 2 pF, every corner
     -
     -
     - 0.83
     - mV
     - codestep
   * - output resistance
     - code 4, tt, 27 C
     -
     - 219
     -
     - kohm
     - see application notes
   * - phase margin of the follower loop
     - code 4, every corner
     - 76.7
     -
     -
     - deg
     - stability
   * - model against transistors
     - eight codes, −10, 27 and 90 C, 0, 1.08 and 1.32 V
     -
     -
     - 0.22
     - mV
     - model
   * - decoder timing slack, setup and hold
     - 50 MHz virtual clock, slow and fast Liberty, 5 % derate
     - 1.17
     -
     -
     - ns
     - flow

PSRR is a stretch goal of 40 dB at 100 kHz, which is not met. The crossings of the ranges outside the three corners are in doc/crossings.rst, where line regulation at ss with res bcs, 1.08 V, 90 C reaches 1841 ppm/V, above the 1500 ppm/V that the other rows keep.

Trim procedure
--------------

The code is chosen once per die with the two-temperature method of the published design (Section IV.D of A CMOS Bandgap Reference Circuit with a Temperature Coefficient Adjustment Block).

1. Hold rst_n high and measure VREF at −10 C for each of the eight codes.
2. Measure VREF at 90 C for the same codes.
3. Keep the code with the smallest difference between the two readings, and store it in the chip's trim memory.

The trim bench runs the same choice on the transistors and also sweeps every code over the whole range, so that the chosen code can be compared with the best one. Each code moves VREF by one step at 27 C (6.31 to 6.66 mV for an add step and 5.76 to 6.51 mV for a subtract step over the corners and samples of the run above), so the code also shifts VREF from its code-4 value.

Power-up
--------

The start-up acts at DC, so any supply ramp and any operating point start the core. After a 10 us ramp of vdd to 1.08 V, VREF rises without overshoot and is within 1 % of its final value after at most 83.2 us (slow, −10 C). A chip must treat VREF as invalid for 100 us after vdd reaches 1.08 V. Below about 0.8 V of supply VREF falls away (see VREF against supply below), so a supply dip below the range also makes VREF invalid until it has settled again.

Code change
-----------

The code may change while rst_n is high. The switches of the steered units move charge onto vref, and VREF settles to within 0.1 % of its new value in at most 4.57 us (slow), with a kick outside the span of its old and new values of at most 0.83 mV at the three corners and 1.50 mV at sf, −10 C (doc/crossings.rst), with a 2 pF load. A code change while the reference is in use moves an ADC conversion by the kick, so the trim is best written before the reference is used, or the ADC waits out the settling time.

Application notes
-----------------

VREF is a high-impedance node, about 220 kohm at 27 C (a copy of the trim bench's code-4 deck at tt with 0 to 10 nA forced into vref moved VREF by 1.10 mV per 5 nA, extracted core). It must drive only a gate or the input of a buffer. Every nanoampere drawn from vref lowers VREF by about 0.22 mV, so leakage of the load must stay far below that, and a resistive load needs a buffer. The 1.35 pF MIM capacitor inside wt_out and up to 2 pF outside set the output pole near 220 kHz, which filters supply noise and the charge of code changes. A larger load only slows the settling.

rst_n should be held low while the trim memory is loaded. The decoder then gives code 4, the untrimmed state, whatever the code inputs hold, including unknown values.

The npn13G2 at 90 C
-------------------

The kit's npn13G2 card is fitted for VBE from 0.65 to 0.96 V at 27 C. At 90 C this design runs the diode near 0.575 V, below that range, and about 14 uA would be needed to stay inside it. The hot end of every curve and figure therefore rests on the card's extrapolation, and the TC after trim at 90 C can differ on silicon by more than the simulated spread.

Real-number model
-----------------

model/waver_trim_model.sv gives VREF against vdd, temperature, rst_n and code for chip simulations. It solves the loaded node equations of VE and VR with parameters measured on single blocks at a corner, uses wt_decoder for the switch gates, and shows no valid reference without a supply. It agrees with the transistors within 0.22 mV over eight codes, −10, 27 and 90 C and 0, 1.08 and 1.32 V at tt, slow and fast (model bench). Its ports, parameters and records are described in doc/model.rst.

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
     - MN1's gate is too low for a cascode otherwise. The follower forms a local loop, compensated to more than 60 degrees of phase margin on the extracted core.
   * - A second cascode on MN2 (nc2), and cascodes on every PMOS mirror
     - Line regulation at 90 C and at fast, and the drain room of MN2 at 90 C.
   * - Trim units steered between vref and a dump node held near VREF, in place of switched-off units
     - A unit's current source never stops, so a code change kicks VREF by at most a few millivolts instead of tens, and settles in microseconds.
   * - Step of I1/16, set by the project's own Monte Carlo
     - The range of eight codes covers the slope spread of the slow corner's mismatch with three sigma.
   * - A combinational decoder with rst_n forcing code 4, and no register in the IP
     - A clocked register would draw 9 to 13 uA from a free-running clock, above the 8 uA limit.
   * - A start-up of two parts that sense a copy of the core current and act at DC, without the published design's capacitors
     - Any supply ramp and any operating point start the core, and the injectors are off once it runs. The published start-up took up to 0.77 s.
   * - Every device no longer than 10 um, longer ones as series stacks
     - The kit's MOS models are fitted up to 10 um.
   * - 1.35 pF of MIM on vref
     - It keeps the kick of a code change under 2 mV at sf, −10 C with a 2 pF load.

Curves
------

Each curve is drawn by doc/plots.py (``make plots``) from fresh runs of the sign-off benches with the extracted core, wt_startup and the decoder as schematic, nominal sample unless noted.

.. figure:: vref_temperature.png

   VREF against temperature for the eight codes, tt, 1.2 V (trim bench).

.. figure:: vref_supply.png

   VREF against supply at codes 0, 4 and 7, tt, 27 C (line bench). The working range is shaded.

.. figure:: startup.png

   VREF after a 10 us ramp of vdd to 1.08 V, slow corner, −10 and 90 C (startup bench).

.. figure:: trim_yield.png

   TC after the two-temperature trim over 40 mismatch samples, slow corner, 1.08 V (trim bench). The line marks the 50 ppm/C limit.

.. figure:: layout.png

   Layout of wt_core (layout/plot.py).
