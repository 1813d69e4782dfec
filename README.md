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

The figures come from `.ci/run` (`make check`, then the README's `make typical` line) on a clean clone of commit 3fa8db5 with an empty HOME, on 2026-12-23 with signoff 1.6c: 14 min 10 s on 8 cores and 81.6 CPU-minutes (user 79.7, sys 1.9); pinned to 2 cores (`taskset -c 0,1`) on a clean clone of the same commit it took 33 min 8 s and 61.7 CPU-minutes with the same verdicts. signoff/glotch.toml ended in SIGNOFF PASS, with every row of the specification measured and met and the three planted faults caught, and so did signoff/notch_core.toml. signoff/crossings.toml ended in SIGNOFF OPEN: its row loop_stability_crossings is met (52.3 deg at worst, PGA A's common-mode feedback at ff, 1.71 V, 85 C with low res and cap), and its row blocker_rejection_crossings, the 200 mVpp blocker at 12 MHz at ss, 1.71 V, 85 C with low res and cap, gives 13.6 dB against 15 dB and is listed in signoff/pending. The stretch row notch_rejection_stretch (24.4 dB against 25 dB at ff_cold, 24.997 dB at tt) gates nothing. The corners are tt, ss_hot (ss, 1.71 V, 85 C), ss_cold (ss, 1.71 V, -20 C) and ff_cold (ff, 1.89 V, -20 C), and each figure is the worst over the corners the row names; mismatch rows run at tt.

Every channel bench simulates the notch core from its drawn layout: `make layout` draws build/layout/notch_core.gds, `signoff extract` extracts it (capacitance only) and glotch/merge.py merges each transistor's parallel fingers into one instance, which the benches place through the cell's `extracted` key. The op-amps, the bias and Gm DAC and the test mux are still schematics, which is why signoff marks the rows "on the schematic". The notch core alone is 124,388 um2 with 5,675 fF of extracted wiring; its own configuration, signoff/notch_core.toml, holds its DRC, LVS, Magic's finger-by-finger extraction and the core_rejection row. signoff/crossings.toml keeps two cases at the crossings of the ranges as rows: the channel bench at two hot crossings with low res and cap, where the 200 mVpp blocker at 12 MHz is still short of its 15 dB on slow transistors (listed in signoff/pending), and the stability bench at 85 C with low res and cap, on slow and on fast transistors at 1.71 V and on fast transistors at 1.89 V. The table below is the datasheet's (doc/datasheet.md), written by `make datasheet` from the recorded sign-off.

<!-- datasheet table: written by make datasheet -->
From the recorded sign-off run (signoff run signoff/glotch.toml on commit 3fa8db5, recorded 2026-12-23 12:31 UTC; .ci/run on a clean clone with an empty HOME, SIGNOFF PASS), as in doc/datasheet.md.

