Start-up
========

wt_startup senses the core through a PMOS unit copy of I1 on pg, which drives node sn against a sink of four long NMOS in series with their gates at VDD. While the copy carries less than the sink (about 100 nA), sn is low. A PMOS from VDD then lifts ng, and an inverter drives sp high, so that two wide, long NMOS in series pull pg down. Once the core runs, the copy wins, sn rises to within 35 mV of VDD and both injectors turn off. As sp falls, the channel charge of the pg injector moves pg about 65 mV further down, so the core is released close to its running point.

Slow start at the slow corner
-----------------------------

The first start-up settled in 112 us at slow, -10 C, in 106 us at slow, 90 C and in 102 us at slow with res bcs, -10 C, against the limit of 100 us. Every other corner took 67 to 96 us.

Node sp was held low by an NMOS unit copy on ng. The ng injector lifts ng to about 0.3 V during the ramp, and the copy then sank enough against the PMOS pull-up to keep sp near 0.3 V. The pg injector stayed almost off, pg came down only through the core's own loop, and sn remained low for about 45 us at typical, 27 C.

sp is now sn inverted by a PMOS and an NMOS of 1u/2u. In a dead core sn is low and the PMOS holds sp within 70 mV of VDD. In a running core sn is near VDD, and the NMOS holds sp at 34 uV at fast, 90 C, 1.32 V, so the pg injector sees no gate drive. This fix alone brought the settling time to 56 to 72 us.

Leakage of the pg injector
--------------------------

With two 0.5u/10u devices in series, the off pg injector carried 0.75 nA at fast, 90 C, 1.32 V. That is 0.085 % of I1 (880 nA) at the fast corner, and 0.14 % of I1 (527 nA) with fast MOS and res wcs, against the budget of 0.1 %.

The current is the subthreshold current of the stack at zero gate drive. It fell more slowly than W/L, because narrow devices leak more per micrometre of width, so a narrower injector gained little. Each device is now 3u/200u, less than a third of the first W/L, with the size set by the next section. The off injector carries 0.39 nA (0.044 % of I1 at fast, 0.074 % with res wcs), while in a dead core it still pulls 0.8 to 1.9 uA out of pg, several times the sink current.

Settling set by the core
------------------------

With the inverter and a 1u/80u injector, the settling time was 56 to 73 us, the worst being slow, 90 C. The core has a slow mode with a time constant of 8.5 us at fast, 90 C to 12 us at slow, -10 C, seen as the decay of VREF after a 0.2 pC charge step on pg. The step moved pg by 8 mV, so pg carries about 25 pF. The injectors let go when the sense copy matches the sink, which leaves pg about 0.1 V above its running value (78 mV at typical, 27 C and 113 mV at slow, 90 C), and VREF then needs about four time constants to reach 1 %. Holding the injectors on for longer does not help. With sn held low until 20 us at typical, 27 C the core overshot and settled in 61 us, against 63 us without the hold.

A 2.5 pF MIM capacitor from sp to pg first supplied the missing step and gave 22 to 58 us. It failed the supply rejection row, because sp sits at VSS in a running core, so the capacitor loads pg, which must follow VDD. PSRR at 100 kHz fell from 44.2 to 10.5 dB at typical and to 8.2 dB at slow, against 40 dB. The capacitor was removed.

The injector itself now delivers the step. With 3u/200u devices, the charge in the channels of the on injector returns partly to pg as sp falls and moves pg down by 60 to 70 mV (0.716 to 0.656 V at slow, 90 C, against 0.607 V running). Settling is now 19 to 52 us. 2.5u/200u gave up to 58 us, while 1.5 times the area (3u/300u) overshot at most corners and took up to 77 us. The off injector adds a little capacitance from pg to VSS, and PSRR at 100 kHz drops from 41.7 to 41.3 dB at slow. The aim of about 30 us is met at typical, -10 C, at typical, 27 C with 1.2 V or more, and at fast, -10 C, 1.32 V. Elsewhere the time constant of the core sets the floor.

