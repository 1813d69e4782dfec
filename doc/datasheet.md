<!-- Written by make datasheet (glotch/datasheet.py). Edit its sources, not this file. -->

# Glotch datasheet

Glotch is the receive baseband channel of a W-band FMCW radar sensor, built on SKY130 at 1.8 V. It takes the mixer's differential beat signal, limits it to a 10 MHz channel with an active-RC biquad, removes one close-in blocker (transmitter leakage) with a tunable Gm-C gyrator notch, and amplifies it by 0 to 31 dB in 1 dB steps. Every signal is fully differential around VCM, which is half the supply. A loopback input, an analog test output and a small sequencer let the tester find each part's notch code. The notch code does not track temperature or supply. A code found at one temperature fails the 20 MHz rejection at the ends of the temperature range, so the code is found again at the operating temperature (design notes, “Notch codes away from their search”).

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V |
| INP, INN | in | beat signal, DC-coupled, common mode 0.8 to 1.0 V, source at most 200 Ω per side |
| TIN_P, TIN_N | in | loopback tone from the tester, same levels as INP and INN |
| OUTP, OUTN | out | common mode VCM, load 2 pF per side and 20 kΩ differential |
| ATP, ATN | out | analog test output through followers, load 10 pF per side |
| IREF | in | 10 µA sourced into the pin |
| GAIN[4:0] | in | gain in dB |
| NOTCH[4:0] | in | Gm DAC code |
| CBANK[3:0] | in | C2 code, a higher code gives a lower notch centre |
| BYPASS | in | 1 disconnects the notch, clamps it and turns its Gm cells down to a keep-alive current (one of the 12 to 43 units of each DAC output) |
| LOOPBACK | in | 1 feeds TIN_P and TIN_N to the channel in place of INP and INN |
| ATSEL[1:0] | in | test output: 0 off, 1 biquad output, 2 notch node, 3 PGA A output |

Control pins take 1.8 V CMOS levels. The test sequencer adds the pins below, and while TEST_EN is high it drives CBANK, LOOPBACK and BYPASS itself.

| Pin | Direction | Description |
|---|---|---|
| CLK | in | clock, at most 50 MHz |
| RST_N | in | reset, active low |
| TEST_EN | in | 1 hands CBANK, LOOPBACK and BYPASS to the sequencer |
| STROBE | in | each rising edge steps CBANK by one code. It is sampled on CLK through a two-stage synchroniser, so it is held high and low for more than one CLK period each, and its first rise comes more than one CLK period after TEST_EN rises (STROBE already high at the first CLK edge that sees TEST_EN high is not taken for a rise). CBANK steps two to three CLK periods after each rise |
| DONE | out | 1 once the sweep has passed CBANK 15 |

The production test, as the testmode bench runs it: GAIN 8, NOTCH 17, a 20 MHz tone of 100 mVpp differential on TIN_P and TIN_N, CLK at 50 MHz, and a strobe every 0.5 µs (100 ns high), so that each C2 code is held 0.5 µs and OUTP and OUTN are read over its last 0.2 µs. The C2 code of least output is the sequencer's code. Adjacent C2 codes lie 3 to 23 % apart in notch centre (NOTCH 17 at tt, doc/model/notch_map.csv), so with TEST_EN low, LOOPBACK 1 and that code on CBANK, the NOTCH code is then stepped about 17 to the least output.

## Operating conditions

The supply range is 1.71 to 1.89 V and the temperature range is -20 to 85 C. Each row is judged at the corners below unless it names fewer, and the mismatch rows run at tt.

| Corner | Process | VDD (V) | Temperature (C) | Resistors | Capacitors |
|---|---|---|---|---|---|
| tt | tt | 1.8 | 27 | typical | typical |
| ss_hot | ss | 1.71 | 85 | high | high |
| ss_cold | ss | 1.71 | -20 | high | high |
| ff_cold | ff | 1.89 | -20 | low | low |

## Specification

The figures come from the recorded sign-off run (signoff run signoff/glotch.toml on commit 3fa8db5, recorded 2026-12-23 12:31 UTC; .ci/run on a clean clone with an empty HOME, SIGNOFF PASS). The typical figure is the worst at tt, which for a mismatch row is the worst of its samples and for a row set at several codes the worst of those. Sign-off marks its rows "on the schematic", but every channel bench places the netlist extracted from the layout of the notch core and keeps the other cells as schematics.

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

## Open rows

| Row | Reason |
|---|---|
| `notch_rejection_stretch` | missed in the recorded run, worst 24.387 dB at ff_cold against ≥ 25 dB (stretch) |

Outside the rows: at ff_cold and GAIN 24 the 200 mVpp blocker at 12 MHz fails 15 dB at the code of most small-signal rejection, NOTCH 9, CBANK 12 (12.7 dB in a hand run of commit 3fa8db5, design notes, “Notch codes away from their search”). blocker_rejection takes the code that its bench's search picks, the best of the two C2 codes whose centres at NOTCH 16 lie nearest the blocker (NOTCH 11, CBANK 14 at ff_cold in the CI run of commit 3fa8db5), and holds there.

