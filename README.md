# waver-trim

waver-trim is a 0.55 V current-summation bandgap reference for IHP SG13G2 with no amplifier, for the ADC and regulator references of a battery-powered chip on a 1.2 V supply. A weak-inversion PTAT current I1 is mirrored into a diode-connected npn13G2, which gives the CTAT voltage VE, and into the output node. Two rhigh resistors sum the PTAT current with the current that VE drives through R2, so VREF = R1/(R1+R2)·(VE + I4·R2). A 4-bit code adds or removes k − 8 equal PTAT steps of about I1/64 at the output to trim the temperature coefficient. The steps come from a trim branch of their own, fed from ng, so no trim gate sits on the PMOS mirror's gate line pg.

```
                              vdd
        +-----------+-----------+-----------+-----------+
        |           |           |           |           |
    wt_startup --> wt_ptat <--> wt_bias     |           |
      pg, ng        | pg pc ng nc nc2       |           |
                    +-------> wt_ctat --ve--> wt_out ---+---> vref
                    +--> wt_tca (trim branch nt, pt) ---+
                                                ^ add_n[6:0], sub[7:0]
    rst_n, code[3:0] -------> wt_decoder -------+
                              vss
```

The core, wt_core, contains wt_ptat, wt_bias, wt_ctat, wt_out and wt_tca. The top level, waver_trim, contains wt_core, wt_startup and wt_decoder.

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 1.08 to 1.32 V |
| vss | ground | also the substrate |
| vref | output | 0.55 V, about 220 kohm at tt (see the datasheet for every corner), for a gate or buffer input up to 2 pF and at most 1 nA |
| rst_n | input | active low, forces code 8, the untrimmed state, while the chip's trim register is not valid |
| code[3:0] | input | trim code k, 0 to 15, held static by the chip's trim register |

## Results