Timestep too small in the npn13G2
---------------------------------

The start-up bench (Gear integration, maximum step 0.2 us) stops at 3.43 us in some mismatch samples at slow, -10 C, with 'timestep too small' in the npn13G2 of wt_ctat while VDD passes 0.37 V. It stopped in 4 of the 40 samples with this start-up and in 1 of 40 with the first one. The failing time is the same in every run whatever the start-up, so the fault lies in the step sequence, not in the circuit. With a maximum step of 0.1 us, or with trapezoidal integration, every sample runs. A copy of the bench with uic on the tran line stops in the same way at slow, -10 C at 3.50 us. The bench now uses a maximum step of 0.1 us without uic, and in the whole sign-off run all 40 samples at slow, -10 C start.

Verification
------------

The start-up bench is run with ``signoff sim signoff/waver_trim.toml startup``. It covers tt, slow and fast at -10 and 90 C, and agrees with the first table below to within 0.2 us. With the maximum step of the bench set to 0.1 us, the 40 mismatch samples at slow, -10 C, 1.08 V all start, settle in 45.6 to 48.4 us and end with VREF from 0.5408 to 0.5529 V.

The tables came from decks like the one below, run from a folder holding a copy of the kit's .spiceinit, with the include paths pointing at the checkout. rst_n is low, so the decoder selects code 4. Only the .lib lines, .temp and the supply change between rows.

.. code-block:: spice

   * waver-trim start-up, tt, 27 C
   .lib cornerMOSlv.lib mos_tt
   .lib cornerRES.lib res_typ
   .lib cornerHBT.lib hbt_typ
   .lib cornerCAP.lib cap_typ
   .include sg13g2_stdcell.spice
   .include build/wt_decoder.sp
   .include ip/wt_ptat.sp
   .include ip/wt_bias.sp
   .include ip/wt_ctat.sp
   .include ip/wt_out.sp
   .include ip/wt_tca.sp
   .include ip/wt_core.sp
   .include ip/wt_startup.sp
   .include ip/waver_trim.sp
   .temp 27
   .option reltol=1e-4 noopiter

   xdut vdd 0 vref rst_n code0 code1 code2 waver_trim
   xcload vref 0 cap_cmim w=36.5u l=36.5u
   ersrc rsrc 0 vdd 0 0
   rrst rsrc rst_n 1k
   ec0 c0src 0 vdd 0 0
   rc0 c0src code0 1k
   ec1 c1src 0 vdd 0 0
   rc1 c1src code1 1k
   ec2 c2src 0 vdd 0 1
   rc2 c2src code2 1k

   vsup vdd 0 pwl(0 0 10u 1.08)
   .control
   set num_threads=1
   set wr_vecnames
   tran 0.1u 300u 0 0.2u
   wrdata startup.txt v(vref) v(xdut.pg) v(xdut.ng) v(xdut.xstartup.sn) v(xdut.xstartup.sp) i(vsup)
   .endc
   .end

Settling time, final value and the start flag are taken with startup_figures of the measurement code. The flag is set when VREF ends above 0.4 V and moved less than 0.1 % over the last 50 us. In every row below it moved less than 2 ppm.

