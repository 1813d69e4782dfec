# Design notes

Failures met while building the channel, each with its cause and the fix that went in. The
sections on the first cut come first; the later sections cover the work that closed the corners
and mismatch on DC operating points and drew the notch core.

## Op-amp and gain stages

- **Input pair in triode.** With the nfet cascode gate tied to VCM the pair had 16 mV of drain-source voltage. The cascode gate now comes from a replica of the pair's source, so the pair keeps about 0.2 V at any VCM.
- **Output cascode headroom.** An lvt pfet output device left the pfet cascode too little headroom. The output device is pfet_01v8 at L = 0.18 um, which moves the first-stage output down about 0.45 V.
- **Code 24 peaking.** A single 95 kohm, 5.73 um resistor for PGA A's 24 dB branch carries about 1 pF of poly capacitance. It lagged about 60 degrees at 10 MHz and the code peaked by up to 11 dB. That branch is now a tee (two 14.2 kohm arms and a 3 kohm shunt, all 5.73 um wide), at the cost of a feedback factor of 0.046 instead of 0.059.
- **Common-mode oscillation at power-up.** The CMFB drove the whole first-stage load, whose gate carried about 1.7 pF, a pole near 11 MHz. The load is split into a fixed part and a small CMFB-steered part.
- **Dead state at power-up.** With the fixed load, the outputs could sit at ground with the pair off and the first stage high. A detector on the sensed common mode pulls the first-stage outputs down until the loop takes over.
- **CMFB saturation.** A load-current mismatch saturated the CMFB, with a +30 mV common-mode error and weak loop gain. The steered part was resized.
- **Switch ratio at ss_cold.** Code 16 read 0.12 dB high at ss_cold because its narrow switches had a higher Ron/R. Every switch width was doubled.

## Biquad, loopback and test mux

- **Loopback switch Ron.** With the switch bodies at the rails, body effect gave 45 ohm for a 200 um pair at ss_cold and 0.94 V. The bodies are tied to node X (pfet in its own nwell, nfet in deep nwell) and the pair is 320 um wide.
- **Biquad gain margin.** At the op-amp's default nulling resistor of 700 ohm the biquad's loop gain came back to 0 dB near 1 GHz, where C2 holds the feedback factor near 1, leaving 4.8 dB of gain margin at ss_cold. The biquad uses rz = 300 ohm.
- **Follower headroom.** A 60 um follower with its body at vss left ATP/ATN at about 0.2 V at ss_cold. The follower is body-tied and 120 um wide.

## Notch core and DAC

- **Model bin aborts.** The kit's models stop on a failed parameter check for nfet_01v8 with 1.5 um fingers at L = 1 um, and for pfet_01v8 at W = 4 um, nf = 2, L = 2 um. The DAC uses 3 um nfet fingers and two single fingers for bit 1; every device was checked against the bins at all four corners.
- **Gm CMFB lost control.** The sense devices (W = 1, L = 2 at 5 uA) pulled their tail to about 0 V and the output common mode fell to 0.65 V. The sense devices are W = 2, L = 1 with wider CMFB tails.
- **Mirror error in the fixed loads.** Mirror devices with different finger widths (3 um against 4 um) gave a 20% error. Every device of a mirror uses the same finger width.
- **Gm cells latched at ss_cold on enable.** The tail had about 40 mV of margin, so its current followed the input common mode, and the two cells' common modes formed a positive loop (node A at 1.55 V, node B at 0.73 V). The pair is W = 40, L = 1 with a W = 192 tail and less tail current, which leaves the tail node at 0.22 V at ss_cold and NOTCH 31.
- **Excess-phase pole.** An L = 1.5 um pair put the excess-phase pole at 0.46 GHz. The pair is L = 1 um, which gives up some voltage gain.

## Benches and integration

- **Notch too wide.** With C3 = 10 pF the enabled notch took about 4 dB from the top of the channel at 10 MHz. C3 is 4 pF and the C2 bank was rescaled for the same centres.
- **Slow operating points.** The channel's operating point needs gmin stepping, and at some codes ngspice falls back to a transient operating point, 2 to 20 s each. The cause is in the op-amp: besides the wanted state it has DC solutions with both outputs near ground or near VDD, and a start-up detector hides the low one behind a high-gain node where Newton cycles. A replica-biased first-stage load was tried and fixed the common-mode error, but Newton still failed and the channel landed in the low state at ss_cold, so it was not taken. The benches therefore change codes with `alter` instead of `alterparam` and `reset`, and set each code source's waveform as well as its DC value, because a transient operating point takes the waveform's value at time 0. Raising the Newton iteration limit and disabling gmin stepping failed outright at GAIN = 17. The op-amp's false states remained open then; the later section on operating points closes them.
- **Biquad output common mode.** With itail = 360 uA the biquad's op-amp tail outran its fixed loads and the output common mode sat 32 mV above VCM at tt, so power-up never came within 20 mV of VDD/2. The biquad runs its op-amp at itail = 200 uA, which costs 1.4 nV/rtHz of input noise at tt.
- **Notch too wide for the passband row.** At C3 = 4 pF the enabled notch still took 1.6 dB at 10 MHz at tt, because the damping RC is reactive there, and at 3 pF it took 1.95 dB at ss_hot and 1.72 dB at ss_cold, where PGA A holds its virtual ground less well. C3 is 2 pF, and the C2 bank's unit is 1 pF to keep the centres.
- **Notch centres lost in the roll-off.** At the notch node the biquad's roll-off puts the sweep's deepest point at 120 MHz for most C2 codes, so the centre finder refused them. The benches divide each enabled sweep by a bypassed one.
- **Loop gain read with the input live.** The stability bench first kept the channel fixture's AC input sources, which added to the probe's injection and gave a loop gain of -3 for the biquad. The inputs are held at DC in that bench.
- **Symmetric BYPASS edges.** A BYPASS edge in a perfectly matched channel kicks only the common mode, so the ring bench saw no differential kick at all. The edges are run with a 10 mV differential offset at the input, as a real part has.
- **Slow drift read as a ring.** After the BYPASS edge that disconnects the notch at ss_cold, the notch node drifts by 0.15 mV over a microsecond with no oscillation, and the ring figure read it as a 17 dB decay. The ring measurement takes off the mean over one ring period before it reads the envelope.
- **Operating points that fail in a sequence.** In 2 of 10 mismatch samples one operating point of the notch search ended in "Transient op failed". The code searches now run such a step again in a fresh ngspice process, and fail only if it fails there too. (Later removed with the transient fallback itself.)
- **No operating point under mismatch.** In 3 of 10 mismatch samples of the notch bench, codes next to the 20 MHz code found no operating point: gmin and source stepping failed and the transient operating point either stopped on a timestep too small or crawled for over 20 minutes. The code searches now bound the transient operating point at 2 us. With that bound, 4 of 10 samples still fail and the rejection of one sample moved from 35.6 to 18.2 dB, so the figures under mismatch rest on unsettled operating points. The cause, the op-amp's false states, was closed later (see the section on operating points), and the bound went with the fallback.
- **Retry skipped.** ngspice exits with 1 when the last analysis of a deck fails, and the deck runner treated that as a crash even where a failed operating point was to be retried, so a sweep whose last step failed was never retried. The runner now leaves the exit code to the caller in that case; the caller still fails on any step without a result.
- **Op-amp common mode at ss_cold.** At ss_cold the biquad's and PGA A's outputs sit 44 mV and the channel outputs 23 mV above VDD/2, outside the power-up window. Doubling the CMFB current made it worse (91 mV). Closed later: see the section on the op-amp's common mode.
- **`ac lin 2`.** ngspice gives one point for `ac lin 2 f1 f2`. The benches sweep `lin 10` and take the ends.

## Operating points without a transient fallback