Every bench of the whole reference runs with the drawn core as extracted (Magic's netlist with selft=0 on the npn13G2), and with wt_startup and the decoder as schematics with estimated wire loads. The figures below come from one `bash .ci/run` on a clean clone of 5f2b8c4 with an empty HOME (`signoff run`, build/signoff/NAME/report.json and the run folders), which ended in SIGNOFF PASS for wt_core and SIGNOFF OPEN for waver_trim, with the code-change kick as the one row that failed, a row of the pending list. Where a row covers several corners, the worst value is given with its corner. The datasheet, doc/datasheet.rst, gives the same run in full.

| Row | Limit | Result | Corner |
|---|---|---|---|
| VREF of the drawn core alone, code 8 (wt_core.toml) | 0.50 to 0.60 V | met, DRC and LVS clean, SIGNOFF PASS | tt, slow, fast |
| VREF at code 8, 1.2 V, 27 C | 0.50 to 0.60 V | 0.5473 V | tt |
| TC after trim, nominal sample | at most 50 ppm/C | 7.45 ppm/C | slow |
| TC after trim at most 50 ppm/C, 40 mismatch samples, 1.08 V | at least 36 of 40 | 40 of 40 (5.46 to 10.40 ppm/C) | slow |
| start-up, 40 mismatch samples, 1.08 V, -10 C | every sample | 40 of 40 | slow |
| VREF, 40 mismatch samples, code 8, 1.08 V, -10 C | 0.5225 to 0.5775 V | 0.5405 to 0.5519 V | slow |
| line regulation, 1.08 to 1.32 V, 27 C, codes 0, 8 and 15 | at most 1500 ppm/V | 563 ppm/V | slow |
| supply current, 1.2 V, 27 C | at most 8 uA | 3.86 uA | tt |
| settling after a 10 us ramp, -10 and 90 C | at most 100 us | 21.7 us | slow, 90 C |
| phase margin of the follower loop | at least 45 degrees (own row 60) | 90.1 degrees | tt |
| model against transistors, sixteen codes, -10, 27 and 90 C | at most 2 mV | 0.106 mV | fast |
| decoder bench and reset test in Icarus | no failure, no unknown output | 0 and 0 | |
| decoder routed, setup and hold slack at slow and fast with 5 % derate | no violation, slack at least 0 | 0, 2.95 ns, 1.18 ns | |
| TC after trim at most 30 ppm/C, 40 samples (stretch) | at least 36 of 40 | 40 of 40 (4.33 to 7.87 ppm/C) | tt |
| PSRR at 100 kHz, 2 pF (stretch) | at least 40 dB | 29.1 dB, not met | slow |

The own rows of the second version are met in the same run: trim branch drain margins (feeds 6.39 UT, diodes 5.63 UT at the worst corner and end), supply current at most 4.5 uA (3.86 uA), capacitance on pg at most 8 pF (7.65 pF at fast), start-up settling at most 40 us (21.7 us), fall of VREF at power-up at most 5 mV (2.44 mV), pick loss at most 2 ppm/C (0.30 ppm/C), TC at most 12 ppm/C in 36 of 40 samples at slow and tt (40 of 40 at both), model at low supply at most 10 mV (7.46 mV), code-change settling at most 10 us (4.65 us) and line regulation at -10 and 90 C at most 1500 ppm/V (1291 ppm/V at fast, 90 C, code 15). The code-change kick (2.87 mV at tt and 6.74 mV at fast against 2 mV) is not met and stands in signoff/pending with the PSRR stretch row and the other open items: the trim step's re-centring, the line budget of 1000 ppm/V, the crossings, the curvature correction, the start-up after supply ramps slower than 10 us and the antenna check that signoff does not run. The kit's antenna deck finds no violation on the drawn core (`make antenna`). CPU time is recorded in doc/cpu_time.rst.

![layout of wt_core](doc/layout.png)

The layout picture is generated by layout/plot.py from build/layout/wt_core.gds.

## Use

The project needs the `signoff` command, the project's tested sign-off tool, on the PATH, with ngspice 45, Yosys (with read_slang), Icarus Verilog, OpenROAD-flow-scripts under $FLOW_HOME with OpenROAD and OpenSTA, and the ihp-sg13g2 kit under $PDK_ROOT. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

```
make        # synthesise the decoder and run every bench of the whole circuit at typical
make test   # unit tests, the antenna deck, the net capacitances, then signoff run of wt_core and waver_trim
make plots  # the datasheet's curves (doc/plots.py), from fresh bench runs
```

The drawn core (wt_core) has a configuration of its own, signoff/wt_core.toml: DRC, LVS and its VREF at code 8 on the extracted netlist at the three corners. KLayout and Magic are needed too.

```
make layout         # build/layout/wt_core.gds (layout/wt_core.py) and the extraction with selft=0
make layout-rules   # LU.b and the wide-metal spacing rules, measured by layout/rules.py
make core-signoff   # signoff run signoff/wt_core.toml
make doc/layout.png # the picture of the layout (layout/plot.py)
```

Every bench of signoff/waver_trim.toml simulates the extracted core, build/layout/wt_core.extracted.spice: Magic's netlist with selft=0 added to the npn13G2 and the nets inside the blocks named as in the schematic (xptat.d1), so that probes such as v(xdut.xcore.xptat.d1) work on both views.

model/waver_trim_model.sv is the real-number model for chip-level simulation (doc/model.rst). Its records take longer than CI allows:

```
make model-bench   # the model bench at tt, slow and fast, into build/model/sim
make model-vref    # VREF of the model over temperature for the eight codes, against the extracted core
make model-yield   # trim yield of 1000 model samples drawn from the block Monte Carlo at slow, 3-bit and 4-bit
```

`make step-mc` repeats the Monte Carlo that chose the trim step. The Python measurement code needs numpy and scipy, and the tests pytest.

## Repository

| Folder | Contents |
|---|---|
| ip/ | one SPICE subcircuit per block, wt_core.sp and waver_trim.sp |
| logic/ | wt_decoder.sv, its synthesis script, the SPICE writer for its netlist, its testbench around the real-number model, and its place-and-route flow with the timing constraints |
| model/ | the real-number model, its testbench for the records, the records script and its make rules |
| benches/ | ngspice decks and command benches |
| measure/ | box TC, line regulation, settling, code-change kick, two-temperature trim, fits of the model parameters |
| layout/ | the layout script of wt_core, its make rules, the extraction copy with selft=0, rules.py, plot.py |
| signoff/ | sign-off configuration, the copy of the locked limits, pending list |
| tests/ | unit tests, cases/, fixtures/ (reports copied from real runs), faults/ |
| doc/ | datasheet, design review table, design failures, trim step, CPU time, real-number model |