.. list-table:: Supply ramp in 10 us, 2 pF load
   :header-rows: 1

   * - MOS, RES, HBT, CAP
     - T (C)
     - VDD (V)
     - Settling (us)
     - Final VREF (V)
     - Started
   * - tt, typ, typ, typ
     - 27
     - 1.08
     - 36.2
     - 0.5481
     - yes
   * - tt, typ, typ, typ
     - -10
     - 1.08
     - 25.1
     - 0.5483
     - yes
   * - tt, typ, typ, typ
     - 90
     - 1.08
     - 50.4
     - 0.5471
     - yes
   * - ss, wcs, wcs, wcs
     - -10
     - 1.08
     - 46.3
     - 0.5470
     - yes
   * - ss, wcs, wcs, wcs
     - 90
     - 1.08
     - 51.0
     - 0.5468
     - yes
   * - ff, bcs, bcs, bcs
     - -10
     - 1.08
     - 32.1
     - 0.5492
     - yes
   * - ff, bcs, bcs, bcs
     - 90
     - 1.08
     - 49.8
     - 0.5504
     - yes
   * - ss, bcs, wcs, wcs
     - -10
     - 1.08
     - 34.3
     - 0.5558
     - yes
   * - tt, wcs, typ, typ
     - -10
     - 1.08
     - 45.9
     - 0.5444
     - yes
   * - tt, wcs, typ, typ
     - 90
     - 1.08
     - 48.9
     - 0.5422
     - yes
   * - tt, bcs, typ, typ
     - -10
     - 1.08
     - 32.6
     - 0.5529
     - yes
   * - tt, bcs, typ, typ
     - 90
     - 1.08
     - 50.6
     - 0.5537
     - yes
   * - ff, wcs, bcs, bcs
     - 90
     - 1.08
     - 49.0
     - 0.5402
     - yes
   * - ff, bcs, bcs, bcs
     - 90
     - 1.32
     - 45.7
     - 0.5508
     - yes
   * - ss, wcs, wcs, wcs
     - -10
     - 1.32
     - 51.9
     - 0.5470
     - yes
   * - tt, typ, typ, typ
     - 27
     - 1.32
     - 23.0
     - 0.5482
     - yes
   * - ff, bcs, bcs, bcs
     - -10
     - 1.32
     - 19.4
     - 0.5493
     - yes
   * - ss, wcs, wcs, wcs
     - 90
     - 1.32
     - 39.9
     - 0.5469
     - yes
   * - tt, typ, typ, typ
     - 27
     - 1.20
     - 21.3
     - 0.5481
     - yes

A ramp of 1 us shortened the settling time by about 6 us at tt, slow and fast. A ramp of 100 us fails at slow and tt, -10 C. The core stays off long after vdd is final, and VREF then overshoots far above its final value (datasheet, Power-up).

For the DC rows, the same deck runs a .op at 1.2 V with no nodeset, and a DC sweep of vsup from 0 to 1.32 V in 10 mV steps. Every .op and every sweep lands on the running point. VREF in the sweep at 1.08 V matches the transient to 0.1 mV, and the .op at 1.2 V matches a transient to 1.2 V at typical, 27 C (0.5481 V).

