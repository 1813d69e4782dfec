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

The figures come from `.ci/run` (`make check`, then `signoff run` on each configuration) on a clean clone of commit f99f8c1 with an empty HOME, on 2026-12-22 with signoff 1.6c: 19 min 5 s on 8 cores and 134.2 CPU-minutes (user 129.0, sys 5.2). The same run on commit 49979d0 gave the same value for every row (19 min 41 s, 135.6 CPU-minutes). signoff/glotch.toml ended in SIGNOFF OPEN and signoff/notch_core.toml in SIGNOFF PASS. The corners are tt, ss_hot (ss, 1.71 V, 85 C), ss_cold (ss, 1.71 V, -20 C) and ff_cold (ff, 1.89 V, -20 C), and each figure is the worst over the corners the row names; mismatch rows run at tt.

Every channel bench simulates the notch core from its drawn layout: signoff extracts build/layout/notch_core.gds (capacitance only) and the benches place that netlist. The op-amps, the bias and Gm DAC and the test mux are still schematics, which is why signoff marks the rows "met on the schematic". The notch core alone is 102,750 um2 with 5,479 fF of extracted wiring; its own row, core_rejection (20 MHz rejection in the notch fixture, at least 15 dB), is 21.8 dB at ss_hot, with zero DRC errors (KLayout and Magic) and an LVS match. Open rows are listed with their reasons in `signoff/pending`.

| row | limit | figure | worst at | status |
|---|---|---|---|---|
| channel_typical | >= 15 dB | 24.5 dB | tt | met, extracted core |
| channel | >= 15 dB | 22.6 dB | ff_cold | met, extracted core |
| gain_step | <= 0.3 dB | 0.021 dB | ss_cold | met, extracted core |
| gain_step_mismatch (20 samples) | <= 0.3 dB | 0.024 dB | tt, sample 18 | met, extracted core |
| notch_rejection | >= 15 dB | 24.8 dB | ss_hot | met, extracted core |
| notch_rejection_mismatch (10 samples) | >= 15 dB | 20.9 dB | tt, sample 8 | met, extracted core |
| notch_rejection_stretch | >= 25 dB | 24.8 dB | ss_hot | missed by 0.2 dB (tt 24.8, ff_cold 24.9, ss_cold 31.5); gates nothing |
| notch_tuning | <= 3 % | 1.07 % | ss_hot | met, extracted core |
| notch_ring | >= 20 dB | 21.0 dB | tt | met, extracted core |
| im3 (GAIN 0 and 24) | <= -50 dBc | -107.5 dBc | ss_cold, GAIN 24 | met, extracted core |
| im3_stretch | <= -60 dBc | -107.5 dBc | ss_cold, GAIN 24 | met |
| noise | <= 40 nV/rtHz | 32.5 nV/rtHz | ss_hot | met, extracted core |
| supply_current | <= 9 mA | 5.33 mA | tt | met |
| loop_stability | >= 45 deg | 50.4 deg | ss_cold | met: every op-amp loop and each Gm cell's common-mode loop |
| power_up | <= 20 us | 9.80 us | ff_cold | met |
| testmode_code | <= 1 code | least-output code 3 at tt (1, 4 and 6 at ss_hot, ss_cold, ff_cold) | all | open: the model's code is not built |
| model_f0 | <= 3 % | none | | open: the model is not built |
| sequencer_bench | 0 failures | 0 | Icarus | met |
| sequencer_reset | 0 unknown outputs | 0 | Icarus | met |
| sequencer_period, _derate, _setup_slack, _hold_slack, _route | | none | | open: the flow is not built |
| notch_passband_loss (project row) | <= 1.5 dB | 1.16 dB | ss_hot | met |
| gain_droop (project row) | <= 1 dB | 0.27 dB | ss_hot | met |
| channel_bandwidth (project row, tt) | 9.5 to 10.5 MHz | 9.96 MHz | tt | met (7.5 MHz at ss_hot to 13.6 MHz at ff_cold, an untrimmed RC) |
| power_up_mismatch (project row, 10 samples) | <= 20 us | 9.86 us | tt, sample 8 | met |
| blocker_rejection (project row) | >= 15 dB | 15.4 dB | ff_cold, 12 MHz | met (20 MHz: 22.6 dB at ff_cold) |

The project rows come from the reviews of the plan and of the first cut: the enabled notch must leave the top of the channel alone, PGA A must not narrow the channel at high gain, the channel is centred at 10 MHz, every part must start up into its working state under mismatch too, and the notch must hold against a 200 mVpp blocker at the input. Two planted faults are caught: a Gm DAC pass switch gated from the wrong net fails notch_rejection (signoff/glotch.toml), and two C2 bits swapped in the layout script fail LVS (signoff/notch_core.toml). The crossings of the ranges and the input common mode at 0.8 and 1.0 V are recorded in doc/design_notes.md, with each bench's share of the CI time.

## Use

On a fresh machine with the tools below:

```
make typical GAIN=24 NOTCH=19 CBANK=5   # the whole channel at tt: gain at 1 MHz, 20 MHz rejection, supply current
make check                              # the test command: pytest, then signoff on every configuration
```

`make typical` refuses a code out of range (GAIN and NOTCH 0 to 31, CBANK 0 to 15) or a value that is not a whole number before it simulates anything. `make testmode` runs the production test sequence on transistors at tt. `make notch-layout` draws the notch core (build/layout/notch_core.gds), renders doc/notch_core_layout.png and signs the core off on its own. `make corners` runs the channel bench at the four corners, `make mc` over ten fixed-seed mismatch samples at tt, and `make crossings` each block's shortest bench at the crossings of the ranges; none of the three is part of CI. The targets `model` and `datasheet` are not built yet and say so.

### Tools

The project needs `signoff` (the sign-off command installed on this machine), ngspice with its shared library libngspice.so, Icarus Verilog, Magic, Netgen, KLayout with a Python that imports `klayout.db` (`$PYTHON_EXE`, by default /opt/eda/bin/python3), Python 3 with pip, and the SKY130 kit under `$PDK_ROOT`. `make check` installs the Python packages it imports (numpy, pytest). Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which `make check` prints first.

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
| `benches/` | ngspice decks, the channel fixture and the sequencer bench script |
| `glotch/` | measurement code and the benches that search codes (Python) |
| `layout/` | the notch core's klayout.db script and the command that renders its picture |
| `signoff/` | the sign-off configurations (channel and notch core), the locked limits and the pending list |
| `doc/` | design review table and design notes |
| `tests/` | pytest tests of the measurement and bench code; `tests/faults/` holds the planted faults |
