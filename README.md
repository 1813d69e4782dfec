# Glotch

Glotch is the receive baseband channel of a W-band FMCW radar sensor on SKY130 at 1.8 V. It filters the mixer's differential beat signal to a 10 MHz channel, removes one close-in blocker such as transmitter leakage with a tunable Gm-C gyrator notch, and amplifies by 0 to 31 dB in 1 dB steps. The supply range is 1.71 to 1.89 V and the temperature range is -20 to 85 C. A small SystemVerilog sequencer runs the production test of the notch through the loopback path.

```
 INP/INN ──R1──┐
 TIN_P/N ──R1──┴─[loopback select at node X]─[biquad 10 MHz]──Ra──●──Rb──[PGA A 0/8/16/24 dB]──[PGA B 0..7 dB]── OUTP/OUTN
                                                                   │ notch node, damping RC to VCM
                                              [notch core: bypass, C3 = 2 pF, Gm1, Gm2, C2 bank]
                                                                   │ Gm tail current
 IREF ──[bias and Gm DAC]── op-amp bias, VCM          ATP/ATN ◄─[followers]◄─[test mux]◄─ biquad out, notch node, PGA A out
 CLK, RST_N, TEST_EN, STROBE ──[sequencer]── CBANK, LOOPBACK, BYPASS while TEST_EN is high
```

## Results

CI_RUN_PARAGRAPH

Every channel bench simulates the notch core from its drawn layout: signoff extracts build/layout/notch_core.gds (capacitance only) and the benches place that netlist. The op-amps, the bias and Gm DAC and the test mux are still schematics, which is why signoff marks the rows "on the schematic". The notch core alone is 102,750 um2 with 5,479 fF of extracted wiring; its own configuration, signoff/notch_core.toml, holds its DRC, LVS, extraction and the core_rejection row. The table below is the datasheet's (doc/datasheet.md), written by `make datasheet` from the recorded sign-off.

<!-- datasheet table: written by make datasheet -->
<!-- end of datasheet table -->

The project rows (notch_passband_loss, channel_bandwidth, power_up_mismatch, blocker_rejection, gain_droop) come from the reviews of the plan and of the first cut. Four planted faults are caught by the runs that they aim at: a Gm DAC pass switch gated from the wrong net fails notch_rejection, one PGA A feedback resistor drawn at a tenth of its length fails gain_step (and moves the model's gain steps), a strobe edge detector on the wrong edge fails the sequencer's bench, and two C2 bits swapped in the layout script fail LVS of the notch core. The crossings of the ranges, the model's agreement with the transistors and each bench's share of the CI time are in doc/design_notes.md.

## Use

On a fresh machine with the tools below:

```
make typical GAIN=24 NOTCH=19 CBANK=5   # the whole channel at tt: gain at 1 MHz, 20 MHz rejection, supply current
make check                              # the test command: pytest, then signoff on every configuration
```

`make typical` refuses a code out of range (GAIN and NOTCH 0 to 31, CBANK 0 to 15) or a value that is not a whole number before it simulates anything. `make testmode` runs the production test sequence on transistors at tt. `make notch-layout` draws the notch core (build/layout/notch_core.gds), renders doc/notch_core_layout.png and signs the core off on its own. `make sequencer-flow` takes the sequencer through the stock OpenROAD flow in build/sequencer_flow. `make corners` runs the channel bench at the four corners, `make mc` over ten fixed-seed mismatch samples at tt, and `make crossings` each block's shortest bench at the crossings of the ranges. `make model` runs the model's long sweeps at the four corners and the desense case on transistors at tt, and records them in doc/model. `make record` copies the last whole sign-off's table into doc/records/signoff, and `make datasheet` writes doc/datasheet.md, its plots and the README's table from that record and doc/model. None of these is part of CI.

### Tools

The project needs `signoff` (the sign-off command installed on this machine), ngspice with its shared library libngspice.so, Icarus Verilog, Magic, Netgen, KLayout with a Python that imports `klayout.db` (`$PYTHON_EXE`, by default /opt/eda/bin/python3), OpenROAD-flow-scripts under `$FLOW_HOME` with Yosys and OpenROAD, Python 3.11 or later with pip, and the SKY130 kit under `$PDK_ROOT`. `make check` installs the Python packages it imports (numpy, scipy, matplotlib, pytest). Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which `make check` prints first.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V |
| INP, INN | in | beat signal, DC-coupled, common mode 0.8 to 1.0 V, source up to 200 ohm per side |
| TIN_P, TIN_N | in | loopback tone from the tester |
| OUTP, OUTN | out | common mode VCM, load 2 pF per side and 20 kohm differential |
| ATP, ATN | out | analog test output through followers, 10 pF per side, read differentially |
| IREF | in | 10 uA sourced into the pin |
| GAIN[4:0] | in | gain in dB (GAIN[4:3] to PGA A, GAIN[2:0] to PGA B) |
| NOTCH[4:0] | in | Gm DAC code, higher code gives higher f0 |
| CBANK[3:0] | in | C2 code, higher code gives lower f0 |
| BYPASS | in | 1 disconnects the notch, clamps its nodes and turns its Gm cells off |
| LOOPBACK | in | 1 feeds TIN to the channel instead of INP/INN |
| ATSEL[1:0] | in | 0 off, 1 biquad out, 2 notch node, 3 PGA A out |

The sequencer adds CLK (up to 50 MHz), RST_N, TEST_EN and STROBE, and takes over CBANK, LOOPBACK and BYPASS while TEST_EN is high.

## Layout of the project

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit per block; `glotch.spice` is the top |
| `rtl/`, `tb/` | the test sequencer and its Icarus benches |
| `flow/` | the sequencer's OpenROAD flow script, its configuration and SDC |
| `benches/` | ngspice decks, the channel fixture and the sequencer bench script |
| `glotch/` | the channel model (model.py), its block runs (blocks.py), measurement code, the benches that search codes, and the generators of the records and the datasheet (Python) |
| `layout/` | the notch core's klayout.db script and the command that renders its picture |
| `signoff/` | the sign-off configurations (channel and notch core), the locked limits and the pending list |
| `doc/` | datasheet and its plots, design review table, design notes, the model's recorded sweeps (`doc/model`) and the recorded sign-off table (`doc/records`) |
| `tests/` | pytest tests of the model, the measurement, bench and datasheet code; `tests/faults/` holds the planted faults |