.. list-table:: DC, VREF in volts
   :header-rows: 1

   * - MOS, RES, HBT, CAP
     - T (C)
     - .op at 1.2 V
     - Sweep at 1.2 V
     - Sweep at 1.08 V
     - Transient at 1.08 V
     - Sweep above 0.4 V from
   * - tt, typ, typ, typ
     - -10
     - 0.5483
     - 0.5483
     - 0.5483
     - 0.5483
     - 0.58
   * - tt, typ, typ, typ
     - 27
     - 0.5481
     - 0.5481
     - 0.5481
     - 0.5481
     - 0.56
   * - tt, typ, typ, typ
     - 90
     - 0.5473
     - 0.5473
     - 0.5471
     - 0.5471
     - 0.55
   * - ss, wcs, wcs, wcs
     - -10
     - 0.5470
     - 0.5470
     - 0.5470
     - 0.5470
     - 0.62
   * - ss, wcs, wcs, wcs
     - 27
     - 0.5477
     - 0.5477
     - 0.5476
     -
     - 0.59
   * - ss, wcs, wcs, wcs
     - 90
     - 0.5469
     - 0.5469
     - 0.5468
     - 0.5468
     - 0.56
   * - ff, bcs, bcs, bcs
     - -10
     - 0.5493
     - 0.5493
     - 0.5492
     - 0.5492
     - 0.56
   * - ff, bcs, bcs, bcs
     - 27
     - 0.5488
     - 0.5488
     - 0.5488
     -
     - 0.55
   * - ff, bcs, bcs, bcs
     - 90
     - 0.5507
     - 0.5507
     - 0.5504
     - 0.5504
     - 0.54
   * - ss, bcs, wcs, wcs
     - -10
     - 0.5558
     - 0.5558
     - 0.5558
     - 0.5558
     - 0.65
   * - ss, bcs, wcs, wcs
     - 27
     - 0.5571
     - 0.5571
     - 0.5570
     -
     - 0.62
   * - ss, bcs, wcs, wcs
     - 90
     - 0.5589
     - 0.5589
     - 0.5583
     -
     - 0.61
   * - ff, wcs, bcs, bcs
     - -10
     - 0.5408
     - 0.5408
     - 0.5408
     -
     - 0.53
   * - ff, wcs, bcs, bcs
     - 27
     - 0.5394
     - 0.5394
     - 0.5394
     -
     - 0.52
   * - ff, wcs, bcs, bcs
     - 90
     - 0.5403
     - 0.5403
     - 0.5402
     - 0.5402
     - 0.51
   * - tt, wcs, typ, typ
     - -10
     - 0.5444
     - 0.5444
     - 0.5444
     - 0.5444
     - 0.57
   * - tt, wcs, typ, typ
     - 27
     - 0.5441
     - 0.5441
     - 0.5440
     -
     - 0.55
   * - tt, wcs, typ, typ
     - 90
     - 0.5422
     - 0.5422
     - 0.5422
     - 0.5422
     - 0.53
   * - tt, bcs, typ, typ
     - -10
     - 0.5529
     - 0.5529
     - 0.5529
     - 0.5529
     - 0.60
   * - tt, bcs, typ, typ
     - 27
     - 0.5534
     - 0.5534
     - 0.5534
     -
     - 0.58
   * - tt, bcs, typ, typ
     - 90
     - 0.5542
     - 0.5542
     - 0.5537
     - 0.5537
     - 0.57

Note that these DC results do not show that the start-up works. With wt_startup replaced by an empty subcircuit, the .op (even with a nodeset on the dead state) and the sweep still land on the running point, because gmin stepping and the continuation of the sweep leave the dead state by themselves. The same core without a start-up stays dead in the transient at tt, 27 C and slow, -10 C. The start-up is shown to act at DC by a .op with the core held dead, pg tied to VDD and ng to VSS by voltage sources.

.. list-table:: Core held dead at DC
   :header-rows: 1

   * - MOS, RES, HBT, CAP
     - T (C)
     - VDD (V)
     - sn (V)
     - sp (V)
     - pg injector (uA)
     - ng injector (uA)
     - Sense copy (nA)
   * - ff, bcs, bcs, bcs
     - 90
     - 1.08
     - 0.142
     - 1.059
     - 0.76
     - 8.5
     - 0.153
   * - ff, bcs, bcs, bcs
     - 90
     - 1.32
     - 0.257
     - 1.250
     - 1.00
     - 11.6
     - 0.153
   * - ss, wcs, wcs, wcs
     - -10
     - 1.08
     - 0.006
     - 1.080
     - 1.23
     - 11.0
     - 0.000
   * - ss, wcs, wcs, wcs
     - -10
     - 1.32
     - 0.015
     - 1.319
     - 1.90
     - 19.2
     - 0.000

The sense copy leaks 0.15 nA at fast, 90 C against a sink of about 90 nA. sn still rises to 0.26 V at fast, 90 C, 1.32 V, because the gate current of the sink devices flows into the chain and lifts the drain of each device. That is far below the switching point of the inverter.

Two transients hold the core dead in two further ways, both with the 10 us ramp to 1.08 V and the hold released at 40 us. With pg and ng held by stiff sources, the injectors are on throughout the hold, and VREF settles 37 us after release at fast, 90 C and 35 us after release at slow, -10 C. With sn held at VDD and sp at VSS, so that both injectors are off, I1 stays at 1.1 nA at fast, 90 C and 0.05 nA at slow, -10 C. The injectors turn on within 2 us of release, and VREF settles 42 and 38 us after release.

