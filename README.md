# waver-trim

waver-trim is a 0.55 V current-summation bandgap reference for IHP SG13G2 with no amplifier, for the ADC and regulator references of a battery-powered chip on a 1.2 V supply. A weak-inversion PTAT current I1 is mirrored into a diode-connected npn13G2, which gives the CTAT voltage VE, and into the output node. Two rhigh resistors sum the PTAT current with the current that VE drives through R2, so VREF = R1/(R1+R2)·(VE + I4·R2). A 3-bit code adds or removes k − 4 equal PTAT steps at the output to trim the temperature coefficient.

```
                              vdd
        +-----------+-----------+-----------+-----------+
        |           |           |           |           |
    wt_startup --> wt_ptat <--> wt_bias     |           |
      pg, ng        | pg pc ng nc nc2       |           |
                    +-------> wt_ctat --ve--> wt_out ---+---> vref
                    +-----------------------> wt_tca ---+
                                                ^ add_n[2:0], sub[3:0]
    rst_n, code[2:0] -------> wt_decoder -------+
                              vss
```

The core, wt_core, contains wt_ptat, wt_bias, wt_ctat, wt_out and wt_tca. The top level, waver_trim, contains wt_core, wt_startup and wt_decoder.

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 1.08 to 1.32 V |
| vss | ground | also the substrate |
| vref | output | 0.55 V, about 230 kohm, for a high-impedance load up to 2 pF |
| rst_n | input | active low, forces code 4 while the chip's trim register is not valid |
| code[2:0] | input | trim code k, held static by the chip's trim register |

## Results

Figures from `signoff run signoff/waver_trim.toml`, every row on the schematic (transistors of the kit, decoder as sg13g2 cells), none yet on an extracted layout. Where a row covers several corners, the worst value is given with its corner.

| Row | Limit | Result | Corner |
|---|---|---|---|
| VREF, code 4, 1.2 V, 27 C | 0.50 to 0.60 V | 0.548 V | tt |
| supply current, 1.2 V, 27 C | at most 8 uA | 3.56 uA | tt |
| TC after the two-temperature trim, nominal | at most 50 ppm/C | 14.2 ppm/C | tt |
| TC after the two-temperature trim, nominal, every corner | at most 50 ppm/C | 35.3 ppm/C | fast |
| TC after trim at most 50 ppm/C, 40 mismatch samples, 1.08 V | at least 36 of 40 | 40 of 40 | slow |
| start-up, 40 mismatch samples, 1.08 V, -10 C | every sample | 40 of 40 | slow |
| VREF, 40 mismatch samples, code 4, 1.08 V, -10 C | 0.5225 to 0.5775 V | 0.5408 to 0.5529 V | slow |
| line regulation, 1.08 to 1.32 V, 27 C, codes 4 and 7 | at most 1500 ppm/V | 409 ppm/V | fast |
| settling after a 10 us ramp to 1.08 V, -10 and 90 C | at most 100 us | 51.2 us | slow, 90 C |
| drain of MN2 at 90 C (own row) | at least 125 mV | 166 mV | slow |
| PSRR at 100 kHz, 2 pF (stretch) | at least 40 dB | 41.3 dB | slow |

At the typical corner alone, `make` prints the following (nominal sample, schematic).

| Figure | tt |
|---|---|
| VREF, code 4, 1.2 V, 27 C | 0.548 V |
| supply current | 3.56 uA |
| drain of MN1 and MN2, 27 C | 184 mV and 129 mV |
| line regulation, code 4 and code 7 | 304 and 28 ppm/V |
| settling after a 10 us ramp to 1.08 V, -10 and 90 C | 25.0 and 50.5 us |
| TC at code 4, and after the two-temperature trim (code 5) | 21.2 and 14.2 ppm/C |
| trim step at 27 C | 6.1 to 6.4 mV |
| PSRR at 100 kHz, 2 pF | 43.8 dB |
| kick and settling to 0.1 % after a code change, codes 4, 0 and 7 | 0.45 mV and 1.77 us |

Rows not met or not built yet are listed in signoff/pending with their reasons.

## Use

The project needs the `signoff` command, the project's tested sign-off tool, on the PATH, with ngspice 45, Yosys (with read_slang) and the ihp-sg13g2 kit under $PDK_ROOT. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

```
make        # synthesise the decoder and run every bench of the whole circuit at typical
make test   # unit tests, then signoff run signoff/waver_trim.toml
```

The drawn core (wt_core) has a configuration of its own, signoff/wt_core.toml: DRC, LVS and its VREF at code 4 on the extracted netlist at the three corners. KLayout and Magic are needed too.

```
make layout         # build/layout/wt_core.gds (layout/wt_core.py) and the extraction with selft=0
make layout-rules   # LU.b and the wide-metal spacing rules, measured by layout/rules.py
make core-signoff   # signoff run signoff/wt_core.toml
make doc/layout.png # the picture of the layout (layout/plot.py)
```

Every bench of signoff/waver_trim.toml simulates the extracted core, build/layout/wt_core.extracted.spice: Magic's netlist with selft=0 added to the npn13G2 and the nets inside the blocks named as in the schematic (xptat.d1), so that probes such as v(xdut.xcore.xptat.d1) work on both views.

`make step-mc` repeats the Monte Carlo that chose the trim step. The Python measurement code needs numpy and scipy, and the tests pytest.

## Repository

| Folder | Contents |
|---|---|
| ip/ | one SPICE subcircuit per block, wt_core.sp and waver_trim.sp |
| logic/ | wt_decoder.sv, its synthesis script and the SPICE writer for its netlist |
| benches/ | ngspice decks and command benches |
| measure/ | box TC, line regulation, settling, code-change kick, two-temperature trim |
| layout/ | the layout script of wt_core, its make rules, the extraction copy with selft=0, rules.py, plot.py |
| signoff/ | sign-off configuration, the copy of the locked limits, pending list |
| tests/ | unit tests, cases/, faults/ |
| doc/ | design review table, design failures, trim step, CPU time |