## Model

The behavioural model takes its parameters from block runs of the transistors at each corner (the extracted notch core's admittances at every code, the Gm cells' large-signal transfer, the drawn passives and the op-amps' open-loop gain and noise). Its results below come from “Written by make model (glotch/record.py) from the model's block runs, not edited. run: make model on commit 9154103, 2026-12-23 10:33 UTC; signoff sim benches/extended.toml model_sweeps at tt, ss_hot, ss_cold, ff_cold and desense at tt” and “Written by make model (glotch/record.py) from the model's block runs and the desense bench on transistors, not edited. run: make model on commit 9154103, 2026-12-23 10:33 UTC; signoff sim benches/extended.toml model_sweeps at tt, ss_hot, ss_cold, ff_cold and desense at tt”.

![Gain against frequency at every GAIN code at tt, notch bypassed.](plots/gain_response.png)

*Figure 1. Gain against frequency at every GAIN code at tt, notch bypassed. From `doc/model/gain_response.csv`.*

![Response at the notch node for every CBANK code at NOTCH 16 and tt, enabled against bypassed.](plots/notch_response.png)

*Figure 2. Response at the notch node for every CBANK code at NOTCH 16 and tt, enabled against bypassed. From `doc/model/notch_response.csv`.*

![Notch centre of every code at tt, one line for each CBANK, with the 12 to 30 MHz band marked.](plots/notch_map.png)

*Figure 3. Notch centre of every code at tt, one line for each CBANK, with the 12 to 30 MHz band marked. From `doc/model/notch_map.csv`.*

The span of the notch centres over every code at each corner, from `doc/model/notch_map.csv`:

| Corner | Codes | Lowest centre (MHz) | Highest centre (MHz) |
|---|---|---|---|
| tt | 512 | 5.27 | 40.6 |
| ss_hot | 512 | 3.97 | 31 |
| ss_cold | 512 | 5.91 | 47.9 |
| ff_cold | 512 | 6.87 | 52.8 |

![Input-referred noise density at GAIN 31 and tt, in total and from each block.](plots/noise.png)

*Figure 4. Input-referred noise density at GAIN 31 and tt, in total and from each block. From `doc/model/noise.csv`.*

Third-order product of the notch's Gm cells against each of two equal tones near 20 MHz, with the notch at its best code for 20 MHz, in dBc, against the level of each tone at the input (differential), from `doc/model/im3.csv`:

| Level (mVpp) | tt, GAIN 24 | ss_hot, GAIN 24 | ss_cold, GAIN 24 | ff_cold, GAIN 24 |
|---|---|---|---|---|
| 20 | -108.1 | -119 | -125 | -94.6 |
| 50 | -92.18 | -103.1 | -109.1 | -78.69 |
| 100 | -80.14 | -91.09 | -97.03 | -66.64 |
| 200 | -68.09 | -79.04 | -84.99 | -54.6 |
| 400 | -56.05 | -67 | -72.95 | -42.56 |
| 800 | -44.01 | -54.96 | -60.9 | -30.52 |

The desense case: a 1 MHz wanted tone of 20 mVpp and a 20 MHz leakage tone 20 dB above it at the input, GAIN 24, the notch at its best code for 20 MHz, enabled (on) and bypassed (off). The levels are at the output, in dBV of the differential peak, and the margin is the wanted tone's over the leakage. The transistor rows are the channel with the extracted core. From `doc/model/desense.csv`:

| Source | Corner | Notch | Wanted (dBV) | Leakage (dBV) | Margin (dB) |
|---|---|---|---|---|---|
| model | tt | on | -16.03 | -38.36 | 22.34 |
| model | tt | off | -16.02 | -14.22 | -1.8 |
| model | ss_hot | on | -16.04 | -52.19 | 36.15 |
| model | ss_hot | off | -16.03 | -21.94 | 5.909 |
| model | ss_cold | on | -16.03 | -46.73 | 30.7 |
| model | ss_cold | off | -16.02 | -19.52 | 3.5 |
| model | ff_cold | on | -16.02 | -31.68 | 15.66 |
| model | ff_cold | off | -16.02 | -7.281 | -8.74 |
| transistors | tt | on | -16.45 | -37.86 | 21.41 |
| transistors | tt | off | -16.45 | -13.35 | -3.099 |

## Layout

![Notch core layout](notch_core_layout.png)

*The notch core as drawn. Only the core is drawn, and the other cells are schematics.*

## Sources

This file and its plots are written by `make datasheet` from `doc/records/signoff/table.md`, `doc/records/signoff/values.csv`, `doc/records/signoff/run.txt`, `signoff/glotch.toml` with the limits it includes, `signoff/pending`, `cells/glotch.spice`, `rtl/glotch_seq.sv` and the model's results in `doc/model`.