| Row | Parameter | Limit | Typical | Worst | Worst at | Status | Source |
|---|---|---|---|---|---|---|---|
| `gain_step` | Worst error of a step between adjacent gain codes at 1 MHz, untrimmed | ≤ 0.3 dB | 0.01952 dB | 0.02713 dB | ss_hot | met | transistors, notch core extracted |
| `gain_step_mismatch` | Worst gain-step error at 1 MHz under mismatch | ≤ 0.3 dB | 0.02812 dB | 0.02812 dB | tt sample 1 | met | transistors, notch core extracted |
| `notch_rejection` | 20 MHz tone, notch enabled against bypassed, at the best code | ≥ 15 dB | 25 dB | 24.39 dB | ff_cold | met | transistors, notch core extracted |
| `notch_rejection_mismatch` | 20 MHz notch rejection at the best code under mismatch | ≥ 15 dB | 21.1 dB | 21.1 dB | tt sample 9 | met | transistors, notch core extracted |
| `notch_rejection_stretch` | 20 MHz notch rejection, stretch goal | ≥ 25 dB (stretch) | 25 dB | 24.39 dB | ff_cold | missed (stretch) | transistors, notch core extracted |
| `notch_tuning` | Worst distance from any frequency in 12 to 30 MHz to the nearest notch centre over all codes | ≤ 3 % | 0.9448 % | 1.05 % | ss_hot | met | transistors, notch core extracted |
| `notch_ring` | Decay of the notch resonator's ring after a kick, enabled and bypassed | ≥ 20 dB | 32.33 dB | 28.7 dB | ss_hot | met | transistors, notch core extracted |
| `im3` | IM3 with two 200 mVpp output tones at 1.0 and 1.2 MHz | ≤ -50 dBc | -115.5 dBc | -107.6 dBc | ss_cold, GAIN 24 | met | transistors, notch core extracted |
| `im3_stretch` | IM3 at 0 and 24 dB gain, stretch goal | ≤ -60 dBc (stretch) | -115.5 dBc | -107.6 dBc | ss_cold, GAIN 24 | met (stretch) | transistors, notch core extracted |
| `noise` | Input-referred noise density at 1 MHz and maximum gain, from .noise | ≤ 40 nV/rtHz | 27.48 nV/rtHz | 32.53 nV/rtHz | ss_hot | met | transistors, notch core extracted |
| `supply_current` | Supply current in the highest-current setting, at tt only | ≤ 9 mA | 6.021 mA | 6.021 mA | tt | met | transistors, notch core extracted |
| `loop_stability` | Worst phase margin of every differential and common-mode feedback loop, in circuit | ≥ 45 deg | 57.1 deg | 51.68 deg | ss_cold | met | transistors, notch core extracted |
| `power_up` | Settling of every output and common-mode node after the supply ramp | ≤ 20 us | 9.802 us | 9.809 us | ff_cold | met | transistors, notch core extracted |
| `channel_typical` | Whole channel: 20 MHz blocker against 1 MHz wanted, notch at its best code against bypassed, at tt only | ≥ 15 dB | 24.51 dB | 24.51 dB | tt | met | transistors, notch core extracted |
| `channel` | Whole channel at every corner: 20 MHz blocker against 1 MHz wanted, notch on against bypassed | ≥ 15 dB | 24.51 dB | 22 dB | ff_cold | met | transistors, notch core extracted |
| `testmode_code` | Sequencer's C2 code of least output against the model's, with a 20 MHz looped tone | ≤ 1 codes | 0 codes | 0 codes | tt | met | transistors (extracted core) against the model |
| `model_f0` | Model's notch frequency against the extracted notch core at three spread codes | ≤ 3 % | 0.08955 % | 0.1165 % | ss_hot | met | model against the extracted core |
| `sequencer_bench` | Failed checks of the self-checking bench against the reference model | ≤ 0 | 0 | 0 | tt | met | RTL in Icarus |
| `sequencer_reset` | Outputs still unknown after reset | ≤ 0 | 0 | 0 | tt | met | RTL in Icarus |
| `sequencer_period` | Clock period that the flow closes | ≤ 20 ns | 20 ns | 20 ns | tt | met | routed layout (OpenROAD, slow and fast Liberty) |
| `sequencer_derate` | On-chip variation derate, early and late | ≥ 5 % | 5 % | 5 % | tt | met | routed layout (OpenROAD, slow and fast Liberty) |
| `sequencer_setup_slack` | Worst setup slack of the routed sequencer at the slow and fast corners | ≥ 0 ns | 7.967 ns | 7.967 ns | tt | met | routed layout (OpenROAD, slow and fast Liberty) |
| `sequencer_hold_slack` | Worst hold slack of the routed sequencer at the slow and fast corners | ≥ 0 ns | 0.2073 ns | 0.2073 ns | tt | met | routed layout (OpenROAD, slow and fast Liberty) |
| `sequencer_route` | Detailed-route and antenna violations of the routed sequencer | ≤ 0 | 0 | 0 | tt | met | routed layout (OpenROAD, slow and fast Liberty) |
| `notch_passband_loss` | Loss at 10 MHz with the notch enabled at its 20 MHz code, against bypassed | ≤ 1.5 dB | 0.5811 dB | 1.171 dB | ss_hot | met | transistors, notch core extracted |
| `channel_bandwidth` | -3 dB bandwidth of the channel at GAIN 0, notch bypassed, at tt only | 9.5 to 10.5 MHz | 9.968 MHz | 9.968 MHz | tt | met | transistors, notch core extracted |
| `power_up_mismatch` | Settling after the supply ramp over mismatch samples, because a false state that only some parts reach is a yield loss | ≤ 20 us | 9.855 us | 9.855 us | tt sample 8 | met | transistors, notch core extracted |
| `blocker_rejection` | Transient rejection of a 200 mVpp differential blocker at the input, at 12 and 20 MHz, GAIN 24, notch at the code its bench's search picks for each: the best small-signal code on the two C2 codes whose centres at NOTCH 16 lie nearest the blocker, not the best of all codes | ≥ 15 dB | 20.46 dB | 16.11 dB | ff_cold | met | transistors, notch core extracted |
| `gain_droop` | Extra fall from 1 to 10 MHz at any gain code, against GAIN 0 | ≤ 1 dB | 0.01652 dB | 0.3255 dB | ss_hot | met | transistors, notch core extracted |

channel_bandwidth is judged at tt alone. Untrimmed, the -3 dB point at GAIN 0 follows the res and cap corners: the gain_steps bench printed 7.53 MHz at ss_hot, 7.91 MHz at ss_cold, 9.97 MHz at tt and 13.56 MHz at ff_cold in the CI run of commit 3fa8db5.