- **Transient operating points.** ngspice falls back to a transient from zero when gmin and source stepping fail, and the end state of that transient depends on its length. Every run now sets `optran 1 1 1 0 0 0`, which keeps Newton, gmin stepping and source stepping and drops the fallback, and a log line "Transient op started" fails the run. The code searches no longer retry a failed step in a fresh process.
- **Source stepping that steps nothing.** The supply, VREF and IREF sources of the channel fixture had only PWL values, so source stepping never ramped them and failed for every op-amp tried. They now carry DC values as well, which made ff_cold converge.
- **Gmin-stepping fold in the op-amp.** With the CMFB diode mirrored 5.5:1, the conductance that gmin stepping puts on the cmfb node became about 20 uA of load current, and the outputs stayed near ground until the path folded near 1 uS. The steered load is now a 1:1 mirror of the CMFB diode.
- **False low state.** The first cut kept a start-up detector on a high-gain node where Newton cycled. The load is now wholly steered by the CMFB, and with the pair off the 10 uA bleeds pull the first stage down, so no second DC state is left and the detector is gone.
- **Offset taken for a false state.** Under mismatch, power_up judged each output alone against VDD/2, and a 24 mV offset at GAIN 24 failed six of ten samples that had started up correctly. Each pair's common mode is now judged against VDD/2 and its difference against its own final value.

## Op-amp common mode and matching

- **CMFB share out of balance.** At ss_cold the steered part of the first-stage load had to give 55 uA where an even CMFB split gave 45 uA, so the outputs sat 44 mV high. The load now has no fixed part: the CMFB pair carries the whole stack current (itail/2 + 10 uA a side), so an even split meets it at every corner. Every output is within 1 mV of VCM at the four corners and within 4.8 mV over 20 mismatch samples.
- **Finger width.** One 80 um finger drew 11 % more than twenty 4 um fingers, because the two fall in different model bins. Every mirror is built from 10 uA fingers of one width and length, with ratios by finger count.
- **Diode drain voltage.** Steered loads at L = 0.5 with 0.42 V across them ran about 16 % below their diode at 0.73 V. Each CMFB diode sits under a copy of the load cascode.
- **Tail channel-length modulation.** An nfet tail at 0.3 V runs about 4 % below its diode even at L = 2. The CMFB pair uses the input pair's finger density, so both tails sit at the same voltage and err alike.
- **Load and cascode headroom.** The pfet loads had 0.34 V against a 0.31 V saturation voltage, and at ss_cold with 1.0 V input common mode the nfet cascode had 0.11 V. A lower cascode gate, wider cascode fingers, a wider output device and a smaller replica resistor give 0.43 V and 0.16 V.
- **Cascode replica at VCM.** The biquad's input pair follows the input common mode while its cascode replica followed VCM, leaving the pair about 0.1 V at 1.0 V input common mode. The replica's gate is now the op-amp's own inputs, which gives 0.14 to 0.17 V at 0.8 and 1.0 V at ss_cold and at ff_hot.
- **Channel corner.** The channel's -3 dB point was 9.1 MHz at tt. The biquad's capacitor unit went from 30.31 to 28.74 um (C1 = 15.0 pF, C2 = 6.7 pF), which gives 9.97 MHz.

## Measurements

- **Notch centre on a coarse grid.** A parabola through three points of a 24-point-a-decade sweep read a 0.9 % wide notch up to 2.3 % off. Each centre is now read from a second, 41-point sweep between the coarse neighbours of its minimum.
- **Gm loops probed at the control net.** Broken at the gates of cmc, Gm1's common-mode loop read a DC loop gain of about -490 (first cut) and -1340 (second cut), though the closed loop is stable. With one cell's CMFB open, the other cell's tail couples the two common modes through its output conductance (about 0.2 uS against 0.02 uS at the cascoded output), so the opened loop has a pole in the right half-plane and its Bode margin means nothing. The loop is now broken at each cell's outputs and driven in common mode, which opens both paths; it reads 72 to 87 deg at tt.

## Notch core drawn

Failures met while drawing layout/notch_core.py and closing DRC and LVS on it (signoff/notch_core.toml runs on the commits up to 5cdb36e), then on the channel with the extracted core. The figures of the first seven items come from those runs.

- **Via over a MiM contact.** DRC flagged via4 placed over the MiM capacitor's contact. The script keeps via4 off it; the top plates are contacted along one met4 stripe.
- **Bypass pfets without an nwell.** The bypass switches' pfets were first drawn without their nwell, which DRC and LVS both reported. They are drawn in an nwell now.
- **Shorts at the supplies and the gate ties.** LVS found supply nets shorted together and gate ties merged with their neighbours. The ties were redrawn to read the bars they join (commit "bar ties and channel spans read the bars directly") until LVS matched.
- **Via stacks, resistor heads, via margins.** DRC flagged incomplete via stacks, the poly resistors' heads and vias too close to the edge of their metal. Each was mended in the part of the script that draws it.
- **Floating dummies.** Dummies were first left floating, which LVS reports as extra nets. They are tied.
- **Parasitics at the Gm sources and the bank's switched nodes.** With the tails beside the pairs and wide buses, the sources s1/s2 and the switched bottom plates carried enough capacitance to cost up to 6 dB of rejection. The tails sit on rows of their own, the buses are slim and the bottom plates reach their tracks by narrow fingers.
- **Coupling across node B.** The p and n bottom-plate tracks ran side by side, 361 fF from one side of node B to the other while the bits were off. Tracks and lines are grouped by side with vss between them and run from their farthest unit only: 50 fF.
- **Bottom-plate capacitance moved the top of the range.** The extracted core's top centre came out at 24.9 MHz; narrower plate fingers and tracks run from their farthest unit only brought it to 27.3 MHz, and the DAC rescale below did the rest.
- **Top of the range at ss_hot.** On the extracted core (`signoff sim signoff/glotch.toml tuning --corner ss_hot` on 5cdb36e, then on f1cff72) the top centre at ss_hot was 27.6 MHz and notch_tuning's gap 8.1 %. The DAC's reference diode went from 48 to 40 fingers, one unit from 0.83 to 1 uA, which raises every Gm tail by 20 %: the top is 31.0 MHz at ss_hot, the worst gap 1.3 % (ff_cold), and the supply current rises by about 0.2 mA.

## Simulation cost of the extracted core