In a running core the injector currents and the start-up supply current were taken from a .op of the same deck, with a copy of the top level that feeds wt_startup through its own 0 V source. I1 is the drain current of the four MN1 units, and the injector currents are the drain currents of xmnip_1 and xmpin.

.. list-table:: Running core
   :header-rows: 1

   * - MOS, RES, HBT, CAP
     - T (C)
     - VDD (V)
     - I1 (nA)
     - pg injector (nA)
     - ng injector (nA)
     - Larger injector (% of I1)
     - Start-up supply (nA)
     - Total supply (uA)
   * - ff, bcs, bcs, bcs
     - 90
     - 1.32
     - 879
     - 0.389
     - 0.180
     - 0.044
     - 196
     - 6.61
   * - ff, bcs, bcs, bcs
     - 90
     - 1.08
     - 878
     - 0.379
     - 0.158
     - 0.043
     - 117
     - 6.42
   * - ff, wcs, bcs, bcs
     - 90
     - 1.32
     - 527
     - 0.392
     - 0.205
     - 0.074
     - 195
     - 4.09
   * - tt, typ, typ, typ
     - 27
     - 1.20
     - 469
     - 0.030
     - 0.003
     - 0.006
     - 134
     - 3.56
   * - ss, wcs, wcs, wcs
     - -10
     - 1.08
     - 302
     - 0.003
     - 0.000
     - 0.001
     - 100
     - 2.31
   * - ff, bcs, bcs, bcs
     - -10
     - 1.32
     - 507
     - 0.014
     - 0.004
     - 0.003
     - 233
     - 3.99

The start-up supply current is that of the sense copy, which carries the sink current once the core runs, plus up to 66 nA of gate current in the sink at 1.32 V. It is 2 to 6 % of the supply current of the reference.

Fall at power-up, second version
--------------------------------

With the trim gates off pg the start-up settles in 24 to 36 us (startup bench, schematic, every corner at -10 and 90 C, 1.08 V and the corner's supply). VREF still rises to about 0.33 V, falls and rises again: the largest fall below its running peak after it passes 0.1 V is 57 mV at tt, -10 C and 40 mV at tt, -10 C, 1.08 V, against the own row's 5 mV. The injectors let go when the sensed copy of I1 exceeds the sink, before the core carries its final current, and the core then restarts from a lower point.

The first attempt was a stronger sense sink, so that the injectors hold on longer. With 14 units in the sink instead of 20 the fall grew to 64 mV, and with 10 or 7 units the injectors never let go and VREF stayed at 0.47 or 0.54 V.

The waveforms of tt, -10 C show the cause. sn crosses the inverter's threshold within about 1 us of the sense copy passing the sink, while the ng injector (1u/2u) has driven ng to 0.22 V against 0.155 V running. Once released, ng falls to 0.08 V before the loop catches it, and VREF falls with it. The second attempt slows sn's rise with a MIM capacitor from sn to VSS and weakens the ng injector to 1u/8u. The capacitor was scanned in the startup bench's decks of every corner at -10 and 90 C, 1.08 V and the corner's supply (schematic core, 0.25 us steps). Its side sets the worst fall:

.. list-table::
   :header-rows: 1

   * - cap_cmim side
     - Worst fall
     - Where
   * - 20 um
     - 4.1 mV
     - fast, -10 C, 1.08 V
   * - 22 um
     - 3.4 mV
     - fast, -10 C, 1.32 V
   * - 23 um
     - 5.0 mV
     - fast, -10 C
   * - 24 um
     - 5.6 mV
     - fast, -10 C
   * - 28 um
     - 6.2 mV
     - slow, -10 C
   * - 30 um
     - 27.8 mV
     - slow, -10 C

The fall is not monotonic in the capacitor, because it is a small second dip whose size depends on when the injectors let go. With sides of 35 um and more the pg injector stays on too long and VREF overshoots by 10 % and more at tt, -10 C. The design uses 22 um (about 0.7 pF), which also brings the settling time at every corner from up to 37 us to 17 to 21 us on the schematic core. The row startup_fall is judged on the extracted core in CI.