Open rows:

| Row | Reason |
|---|---|
| `notch_rejection_stretch` | missed in the recorded run, worst 24.387 dB at ff_cold against ≥ 25 dB (stretch) |

Outside the rows: at ff_cold and GAIN 24 the 200 mVpp blocker at 12 MHz fails 15 dB at the code of most small-signal rejection, NOTCH 9, CBANK 12 (12.7 dB in a hand run of commit 3fa8db5, design notes, “Notch codes away from their search”). blocker_rejection takes the code that its bench's search picks, the best of the two C2 codes whose centres at NOTCH 16 lie nearest the blocker (NOTCH 11, CBANK 14 at ff_cold in the CI run of commit 3fa8db5), and holds there.
<!-- end of datasheet table -->

The project rows (notch_passband_loss, channel_bandwidth, power_up_mismatch, blocker_rejection, gain_droop) come from the reviews of the plan and of the first cut. Four planted faults are caught by the checks that they aim at: a Gm DAC pass switch gated from the wrong net fails notch_rejection, one PGA A feedback resistor drawn at a tenth of its length fails gain_step (and moves the model's gain steps), a strobe edge detector on the wrong edge fails the sequencer's bench, and two C2 bits swapped in the layout script fail LVS of the notch core. The crossings of the ranges, the model's agreement with the transistors and each bench's share of the CI time are in doc/design_notes.md.

## Use

On a fresh machine with the tools below:

```
make typical GAIN=24 NOTCH=19 CBANK=5   # the whole channel at tt: gain at 1 MHz, 20 MHz rejection, supply current
make check                              # the test command: pytest, then signoff on every configuration
```

`make typical` draws and extracts the notch core first, refuses a code out of range (GAIN and NOTCH 0 to 31, CBANK 0 to 15) or a value that is not a whole number before it simulates anything, and prints which netlist of the core it used. `make testmode` runs the production test sequence on transistors at tt. `make notch-layout` draws the notch core (build/layout/notch_core.gds), renders doc/notch_core_layout.png and signs the core off on its own; the layout script prints the resistance of the trap's and the bank's paths. `make merge-check` compares the merged extraction with Magic's finger-by-finger one at tt and ss_hot, and `make extractions` reruns notch and channel at ss_hot and ff_cold on the core extracted with wire resistance, and notch, channel and tuning on the core extracted in the kit's high-capacitance style. `make sequencer-flow` takes the sequencer through the stock OpenROAD flow in build/sequencer_flow. `make corners` runs the channel bench at the four corners, `make mc` over ten fixed-seed mismatch samples at tt, and `make crossings` each block's shortest bench at the crossings of the ranges. `make model` runs the model's long sweeps at the four corners and the desense case on transistors at tt, and records them in doc/model. `make record` copies the last whole sign-off's table into doc/records/signoff, and `make datasheet` writes doc/datasheet.md, its plots and the README's table from that record and doc/model. None of these is part of CI.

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
| BYPASS | in | 1 disconnects the notch, clamps its nodes and turns its Gm cells down to a keep-alive current (one of the 12 to 43 units of its DAC output) |
| LOOPBACK | in | 1 feeds TIN to the channel instead of INP/INN |
| ATSEL[1:0] | in | 0 off, 1 biquad out, 2 notch node, 3 PGA A out |

The sequencer adds CLK (up to 50 MHz), RST_N, TEST_EN and STROBE, and takes over CBANK, LOOPBACK and BYPASS while TEST_EN is high. The datasheet's Pins section gives STROBE's timing against CLK and TEST_EN and the conditions of the production test.

## Layout of the project

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit per block; `glotch.spice` is the top |
| `rtl/`, `tb/` | the test sequencer and its Icarus benches |
| `flow/` | the sequencer's OpenROAD flow script, its configuration and SDC |
| `benches/` | ngspice decks, the channel fixture, the sequencer bench script and the configurations of the runs kept out of CI |
| `glotch/` | the channel model (model.py), its block runs (blocks.py), measurement code, the benches that search codes, the merge of the core's extraction, and the generators of the records and the datasheet (Python) |
| `layout/` | the notch core's klayout.db script and the command that renders its picture |
| `signoff/` | the sign-off configurations (channel, notch core and the crossings kept as a row), the locked limits and the pending list |
| `doc/` | datasheet and its plots, design review table, design notes, the model's recorded sweeps (`doc/model`) and the recorded sign-off table (`doc/records`) |
| `tests/` | pytest tests of the model, the measurement, merge, bench and datasheet code; `tests/faults/` holds the planted faults |