- **A second an operating point.** The flat extraction holds 1260 finger instances where the schematic has a few dozen multi-finger ones. Plain Newton diverges from the initial guess in the op-amps' loops and in the Gm cells at every code (seen with gmin and source stepping turned off), even from a full nodeset of another code's solution, so every operating point goes through gmin stepping: 524 iterations, 1 to 2.5 s each. Reading the circuit took another 15 to 25 s a deck. One pass of all benches at the four corners (`signoff sim ... --samples 0 -j 7` on the working tree of f1cff72, 46 min on 8 cores) took 286 CPU-minutes. The iteration counts and times here come from ngspice's `rusage` on decks of those runs at tt, rerun by hand.
- **Fixes, each measured.** `klu noopiter gminfactor=2` in [spice] options: gmin stepping from the start in steps of 2 rather than 10, and KLU, took the 32 gain codes from 13,555 to 5,681 iterations (33.8 to 21.1 s of analysis) with the same operating points. The AC searches hold the circuit in ngspice's shared library and read it once a bench. The tuning bench predicts each code's centre from a few wide sweeps and sweeps only the codes predicted within 3 % of 12 to 30 MHz, once each (about 240 of 512, against 927 sweeps before). The notch searches place the Gm code from three guide sweeps instead of a coarse pass over every fourth code. The ring bench runs four kicks at a 0.5 ns step instead of six at 0.2 ns (21.04 against 21.26 dB at tt, `signoff sim ... ring --corner tt` before and after), and power_up starts from two states instead of three, each gain and each notch state still started.
- **Transients read the circuit again.** Reading the channel took 36 s under a full machine, against 15 s alone, and each of the channel bench's four transients and the ring bench's four kicks read it anew. The fixture's input sources are now a wanted and a blocker source in series on each side, and a transient sets the codes (DC value and waveform) and the input waves by `alter` in the circuit that the AC searches hold, so each of those benches reads the channel once. The channel's window moved from 3-8 us to 1-3 us, since the notch rings down by 40 dB or more within five cycles; the figures at tt did not move (24.47 and 20.18 dB, `signoff sim ... channel --corner tt` before and after).
- **Noise refuses KLU.** ngspice's noise analysis stops with "not supported with option KLU", which left the noise row unmeasured in the `signoff run` of the working tree before 49979d0. The noise deck sets `.options sparse` for itself.
- **A missing notch stopped the bench.** With the planted DAC fault the notch bench stopped on "no C2 code gives a notch", so the fault check saw an error, not a failed row. The search now reads the rejection over a coarse grid of codes when no notch is found (0.53 dB, `signoff sim ... notch --corner ff_cold` on a copy with the fault's patch applied).
- **Merged fingers rejected at first.** Merging the extraction's parallel fingers ran six times faster but moved the centres by up to 0.96 % and the depths by up to 3.3 dB, so the benches kept the extraction as signoff gives it. The section on the merged extraction below finds the two causes and takes a merge that is exact.

## Notch core redrawn

layout/notch_core.py now draws the core from tables: the rows of each Gm cell with their finger order written out, the vertical lines of each cell and beside the array with their positions, and the node lines between the array and the Gm cells. The router, the packer, the scratch drawing and the finger counter are gone, and device sizes are read from the cells' SPICE files. The script is 1,062 lines, well over the 700 we aimed at: the tables, the tapered bank lines and the path-resistance table take the room, and shortening further would have meant packing statements together. A refactor to 1,062 lines from the first 1,164 was checked to draw the same GDS, layer by layer.

Every junction on the trap and bank paths has at least two cuts, bn runs in met5 like bp, and vss lines separate the node-A and node-B lines and each cell's outputs from its sources. it1 and it2 run to the top edge in their own lines, and every port is labelled at the block's edge. The script prints each path's resistance from the rectangles it draws: sheet resistance times squares for each wire piece and one cut's resistance over the cut count for each via array, with the kit's Magic values (a via3 on a MIM top plate counts 4.5 ohm). Where the current splits among units, a piece that carries a share f of it counts f² of its resistance, which gives the resistance in series with the whole capacitance.

| path | before, ohm | drawn, ohm | limit, ohm |
|---|---|---|---|
| C3, switch to plates to node A, p / n | 17 to 20 | 4.39 / 4.71 | 5 |
| C2 bit 0, switch to plates, p / n | | 16.7 / 17.3 | 25 (a quarter of about 100 ohm of Ron) |
| C2 bit 1 | | 9.1 / 9.8 | 12.5 |
| C2 bit 2 | | 5.0 / 5.7 | 6.2 |
| C2 bit 3 | | 2.4 / 3.0 | 3.1 |

The earlier figures for C3 come from the review of the signed-off channel; the bank's were given there as 28 to 137 % of each switch. The bank lines taper with the share of current they carry, so that the switched nodes gain little capacitance while their bits are off.

| figure (make notch-layout; signoff run signoff/notch_core.toml) | before (commit e952624) | after |
|---|---|---|
| area, um2 | 102,750 | 123,029 |
| wiring capacitance, fF | 5,479 | 5,554 |
| node A, p / n (sum of its coupling capacitors), fF | 252 / 259 | 250 / 247 |
| node B, p / n, fF | 567 / 578 | 561 / 575 |
| C3's switched node sp / sn, fF | 180 / 189 | 180 / 192 |
| bank bit 3 / 2 / 1 / 0, n side, fF | 401 / 263 / 178 / 118 | 438 / 264 / 165 / 94 |
| coupling from node A to node B, fF | 23.7 | 4.7 |
| core_rejection tt / ss_hot / ff_cold, dB | 22.30 / 21.78 / 23.33 | 22.73 / 29.76 / 22.76 |

The capacitance-only extraction that CI simulates lists no wire resistance, so the lower path resistance moves none of CI's figures. Its effect shows in the recorded extraction with resistance below.

Failures met while drawing it:

- **Bank lines too close to the array.** DRC (capm.2b_a in KLayout, capm.11 in Magic) flagged bank lines 0.5 um from the array, within 1.34 um of the dummy ring's MIM. The lines start 1.5 um beyond the array's met3.
- **Gate lines shorted.** c0 to c3 were shorted through node B's clamp via stack (met2 to met5), which landed on the gate lines. Node B's buses moved beyond them.
- **Untied substrate.** The vss lines beside the array reached no vss port, and LVS reported an untied substrate. They now drop to the bottom vss line.
- **ap shorted to an.** A node-A line reached a Gm port across the outer bus in met5. The Gm cells sit to the right of the A buses, and the outer bus's rails pass under the inner bus in 1.6 um met4 jumpers.
- **Merged via arrays.** A Gm cell's vss line landed on the array's vss line at the service line, and the two via2 arrays merged into oversized cuts. The service lines have their own risers now.
- **Wide-metal spacing.** A line that narrowed right at a tie left its via pad as a thin wing (met3.3c in Magic). Each width holds for 1 um past the next tie.
- **Via4 pad on a dummy.** Widening every neck for two via4 cuts shorted bp and bn to a dummy's met4. C3's necks widen away from the plate finger, and C2's stay 2 um wide with one cut, since they are no part of a target path.
- **Node capacitance up in the first cut.** 5 um A buses, tall jumpers and node lines below the Gm cells raised node A by about 45 fF and node B by about 53 fF. The Gm cells are now placed upside down with their outputs next to the node lines, xgm2 is mirrored so that both A connections meet in the middle, and the A lines are 3.2 um.
- **outn beside outp.** Moving outn next to outp added 17 to 20 fF of p-to-n coupling and was taken back. A vss shield does not lower a net's total capacitance; only spacing does.
- **Bit 3 over its budget.** With lines of one width, bit 3's switched node came out at 469 fF. The lines taper, each track is sized by the units it feeds, and the tabs shrank from 10.8 to 8 um.
- **Full-height Gm buses.** The Gm rows keep a 0.36 um bus height: full-height buses raised s1 and s2 from 72 and 81 to 102 and 122 fF and brought bn to its limit.

## Merged extraction

Magic writes every finger as its own device, and the core's 1,126 transistor fingers were most of the channel's simulation. `make layout` now draws the core, runs `signoff extract` and writes build/layout/notch_core.merged.spice with glotch/merge.py, which the channel's configurations give to signoff through the cell's `extracted` key. signoff checks that netlist against the schematic before any bench runs; a deliberately swapped net in it stopped the supply bench with "is not an extraction of this cell".

The earlier merge failed for two reasons, both seen in one device test (an nfet_01v8_lvt of 48 fingers of 2 by 1 um at Vgs 0.7 V, Vds 0.9 V and 85 C, hand-run decks):

- Without wnflag=1 a merged instance of w = 96, nf = 48 is binned by its total width, 7 % away from its fingers (the review's G17 figure).
- The kit scales part of each corner's threshold shift by the instance's own w (the factor 0.035·7/w + 0.965 in delvto), so even with wnflag=1 an instance of the fingers' total w and nf leaves them at the slow and fast corners. The test gave 666.2 uA for the fingers and the nf instance at tt, but 542.7 against 550.0 uA at ss (+1.3 %) and 806.3 against 797.2 uA at ff (-1.1 %).

The merge therefore writes each group of parallel fingers (one model, w, l, gate, body and pair of channel nets) as one instance of the finger's w with m set to the finger count, which gave 666.2, 542.7 and 806.3 uA, exactly the fingers. mult is set to the count as well: the kit's mismatch term goes with 1/sqrt(l·w·mult), and copies made with m share one draw, so the merged instance carries the spread of all its fingers together. Each copy carries its share of the junction areas, because m multiplies them too (the first version wrote the summed areas with m and would have counted every junction N times; it was caught reading its output before any run), and a transistor whose four terminals are one net (a dummy) is dropped. The core goes from 1,126 fingers to 96 instances.

`make merge-check` runs the core in the notch fixture with the merged netlist and with Magic's finger-by-finger one at three codes near 12, 20 and 30 MHz (at tt) and compares the notch centre and depth; benches/extended.toml holds the two rows. On the redrawn core (working tree of commit f5c7d51, `signoff sim benches/extended.toml merge_check --corner tt,ss_hot`):

| corner | centres, MHz | worst centre error | worst depth error | limit |
|---|---|---|---|---|
| tt | 11.29, 19.95, 25.44 | 0.015 % | 0.021 dB | 0.2 % and 0.3 dB |
| ss_hot | 8.31, 14.78, 19.39 | 0.034 % | 0.071 dB | 0.2 % and 0.3 dB |

On the core as drawn before (commit e952624) the comparison at tt, with CBANK 0 and NOTCH 26 as its third code, gave 0.004 % and 0.007 dB, and the whole channel bench at tt gave the same figures on both netlists (24.47 and 20.18 dB).

## Model bins

Every run now sets `wnflag=1` in [spice] options, so ngspice bins each transistor by w/nf as the extraction's single fingers are binned. The cells' comments that chose finger counts for the bins are gone. A whole `signoff run signoff/glotch.toml -j 5` on the earlier drawn core with wnflag=1, the merged extraction and the supply bench at ATSEL 3 passed every row. Against the CI run of 0f117a6, blocker_rejection and channel at ff_cold rose by 0.34 dB (to 15.71 and 22.98 dB), the worst loop margin by 1.2 deg, notch_rejection_mismatch by 0.5 dB (its samples are other draws once the fingers are merged), and supply_current from 5.33 to 5.91 mA with the test followers on.

## Low end of the notch at the crossings

At ss, 1.71 V, 85 C with low res and cap, the 200 mVpp blocker at 12 MHz is rejected by 12.5 dB on the redrawn core (12.8 dB on the earlier one), against 16.7 dB small signal, and at tt, 85 C with low res and cap by 15.2 dB. With the Gm cells' 1:1 CMFB mirror (see the Gm cells' common-mode loop below) the figures are 13.6 dB (16.4 dB small signal) and 15.2 dB (CI run of c380343). signoff/crossings.toml keeps the case as a row of its own (blocker_rejection_crossings, at least 15 dB at both crossings), and the row stays open in signoff/pending.

The operating point explains the loss. At the 12 MHz code at ss_rc_low, Gm1's pair has 0.19 V of drain-source voltage against a saturation voltage of 0.14 V, and its tail 0.23 against 0.12 V, while its nfet cascode has 0.43 V against 0.10 V (schematic core in the notch fixture, hand-run deck). Node A swings by more than the pair's 50 mV of margin, so the pair leaves saturation on its peaks, gm falls and the notch moves off the blocker. The wiring of the trap is not the limit: a bypass switch ten times wider gave 0.5 dB of small-signal depth, and the drawn wire resistance is absent from the capacitance-only extraction that the row judges.

Three attempts on the schematic core, each the channel bench at ss_rc_low (`signoff sim signoff/crossings.toml channel --corner ss_rc_low` on copies with the schematic core and the change applied; the unchanged schematic gives 10.7 dB large signal, 16.5 dB small signal at 12 MHz and 20.6 dB small signal at 20 MHz):

| attempt | 12 MHz, 200 mVpp | 12 MHz, small signal | 20 MHz, small signal |
|---|---|---|---|
| 1. cascode bias raised from 0.65 to 0.68, 0.70 and 0.75 VDD | 12.8 / 12.7 / 11.3 dB | 13.8 / 12.8 / 11.7 dB | 16.2 / 14.9 / 13.5 dB |
| 2. nfet cascode l from 0.15 to 0.5 um, alone and with the bias at 0.67, 0.68 and 0.70 VDD | 9.0 / 11.3 / 13.9 / 14.2 dB | 19.3 / 15.1 / 15.7 / 14.3 dB | 23.8 / 20.5 / 18.7 / 16.7 dB |
| 3. bank switches of bits 2 and 3 twice as wide; nfet cascode twice as wide | 10.0 / 11.1 dB | 16.3 / 13.1 dB | 21.6 / 16.6 dB |

More pair headroom takes it from the cascode, whose output resistance sets the gyrator's loss, and a longer cascode deepens the small-signal notch by excess phase (0.006 rad at 12 MHz against 0.002, single cell at ss_rc_low) but makes it narrower, so the compressed notch misses the blocker by more. No change reaches 15 dB without losing 4 to 7 dB at 20 MHz. The row needs a Gm cell with more headroom at 1.71 V and 85 C, which is left for a later change of the Gm cell.

## Extraction with resistance and the high-capacitance style

`make extractions` extracts the redrawn core with wire resistance (signoff's `parasitics = "rc"`, benches/notch_core_rc.toml) and in the kit's high-capacitance Magic style ngspice(hrhc) (glotch/extraction_style.py runs Magic on the GDS that signoff extract flattened and names the nets as signoff's default extraction does), and runs notch and channel at ss_hot and ff_cold on each, and tuning on the hrhc netlist. The hrhc netlist is merged like the default one; the resistance extraction is not, since its fingers meet different wire nodes. The renaming first failed with "device X0 differs": Magic numbers the devices of the hierarchical GDS (the core places gm_cell twice) in another order than those of the flattened one, so the script now extracts the flattened GDS that signoff extract leaves.

| figure | ss_hot: c / hrhc / rc | ff_cold: c / hrhc / rc |
|---|---|---|
| 20 MHz rejection at the best code (notch_rejection), dB | 32.6 / 25.6 / 23.3 | 24.8 / 22.4 / 22.2 |
| loss at 10 MHz at the 20 MHz code, dB | 1.17 / 1.19 / 1.19 | 0.24 / 0.25 / 0.24 |
| whole channel, 20 MHz blocker (channel), dB | 31.4 / 26.2 / 23.0 | 22.4 / 20.3 / 21.2 |
| 200 mVpp blocker at 12 MHz (blocker_rejection), dB | 21.4 / 20.8 / 20.9 | 16.4 / 19.3 / 9.4 |
| 12 MHz small signal at the search's code, dB | 20.5 / 20.2 / 20.5 | 18.6 / 14.3 / 13.7 |
| notch_tuning worst gap, % | 1.02 / 2.97 / not run | 0.73 / 0.89 / not run |
| top centre (CBANK 0, NOTCH 31), MHz | 30.7 / 29.1 / not run | 52.7 / 49.9 / not run |

The c column is the CI run of fc7ccaf. The hrhc and rc runs (`make extractions` on a clone of 8397db4, whose GDS is the same as fc7ccaf's, then `signoff sim benches/extended.toml notch channel --corner ss_hot,ff_cold -D extraction=rc` once the first attempt had timed out after signoff's 30 minutes, while it was held stopped during a timed CI run; benches/extractions.toml now gives these runs eight times the time-out) use the Gm DAC before its keep-alive unit, which leaves the enabled notch unchanged. Tuning was not run on the resistance extraction: each operating point of it takes about 1.5 minutes and the bench needs 200 to 400 of them at these corners.

- **High-capacitance style.** The extra wiring capacitance lowers the top centre at ss_hot from 30.7 to 29.1 MHz, and notch_tuning's gap rises to 2.97 %, within 3 % by a small margin. The depth at ss_hot falls from 32.6 to 25.6 dB, near the other corners' capacitance-only figures; the cause was not analysed.
- **Wire resistance.** The redrawn wiring still costs 2.6 dB at ff_cold and 9.4 dB at ss_hot against the capacitance-only extraction, although C3's and the bank's paths are as printed. The extraction with resistance also splits every net inside the Gm cells, the switches and the MIM plates, and which of these costs the depth was not found here. On the earlier core the same kind of run gave 18.5 against 22.6 dB at tt (20 MHz code, the core in the notch fixture, hand-run deck). At ff_cold the search puts the 12 MHz blocker at the largest C2 (CBANK 15, NOTCH 12), where every bank bit and its wiring is in the trap, and there the resistance takes the small-signal depth from 18.6 to 13.7 dB and the 200 mVpp blocker's rejection from 16.4 to 9.4 dB, below blocker_rejection's 15 dB. CI judges the row on the capacitance-only extraction, where it holds; on the extraction with resistance the low end at ff_cold misses it, which the next change of the trap (lower bank and Gm-cell wiring resistance at the top CBANK codes, or a larger C2 so that 12 MHz falls at a lower code) must cover. Every other figure of these runs stays within its row.

## Enabling the notch

- **Slow ring on enable.** On the redrawn core, notch_ring fell to 19.4 dB at ss_cold and 20.0 dB at tt (`.ci/run` on a clean clone of 41685d3), on the BYPASS edge that enables the notch. The tails' mirror gates (about 2.6 pF on it1 and on it2) charged from zero, the gyrator came together while its gm ramped, and a slow differential disturbance of up to 1.7 mV followed the 2.4 mV switching spike. The same case read 21.1 to 26.4 dB on the earlier core, so its margin came from where that disturbance fell, not from damping: balancing s1 against s2 and dn against dp with 9.2 and 7.3 fF moved it to 17.5 dB at ss_cold, and swapping Gm2's internal capacitances between its sides to 14.8 dB at tt. One of the 12 fixed DAC units of each output now feeds its Gm cell directly, bypassed or not, so the mirrors stay biased. The enable edge then decays by 33.9, 28.9, 33.4 and 36.8 dB at tt, ss_hot, ss_cold and ff_cold (`signoff sim signoff/glotch.toml ring` on a copy of the tree of f5c7d51 with the change), and the enabled notch carries the same current as before.

## Gyrator nodes at power-up

- **Common mode of the gyrator under mismatch.** power_up now saves nodes A and B of the core and bounds every pair's settled difference (0.25 V). Judged against VDD/2 within 20 mV like the op-amps' outputs, node B failed in two of the ten mismatch samples (common mode 27 and 21 mV below VCM, `.ci/run` on 41685d3): the Gm cells' CMFB holds their outputs within about 12 mV (1 sigma) of VCM under mismatch, while at the corners they sit within 3 mV. Three ways to tighten it were tried on the schematic core. Half of each load steered by the CMFB instead of a quarter halved the spread (8.4 to 4.6 mV rms over 12 seeds in the notch fixture at tt) but cost Gm2's common-mode loop its margin (37.6 deg at ff_cold and NOTCH 31, against 64 deg), because the cmc node then drives twice the gate area. Twice the CMFB tail current put the outputs 87 mV high, since the CMFB's tails set the steered current at balance. Sense pairs four times wider gave 5.8 mV rms but load nodes A and B. The core's common modes are therefore judged against their own final value within 20 mV, and that value must lie within 50 mV of VDD/2, which the latch (0.2 to 0.65 V away) fails by far. A tighter CMFB belongs with the Gm cell change that the crossings need.

## Gm cells' common-mode loop at the top of the tuning range

- **Margin lost at CBANK 0.** The stability bench ran each Gm cell's common-mode loop at CBANK 8 only, where the bank's capacitance puts a dominant pole on the outputs and Gm1's loop crosses at 3 to 7 MHz with 84 to 86 deg. At CBANK 0 little capacitance sits on node B, and Gm1's loop crossed near 44 MHz with 31.0 deg at ss_cold and NOTCH 31 (table below). The cause was the CMFB's own node cmc: a diode of half the steered current fed a 1:2 mirror into xl1 and xl2, about 0.35 pF of gate on a node of 0.2 mS, and the response from the outputs to cmc fell by 3 dB at 112 MHz (ss_cold, NOTCH 31, CBANK 0). Added capacitance confirmed it: 50 fF on cmc cost 6 deg, the same on ln, py, the pair sources or the sense tails 0.4 to 2.7 deg (schematic core with the L = 0.5 loads of the first attempt below, ff_hot, NOTCH 16). The diode now matches xl1 and xl2 one to one and the sense tails xta and xtb carry the steered current (1.5 ibias), which doubles the diode's gm for a fifth more gate on cmc: the cmc response now falls by 3 dB at 224 MHz and the loop crosses at 21 to 42 MHz. The Newton keepers went from 1 by 8 um to 0.6 by 4.8 um, since xph2's gate sits on cmc (about 1 deg). The stability bench now runs both cells at NOTCH 16 and 31 with CBANK 0 besides NOTCH 0 and 31 with CBANK 8, and signoff/crossings.toml keeps the two crossings of the failing case as the row loop_stability_crossings.
- **Two other ways.** The same loads and diode at L = 0.5 with the 1:2 mirror kept gave 56.7 deg at worst on the extracted core, but the short loads raise the pfet side's output conductance (xl1 35 against 20 uS at ss_cold), which took about 0.5 dB from the notch depth (notch fixture, ff_cold); in the channel notch_rejection fell from 24.76 to 24.05 dB and blocker_rejection from 16.41 to 15.81 dB at ff_cold. The 1:1 mirror at L = 0.7 gave 62 deg on the schematic core and 0.25 to 0.4 dB less depth (notch fixture, ff_cold). The 1:1 mirror at L = 1 costs nothing of the depth on the schematic core (within 0.12 dB) and 0.04 to 0.25 dB at the notch centres on the extracted core, so it was taken.
- **What it costs.** The supply rises by 0.12 mA (supply_current 6.02 against 5.91 mA at tt). The sense tails keep 0.15 V of drain-source voltage against 0.10 V of saturation voltage at ss_cold and NOTCH 31 (0.19 V before). The CMFB's DC transconductance falls by about a quarter (0.34 mS of sense device through a 1:1 mirror against 0.23 mS through 1:2, ss_cold and NOTCH 31), so the core's common mode under mismatch spreads more: 13.0 against 9.8 mV rms at node B and 9.6 against 6.9 mV at node A, worst 29.3 against 30.5 mV, over the ten power_up samples at tt (`signoff sim signoff/glotch.toml power_up --corner tt --samples 10` on the circuits of f525e08 and b1a6c16). The 50 mV bound of power_up holds. At ss_cold the nodes sit 5.5 mV below VCM at NOTCH 31 (2.4 mV before).
- **Layout.** xpy, xpyc, xpd and xpdc each have twice their fingers in their rows, and the sense tails take a second mirror row at the centre of the mirror rows, since one row would have made the Gm cell wider than the room beside node B's buses. The core is 124,388 um2 against 123,029, with 5,675 fF of extracted wiring against 5,554 (signoff run signoff/notch_core.toml in the CI run of c380343).
- **Seen, not changed.** At ff_hot the cmc diode's cascode xpyc runs in triode (0.15 V of drain-source voltage against 0.41 V of saturation voltage at NOTCH 31), before and after this change: the diode's drain sits one gate-source voltage of xpy below VDD, and a fast, hot lvt pfet leaves less than the cascode needs. xpy then has 0.43 V across it against the loads' 0.51 V, and the CMFB takes up the difference.

Phase margin of each Gm cell's common-mode loop at CBANK 0, worst of NOTCH 16 and 31, broken at the cell's outputs as the stability bench breaks it, on the merged extraction of the core in the whole channel (hand-run copies of the bench on the extractions of b1a6c16 and f525e08). ss_rc_low and ff_hot are the crossings at 1.71 V and 85 C with low res and cap; ff_hot is fast transistors.

| corner | Gm1 before | Gm1 after | Gm2 before | Gm2 after |
|---|---|---|---|---|
| tt | 39.3 | 62.1 | 58.3 | 78.0 |
| ss_hot | 40.8 | 65.9 | 61.4 | 83.3 |
| ss_cold | 31.0 | 58.6 | 53.1 | 78.5 |
| ff_cold | 36.5 | 59.3 | 53.1 | 73.5 |
| ss_rc_low | 33.5 | 63.0 | 48.8 | 78.5 |
| ff_hot | 37.5 | 60.8 | 52.6 | 76.6 |

Broken instead at the gates of the sense devices xm5 and xm7, with the phase read at the crossing (that break leaves the other cell's path closed, so its low-frequency gain is negative), the earlier cell gives 31.9, 43.6, 41.6, 32.5 and 41.1 deg for Gm1 at ss_cold, tt, ff_cold, ss_rc_low and ff_hot and 40.1 deg for Gm2 at ss_rc_low, and the new one 58.0 deg at worst (Gm1, ss_cold) and 61.1 deg for Gm2 at ss_rc_low.

## Op-amps' common-mode feedback inside its loop

- **Margin hidden by the Miller loop.** The stability bench broke each op-amp at its output node with the Miller capacitors on the feedback side of the probe, so the second stage's local loop ran through the probe and set the common-mode figure's crossing at 300 to 400 MHz with 85 to 130 deg. Broken inside the CMFB path, at the gate of the sense device xmc1 and between cmfb and the gates of xm7 and xm8, the loop crossed at 40 to 100 MHz with 39.9 deg at ff_cold and 45.0 at tt, and 21.3 deg at ff, 1.71 V, 85 C with low res and cap (table below). A 20 uA common-mode current step into every op-amp's outputs rang there with 0.38 to 0.45 of the first peak in the next. The bench now breaks each op-amp at both places as well, at each gain setting it runs, and signoff/crossings.toml keeps ss_rc_low, ff_hot and ff_hot_hv (ff, 1.89 V, 85 C, low res and cap) as the row loop_stability_crossings.
- **A positive loop behind the break.** With the CMFB opened, the feedback network carries the output common mode to the op-amp's inputs, and the input pair's tail turns it, through its output conductance, into first-stage current of the sign that moves the outputs further. Broken at the biquad op-amp's inputs in common mode with its CMFB opened at the sense gate, that loop has a DC gain of about 60 at tt (27 with the short cascodes below), falls through unity near 0.15 MHz and stays under 0.16 from 1 MHz up. The return ratio at the CMFB's breaks therefore starts near -|T| (one open-loop pole in the right half-plane; -142 at the sense gate of the earlier biquad op-amp at tt), and the bench reads its margin at the crossing (phase_margin with either_sign).
- **Probe vectors cut.** With the two new breaks, one `wrdata` line of the stability deck named every probe vector of every loop, over 1,000 characters, and ngspice cut it in the middle of a name, so no step wrote its table. Each AC step of `ac_sweeps` now saves only its own loop's vectors.
- **Cause.** Read along the loop from the gate of xmc1 with the voltage injection alone (ff_hot), the step from that gate to cmfb lagged 7 to 18 deg at the crossing and the step from sp to the outputs about 20 deg beyond the Miller integrator; the rest of the deficit, 22 to 29 deg, sat in the sense network. That network held 46 kohm and 0.1 pF a side against the 0.4 pF gate of xmc1, a pole at 11 MHz below a zero at 35 MHz, right under the crossing. The load cascodes xm5/xm6 and the diode's copies xmc5/xmc6 were 12/1 fingers, 0.7 pF of gate a side on nodes that only the common-mode loop passes; making them short alone gained 14 deg in PGA A on the new sense network. 50 fF more on cmfb cost 1.7 deg and on sp 1.3 deg (PGA A), on sense 1.5 deg (biquad); on cmfb_s or ctail 0.2 deg or less, and a 3 pF bypass on vbpc gained about 1 deg.
- **Fix.** The sense resistors are 377 kohm (l = 800) and the sense capacitors scale with the Miller capacitor (w = l = sqrt(cc/10): 0.2 pF a side at cc = 1 pF, 0.1 pF in PGA A at 0.5 pF), which puts the sense pole and zero at 1 to 4 MHz and holds the crossing at 40 to 85 MHz in all three op-amps. The pfet cascodes are 6/0.5 fingers, the same W/L with a quarter of the gate. The CMFB margins are 60.2 deg or more at the specification's corners and 52.3 deg at worst at the crossings (PGA A, ff_hot), and the common-mode step's next peak is 0.08 of the first or less at ff_hot, tt and ss_cold.
- **Two other fixes.** Split CMFB tails with 1.35 kohm between the sources (gm R/2 of 1 to 2) on the same sense network with 10 um capacitors gave 51.9 deg at worst, but they moved the output common mode 2.46 mV for 1 uA into each first-stage output against 0.91 (biquad, tt), and one of the ten power_up samples settled 18 mV from VDD/2 against the 20 mV window (`signoff sim signoff/glotch.toml power_up --corner tt`). 10 um sense capacitors in every op-amp without them left PGA A at 45.8 deg at ff_hot.
- **What it costs.** The shorter cascodes lower the first stage's output resistance: the positive loop above and the DC loop gain fall by about half. gain_step's worst rises from 0.022 dB (ss_cold) to 0.027 dB (ss_hot), and from 0.026 to 0.045 dB at ff_hot, IM3 at GAIN 0 from -105.4 to -101.6 dBc at ff_hot, and notch_ring from 29.45 to 28.70 dB at ss_hot; supply current, noise, the channel's corner and power-up move by 0.06 nV/rtHz, 0.002 mA, 0.001 MHz and 0.003 us or less (CI run of 1213b67 against that of c380343). notch_rejection_stretch at tt reads 24.997 against 25.006 dB: it is set by how near the best code's centre falls to 20 MHz, and PGA A alone moves it (its earlier op-amp in the new channel gives 25.008). PGA A variants gave 24.994 to 25.003 dB (sense capacitors of 5, 7.07, 8, 9 and 10 um, resistors of 100 to 800 um, 4 um cascode fingers); those at 25.000 dB or more kept 48.4 deg or less at ff_hot (34.3 deg with the 100 um resistors). The stretch row gates nothing.
- **Seen, not changed.** At the sense gate the return ratio passes 180 deg again near 6 MHz, on the way from its negative start, with 7.4 dB of gain to spare in the biquad at tt (10.7 dB before); the common-mode step shows no ringing there. At ff_hot the diode's cascode xmc5 runs in triode before and after (0.08 V against 0.30 V of saturation voltage, 0.10 against 0.24 before), as in the Gm cells, and the load cascode keeps 0.26 V against 0.21 V (0.32 against 0.20 before).

Worst phase margin of each op-amp's CMFB loop, over the two breaks and the gain settings of the stability bench, on the merged extraction of the core in the whole channel, before (`signoff sim` on f665dcf) and after (on 9154103), deg:

| corner | biquad before | biquad after | PGA A before | PGA A after | PGA B before | PGA B after |
|---|---|---|---|---|---|---|
| tt | 45.3 | 67.3 | 45.0 | 60.9 | 47.3 | 64.3 |
| ss_hot | 49.2 | 67.2 | 47.2 | 61.2 | 51.0 | 65.9 |
| ss_cold | 52.7 | 69.2 | 52.5 | 64.5 | 55.1 | 68.9 |
| ff_cold | 39.9 | 65.9 | 41.2 | 60.2 | 42.5 | 62.7 |
| ss_rc_low | 35.4 | 62.2 | 35.1 | 56.3 | 37.5 | 58.9 |
| ff_hot | 27.3 | 59.3 | 21.3 | 52.3 | 28.6 | 56.0 |
| ff_hot_hv | 27.7 | 59.6 | 21.4 | 52.4 | 28.7 | 56.0 |

## Crossings of the ranges

`make crossings` on commit 9154103, on the extracted core, 2026-12-23; 4 min 29 s from the first file of its runs to the last on 8 cores, beside `make model` for its first minute and a half (its CPU time was not taken). Corners: ss_cold_typ (ss, 1.71 V, -20 C, typical res and cap), ff_hot (ff, 1.71 V, 85 C, low res and cap), ff_rc_high (ff, 1.89 V, -20 C, high res and cap), ss_rc_low (ss, 1.71 V, 85 C, low res and cap).

| figure | ss_cold_typ | ff_hot | ff_rc_high | ss_rc_low | row |
|---|---|---|---|---|---|
| gain step error, dB | 0.026 | 0.045 | 0.019 | 0.030 | met |
| -3 dB bandwidth at GAIN 0, MHz | 10.18 | 12.98 | 7.87 | 13.07 | channel_bandwidth holds at tt only: the corner is an untrimmed RC |
| gain droop 1 to 10 MHz, dB | 0 | 0.042 | 0.121 | 0 | met |
| notch_tuning worst gap, % | 0.89 | 0.98 | 0.65 | 1.09 | met |
| notch centres, MHz (lowest to highest) | 6.1 to 49.0 | 4.6 to 32.3 | 6.4 to 51.2 | 4.3 to 32.5 | |
| IM3 at GAIN 0 / 24, dBc | -123.3 / -107.0 | -101.6 / -106.2 | -125.7 / -118.6 | -111.5 / -109.0 | met |
| worst loop phase margin, deg | 54.6 | 52.3 | 53.0 | 56.3 | met |
| worst op-amp CMFB loop, deg | 61.6 | 52.3 | 65.8 | 56.3 | met |
| worst Gm common-mode loop, deg | 56.8 | 60.9 | 62.8 | 63.4 | met |
| power_up settling, us | 9.79 | 9.81 | 9.81 | 9.79 | met |

Nothing stopped working at the crossings. The only row missed is channel_bandwidth, which the specification's RC corners move by design; it is judged at tt and printed elsewhere, and `make crossings` therefore ends with an error after both of its runs. The worst loop at ss_cold_typ and ff_rc_high is PGA A's differential loop at GAIN 0; at ff_hot and ss_rc_low it is PGA A's CMFB broken at the load gates (GAIN 16 and GAIN 0). Earlier runs probed the Gm cells at CBANK 8 only (commit 4a88b29) and the op-amps at their outputs only (commit f525e08), and missed the lower margins of the two previous sections.

At 0.8 and 1.0 V input common mode (the target's second run), at ss_cold and ff_hot:

| figure | ss_cold 0.8 V | ss_cold 1.0 V | ff_hot 0.8 V | ff_hot 1.0 V |
|---|---|---|---|---|
| gain step error, dB | 0.025 | 0.026 | 0.044 | 0.045 |
| IM3 at GAIN 0 / 24, dBc | -122.6 / -107.9 | -119.4 / -107.1 | -103.2 / -106.3 | -100.0 / -106.2 |
| power_up settling, us | 9.79 | 9.80 | 9.81 | 9.81 |
| -3 dB bandwidth at GAIN 0, MHz | 7.90 | 7.91 | 12.96 | 12.99 |

The input common mode moves none of these figures by more than 3.2 dB of IM3 (ss_cold and ff_hot, GAIN 0), far inside its row. The pair's drain-source voltage was not printed by these runs; the figures of 0.14 to 0.17 V in the op-amp section come from the op-amp's own operating point runs.

## CI time

`.ci/run` on a clean clone of commit 3fa8db5 with an empty HOME, 2026-12-23, on 8 cores: 14 min 10 s, 81.6 CPU-minutes (user 79.7, sys 1.9), SIGNOFF PASS for signoff/glotch.toml and signoff/notch_core.toml and SIGNOFF OPEN for signoff/crossings.toml with its one open row listed. Pinned to 2 cores (`taskset -c 0,1`) on another clean clone of 3fa8db5, run after it on an otherwise idle machine, it took 33 min 8 s and 61.7 CPU-minutes (user 60.2, sys 1.5), with the same verdicts. The run of 1213b67, whose circuits and benches are the same, took 12 min 45 s and 74.0 CPU-minutes on 8 cores and 32 min 36 s pinned to 2 cores; CPU time on this machine moves with its load. The run of c380343 took 8 min 56 s and 47.8 CPU-minutes on 8 cores and 22 min 5 s pinned to 2 cores; since then the stability bench breaks each op-amp's CMFB at two more places at every gain setting (136 AC sweeps a corner against 76) and runs at three crossings. The run of fc7ccaf took 12 min 32 s and 64.2 CPU-minutes on 8 cores, the run of 0f117a6 21 min 5 s and 143.6 CPU-minutes, and the first cut 37 min 50 s and 193 CPU-minutes. Each run of a bench is one single-threaded process, so its time from its first file to its last stands for its CPU time (8-core run of 3fa8db5); the sum over the bench runs is 74.8 minutes, and the faults, the layout's DRC, LVS and extraction, pytest, `make typical` and signoff itself take the rest.

| bench | runs | CPU-minutes | share |
|---|---|---|---|
| stability | 4 corners | 10.5 | 14 % |
| gain_steps | 20 mismatch samples | 9.8 | 13 % |
| channel | 4 corners | 7.4 | 10 % |
| stability (signoff/crossings.toml) | 3 crossings | 6.8 | 9 % |
| testmode (with the model's block runs) | 4 corners | 6.4 | 9 % |
| notch | 10 mismatch samples | 5.3 | 7 % |
| power_up | 10 mismatch samples | 3.9 | 5 % |
| ring | 4 corners | 3.7 | 5 % |
| channel (signoff/crossings.toml) | 2 crossings | 3.6 | 5 % |
| tuning | 4 corners | 3.5 | 5 % |
| im3 | 4 corners, 2 gains | 3.0 | 4 % |
| core_rejection (signoff/notch_core.toml) | 3 corners | 2.8 | 4 % |
| gain_steps | 4 corners | 2.3 | 3 % |
| notch | 4 corners | 1.9 | 3 % |
| power_up | 4 corners | 1.9 | 3 % |
| sequencer_flow | 1 | 1.2 | 2 % |
| model | 4 corners | 0.6 | 1 % |
| noise, supply, sequencer | 4 + 1 + 1 | 0.3 | 0.4 % |
| planted faults: DAC pass gate, PGA A feedback length, strobe edge, C2 bits swapped | 4 + 4 + 1 + 1 | 1.9 wall-minutes (115, 73, 1 and 6 s), their corners in parallel | |

The channel bench at tt, run side by side with the same bench of commit e952624 on the same machine (`signoff sim signoff/glotch.toml channel --corner tt`, both started together on an otherwise idle machine, on the clone of fc7ccaf and on a clone of e952624 with its own layout drawn):

| netlist of the core | CPU time (user + sys) | ratio |
|---|---|---|
| Magic's extraction, every finger a device (e952624) | 344.4 s | 1 |
| merged extraction of the redrawn core (fc7ccaf) | 87.5 s | 0.25 |

At the start of this work, with the machine otherwise idle, the same bench took 176 s on e952624 and 60 s on the merged extraction of the earlier core (0.34), with identical figures; CPU time on this machine moves with its load by up to a factor of two, so the ratio counts only within one run.

The first `make record` of that run named its commit "with local changes", because glotch/record.py read the commit after copying the table into doc/records, whose files are tracked. It now reads the commit first.

## Channel across the corners and under mismatch

`make corners` and `make mc` on a clean clone of commit 2344f16, 2026-12-22, extracted core. `make corners`: 5 min 4 s on 8 cores, 18.9 CPU-minutes; the channel row 22.6 dB at ff_cold (24.5 tt, 25.9 ss_hot, 29.7 ss_cold) and the 200 mVpp blocker at 12 MHz 15.4 dB at ff_cold (20.2 tt, 20.9 ss_hot, 22.9 ss_cold). `make mc` (ten fixed-seed samples at tt): 9 min 56 s, 53.4 CPU-minutes; channel rejection 20.3 to 25.0 dB (worst sample 7), blocker at 12 MHz 16.5 to 21.7 dB, the AC rejection at 20 MHz 20.9 to 26.4 dB. The 12 MHz blocker at ff_cold is the thinnest margin of the channel (0.4 dB). The code that the bench's search picks there is CBANK 14, NOTCH 11, where the small-signal rejection is itself only 19.4 dB; what costs the further 4 dB under the 200 mVpp blocker was not analysed.

## Notch codes away from their search

Hand runs on a clean clone of commit 3fa8db5, 2026-12-23, extracted core (merged): `signoff sim` of scratch configurations that include signoff/glotch.toml and add one command bench built from the project's own search and transient functions (glotch/benches/common.py and channel.py), kept outside the project.

- **A code held over temperature.** At 1.8 V with typical resistors and capacitors, the search finds the 20 MHz code at 27 C (whole channel, GAIN 0): CBANK 2 with NOTCH 14 at tt (22.6 dB), 15 at ss (23.3 dB) and 13 at ff (22.2 dB). Held at -20 C these codes give 3.8 dB on all three processes, and at 85 C between -0.1 and 0.1 dB. Found again at each end, the code gives 19.9 to 25.9 dB (CBANK 4 to 6 at -20 C, CBANK 0 or 1 at 85 C). The notch centre follows the Gm cells' transconductance and nothing on the chip tracks temperature, so the code is found again at the operating temperature; the specification's rows take the best code at each corner.
- **The 12 MHz blocker at ff_cold.** One AC point at 12 MHz at each of the 512 codes (GAIN 24) puts the most small-signal rejection at CBANK 12, NOTCH 9 (20.5 dB), then CBANK 13, NOTCH 10 (20.3 dB) and CBANK 11, NOTCH 8 (20.0 dB). The channel bench's search reads only the two C2 codes whose centres at NOTCH 16 lie nearest 12 MHz and picks CBANK 14, NOTCH 11 (18.8 dB). With the channel bench's transient, the 200 mVpp blocker at 12 MHz gives 12.7 dB at CBANK 12, NOTCH 9, below blocker_rejection's 15 dB, and 16.1 dB at CBANK 14, NOTCH 11, the CI run's 16.1075 dB to the digit. blocker_rejection takes the search's code. Why the larger C2 on the same centre holds the blocker better was not analysed.

## Sequencer flow

The sequencer goes through the stock OpenROAD-flow-scripts flow on sky130hd, from rtl/glotch_seq.sv to a routed block, with flow/sequencer.sh. The run folder is never tracked: build/sequencer_flow when the flow is run by hand (`make sequencer-flow`), and the bench's own folder under signoff. The command bench sequencer_flow runs the flow and reads every figure back from what the flow wrote.

| setting | value |
|---|---|
| clock | clk, 20 ns |
| on-chip variation | set_timing_derate -early 0.95 and -late 1.05, in the SDC |
| corners | CORNERS = slow fast, with ss_100C_1v60 and ff_n40C_1v95 Liberty from the PDK |
| ports | 5 ns input and output delay, false paths from rst_n and from test_en and strobe into registers |
| drive and load | buf_2 on every input, 20 fF on every output |
| repair | HOLD_SLACK_MARGIN = 0.1 ns, OR_SEED = 17 |
| floorplan | CORE_UTILIZATION = 30, PLACE_DENSITY = 0.6 |
| synthesis | Yosys with read_slang (SYNTH_HDL_FRONTEND = slang) |
| threads | nproc, at most 2 |

The kit has no Liberty at 1.71 V and 85 C, so the two corners bracket the supply and temperature ranges. The reasons for the port constraints are given in the SDC.

The figures below come from `signoff sim signoff/glotch.toml sequencer_flow --out /tmp/seqflow_run -j 2` on the working tree of commit 2c343b6 with the flow added (OpenROAD 26Q2, Yosys 0.69).

| figure | value | row |
|---|---|---|
| period_ns | 20 | sequencer_period, met |
| derate_pct | 5 | sequencer_derate, met |
| setup_slack_ns | 7.97 | sequencer_setup_slack, met |
| hold_slack_ns | 0.207 | sequencer_hold_slack, met |
| violations | 0 | sequencer_route, met |

- **Where the figures come from.** The period and the derate are read from 6_final.sdc, which the flow writes from its own timing session. The bench accepts exactly one early and one late derate line and fails on any other form. The slacks are the final report's metrics (finish__timing__setup__ws and finish__timing__hold__ws in 6_report.json), timed on the OpenRCX extraction of the routed block. The violations are the router's last DRC count plus the net count of the last antenna check, both from the route log.
- **No slack per corner.** No file of the flow holds a slack for each corner. The final report loads both Liberty corners in one session, so its metrics and the "worst slack" of 6_finish.rpt are the worst over the two. Rerun by hand in OpenROAD (report_checks -scenes) on the 6_final.odb, .sdc and .spef of the run above, slow gives 7.97 ns of setup slack and 0.68 ns of hold slack, fast 9.32 and 0.21 ns. The worst setup path is the test_en select to cbank[1] at slow, and the worst hold path is strobe_meta to strobe_sync at fast.
- **The block.** The die is 40.9 um square and holds 70 cells besides the fillers, 11 of them flip-flops. The router's first iteration left one DRC violation, which its second cleared.
- **Port buffers.** The stock flow's buffer_ports puts sky130_fd_sc_hd__clkdlybuf4s15_1 on all 16 ports but clk, about 0.6 ns each at slow. This was left as it is at a 20 ns clock.
- **CPU time.** The run above took 70 s of wall time and 72 s of CPU time (user 61.5, sys 10.3) on one flow thread, because signoff sets OMP_NUM_THREADS=1 and nproc honours it. `time make sequencer-flow` took 62 s and 72 s of CPU time (user 62.0, sys 10.5) on two threads. With eight threads the flow took 80 s of CPU time for the same wall time and wrote the same DEF, so NUM_CORES is capped at 2. The steps' own logs account for 32 to 44 s of each run.
- **The bench's own failures.** A run with the late derate taken out of the SDC stopped the bench with "expected exactly an early and a late derate" and exit code 1. One with FLOW_HOME pointing to a missing folder stopped before the flow. No step of the flow failed in these runs. OpenROAD warns that one input has no set_input_delay: that is rst_n, a false path.
- **Planted logic fault.** tests/faults/strobe_falling_edge.patch makes the edge detector take the strobe's falling edge. On a copy of the working tree with the patch applied, `signoff sim signoff/glotch.toml sequencer` gave 3146 failures (0 without it), with no unknown outputs. The faults check of `signoff run` was not run for it.

## Channel model

The model (glotch/model.py) is a differential half circuit in numpy and scipy, and every parameter comes from block runs at the corner being judged (glotch/blocks.py), never from typed values.

- **Notch core.** Each node of the extracted core (the notch node P and the gyrator nodes A and B, both sides) meets an ngspice S-parameter port through 1 uF, which is open at DC, so the operating point is the core's own with its Gm cells biased. One `sp` run per code gives the six-port Y matrix at 10 to 30 MHz, and its differential half circuit gives C3 with the bypass switch (from Y_PA), CA and its loss (Y_AA less the C3 branch), CB with the bank open and its loss (Y_BB), each Gm cell's gm and excess delay (Y_BA and Y_AB), and P's own shunt once the fixture's network is taken off. The DAC sweep runs every NOTCH code at CBANK 0 and the bank sweep every CBANK code at NOTCH 16, 47 operating points in all. Each C2 code is the rise of Y_BB over CBANK 0, fitted as a capacitor through its switch. The trap at P is the Kron reduction of the 3 by 3 matrix, and the centre is the deepest point of the notch node's response, searched from 1 to 200 MHz.
- **Why S-parameters.** A capacitance-only extraction lists the wires and MIMs but no gate or junction capacitance, and the alternative of holding the other nodes with sources moves the operating point. The ports cost one operating point per code (0.4 s on the extracted core), against about 10 s to read the circuit.
- **Gain stages.** Every kit resistor and MIM capacitor of the biquad, PGA A and PGA B is simulated as drawn (the kit device at its width and length, at the corner) and read from the cell files by name, so a wrongly drawn resistor moves the model. The op-amps run open loop at each cell's own settings (1 Gohm DC feedback, 1 F to the drive), loaded by the stage's feedback at GAIN 0, and give A0, GBW, a second pole from the phase margin and their input noise. The biquad is the multiple-feedback network solved with A(f); each PGA stage is Vout/Vin = -(Isc/Vin)/(yf + Ys/A), with the tee of PGA A's top code and the lead capacitors. PGA A's input is the drawn Ra, Rb and damping network with the trap at the notch node. The test mux's select switch and the gain switches are left out: their Ron/R is matched by design.
- **Large signal and noise.** A DC sweep of Gm1's differential input, with a source across node A and a 0 V source across node B, gives the cubic term of each Gm code; gm compresses as g1 + 3/4 g3 X^2, which the desense case iterates. Noise sums 4kT Re(Y) of each passive network at its summing node, the op-amps' input noise and the core's noise current at the tap (the fixture's .noise less its own resistors), referred to the input through the model's gains.
- **Agreement.** In the CI run of commit 0f117a6 the model's centre is within 0.11 % of the extracted core's at three codes near 12, 20 and 30 MHz at every corner (model_f0 0.093 % tt, 0.108 % ss_hot, 0.076 % ss_cold, 0.101 % ff_cold; limit 3 %), and its code of least output at 20 MHz equals the transistors' at every corner (codes 3, 1, 4 and 6; testmode_code 0, limit one code). The model bench also prints the model's worst gain step, 0.005 to 0.008 dB over the corners against 0.013 to 0.021 dB on transistors. With the planted PGA A fault the model's worst gain step moves from 0.005 to 0.81 dB at GAIN 7 to 8, beside 0.86 dB on transistors (`signoff sim ... model` and `... gain_steps` at tt on a copy with the patch applied). The desense case at tt gives a margin of 21.8 dB with the notch on and -2.1 dB off in the model, against 21.2 and -3.3 dB on transistors with the extracted core (make model on commit cc329e5). The model's worst coverage gap over all 512 codes is 1.07 % at ss_hot against 1.07 % from the tuning bench, and its input noise at 1 MHz and GAIN 31 is 26.2 nV/rtHz at tt and 31.2 at ss_hot, against 27.4 and 32.5 from the noise bench.
- **On a fresh clone.** `make model` on a fresh clone of commit e4291cf with the Makefile of dddc178 (which draws the notch core first; without it the target stopped on the missing GDS) took 5 min 28 s and 13.6 CPU-minutes, and wrote every value of doc/model exactly as recorded; only the run lines differ. `make datasheet` on the same clone rewrote doc/datasheet.md, its plots and the README's table unchanged.
- **Model sweep that failed.** The first `make model` stopped at ss_hot: the lowest code's centre (CBANK 15, NOTCH 0) fell at 3.97 MHz, below the 4 MHz floor of the centre search, and the search treats an edge minimum as no notch. The search now runs from 1 to 200 MHz, and the record of that run listed the three files missing at ss_hot.
