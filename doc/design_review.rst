Design review
=============

The plan was reviewed before design work, and again later by reading the plan
against the specification. The first cut was then read and run from a clean
clone (rows F1 to F13). Each finding below was a failing case worked by hand or
seen in a run.
The table gives the fix that went into the design and the bench, row or test
that covers it. Rows are those of the sign-off configuration; figures are in the
README.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - IREF pulled out of the pin drives it to about -0.5 V; every mirror is off.
     - blocks
     - The bench sources 10 uA into IREF from a supply at VDD; the diode is an nfet to VSS.
     - every bench (channel fixture); power_up
   * - R2
     - Phase margin set at a feedback factor of 0.5 leaves 32 to 47 degrees in the biquad and at the PGAs' switched summing nodes.
     - misses loop_stability
     - Nulling resistor with Cc, switched lead capacitors across each Rf branch, equal Ron/R. The aim of 60 degrees at a feedback factor of 1 is not reached for the biquad and PGA A settings (27 to 46 degrees in the op-amp's own bench); their loops in circuit hold the margin instead.
     - loop_stability at every gain code (stability bench)
   * - R3
     - 60 dB op-amp gain leaves PGA A 0.18 dB short at 24 dB; the 23 to 24 step sums to 0.35 dB.
     - misses gain_step
     - Cascoded first stage (73 to 77 dB in the op-amp's own bench, short of the 80 dB aim), PGA B input of 12 kohm, gain resistors 5.73 um wide.
     - gain_step, gain_step_mismatch; the gain_steps bench prints the worst step's codes
   * - R4
     - 2 mA of Gm tail current squeezes the gm span to 1.3:1, so the lowest notch at ff_cold is 15 to 17 MHz.
     - blocks
     - Tails under 0.16 mA per cell, gm*Rs below 0.16, span above 2.25:1 before C2 was sized.
     - notch_tuning at every corner; the tuning bench prints the gm span
   * - R5
     - A Gm cell gain of 25 to 40 and a 50 ohm bypass switch limit the notch to 20 to 22 dB.
     - stretch at risk
     - Gm cell gain of 80 to 88 (short of the aim of 100), bypass Ron of 28 ohm at ss_cold, a code search free to take any C2.
     - notch_rejection; the stretch row is printed and gates nothing
   * - R6
     - A transmission gate on the swinging input has almost no overdrive at ss_cold, so IM3 and noise fail.
     - misses im3, noise
     - Separate R1 for INP and TIN, select switches at node X with bodies tied to node X.
     - im3 at ss_cold; im3 at 0.8 and 1.0 V input common mode at ss_cold and ff_hot in make crossings (design notes, crossings of the ranges)
   * - R7
     - 2.5 mV of op-amp offset gives about 200 mV at the output at GAIN 31.
     - margin risk
     - Input pairs sized for about 1 mV.
     - gain_step_mismatch; the gain_steps bench prints the offset at GAIN 31 in every sample
   * - R8
     - At the top notch code the gyrator resonates with node A near 250 to 330 MHz with little damping.
     - misses stability
     - Top centre near 45 MHz at tt, damping RC from each notch node to VCM.
     - notch_ring, kicks at the top code at GAIN 0 and 24, every corner
   * - R9
     - Opening the bypass switch with the tails on lets the unloaded gyrator oscillate; 1 Mohm pulls settle in 23 us.
     - misses notch_ring, power_up
     - While BYPASS is high, nodes A and B are clamped to VCM through about 1 kohm and the tails are off.
     - notch_ring at both BYPASS edges; power_up starts in bypass
   * - R10
     - 10 pF hung on live nodes through the test mux costs PGA A margin and a 9 MHz pole at the notch node.
     - misses loop_stability
     - Source followers drive ATP/ATN and are powered only while ATSEL is not 0.
     - loop_stability at ATSEL 1 and 3
   * - R11
     - The model's f0 omits node A's capacitance and routing, about 5% at CBANK 0.
     - misses model_f0
     - The model reads CA, CB and each C2 code as node admittances from S-parameter runs of the extracted core with the Gm cells biased, and the channel's drawn network at the notch node.
     - model_f0 at three codes per corner, one of them at CBANK 0; testmode_code through PGA A's drawn input network (worst 0.11 % and 0 codes in the CI run of 0f117a6)
   * - S1
     - With C3 = 10 pF and the notch at 20 MHz the resonator takes 4 dB at 10 MHz from the wanted channel; no row looked above 1 MHz.
     - channel narrowed
     - C3 = 2 pF (4 pF still cost 1.6 dB at tt, 3 pF 1.95 dB at ss_hot), C2 bank rescaled for the same centres.
     - notch_passband_loss (project row, loss at 10 MHz at the 20 MHz code)
   * - S2
     - PGA A's 180 MHz GBW puts its closed-loop pole at 10.7 MHz at GAIN 24 and ss_hot, so the 23 to 24 step at 10 MHz goes the wrong way.
     - channel narrowed
     - PGA A's op-amp runs with half the Cc, 473 MHz at ss_hot in the op-amp's own bench.
     - gain_droop (project row, extra fall from 1 to 10 MHz at any code against GAIN 0)
   * - S3
     - A latched channel (outputs low) passes a settling test against its own final value, and a start in bypass never starts the Gm cells.
     - misses power_up
     - Settling is judged against VDD/2; ramps start in bypass at GAIN 24 and 0, and with the notch enabled.
     - power_up
   * - F1
     - Newton failed at every channel operating point. gmin stepping rescued tt, but in mismatch samples gmin and source stepping failed, and half of the notch bench's analyses started from ngspice's transient operating point, whose result depends on its length.
     - blocks the notch mismatch row
     - No run has a transient fallback (optran 1 1 1 0 0 0), and "Transient op started" fails it. The fixture's supply and references carry DC values, so source stepping ramps them. The op-amp's load is wholly steered by a 1:1 mirror of its CMFB diode, which leaves gmin stepping no fold and the op-amp no second state, so its start-up detector is gone. Every operating point of the benches, at the four corners and over the mismatch samples, now comes from gmin stepping.
     - every bench (no transient fallback in any run, and a log line "Transient op started" fails the run); power_up_mismatch (project row, ten samples at tt)
   * - F2
     - At ss_cold the biquad and PGA A outputs settled 44 mV and the channel outputs 23 mV above VDD/2. The CMFB's steered share could not balance the first stage's current at an even split.
     - misses power_up
     - The CMFB pair carries the whole first-stage load current (itail/2 plus the 10 uA bleed a side), so an even split meets it at every corner; tails, sinks, loads and steered devices are built from one 10 uA finger. Every output sits within 1 mV of VCM at the four corners.
     - power_up at every corner
   * - F3
     - notch_rejection_mismatch not measured: four of ten samples found no operating point.
     - misses a row
     - Follows from F1 and the redesigned core. All ten samples are measured at tt on DC operating points, on the extracted core.
     - notch_rejection_mismatch
   * - F4
     - The Gm cells' common-mode loops were never probed. Broken at the gates of its control net, Gm1's loop read a DC loop gain of about -490 at NOTCH 0 and tt: with one cell's loop open, the other cell's tail couples the two common modes, so that opened loop has a pole in the right half-plane and its margin means nothing.
     - misses loop_stability
     - The stability bench breaks each Gm cell's loop at its outputs, driven in common mode, which opens both cells' paths at once, at NOTCH 0 and 31 with CBANK 8 and at NOTCH 16 and 31 with CBANK 0, at every corner.
     - loop_stability (each Gm cell's loop, broken at its outputs in common mode, at four codes)
   * - F5
     - The channel's -3 dB point was 9.1 MHz at tt (GAIN 0, 24 and 31).
     - off target
     - The biquad's capacitor unit went from 30.31 to 28.74 um (C1 = 15.0 pF, C2 = 6.7 pF).
     - channel_bandwidth (project row, 9.5 to 10.5 MHz at tt); the figure is printed at every corner
   * - F6
     - pga_coarse, pga_fine, c2_bank, notch_core and bias_dac were generator output.
     - style
     - Every cell is hand-written SPICE with the reasons for its sizes; the generators are gone.
     - reading
   * - F7
     - CI took 37.8 minutes on 8 cores and 193 CPU-minutes; pinned to 2 cores it took 94 minutes, near CI's 120-minute cut.
     - blocks landing on 2 cores
     - Each bench was timed on the extracted core and cut where it was cheap: KLU and gmin steps of 2 (2.4 times fewer Newton iterations), one reading of the circuit per bench in ngspice's shared library with transients set by alter, tuning sweeps only the codes predicted near the band, guided notch searches, shorter transient windows and steps where the ring and the tones allow, two power-up states, and the planted circuit fault aimed at the notch bench. F9's 20 MHz case runs inside the channel bench.
     - the timed clean-clone run in the design notes
   * - F8
     - The crossings of the ranges were never run, and make corners and make mc were missing.
     - unknown margin
     - make crossings runs each block's shortest bench (gain_steps, tuning, power_up, stability, im3) at the four crossings, and gain_steps, power_up and im3 at 0.8 and 1.0 V input common mode at ss_cold and ff_hot; make corners and make mc run the channel bench at the four corners and over ten fixed-seed mismatch samples. Nothing stopped working; every row holds except channel_bandwidth, which the RC corners move and which is judged at tt (figures in the design notes).
     - make crossings, make corners and make mc; figures in the design notes
   * - F9
     - A 200 mVpp blocker at 12 MHz was rejected by 4.6 dB at tt (20.6 dB small-signal): node A swings about +-85 mV against the Gm pairs' linear range of +-60 to 80 mV since C3 went to 2 pF.
     - product fails its purpose
     - Each Gm cell's pair is degenerated by two triode devices whose gate drive follows the tail current, so gm follows the DAC code while the linear range stays put; the pair runs at about 2.5 V^-1 of gm per unit of tail current. The channel bench runs both blocker frequencies, each at its own best code.
     - blocker_rejection (project row, 200 mVpp at 12 and 20 MHz, GAIN 24, every corner)
   * - F10
     - Each BYPASS edge moved the shared PMOS bias by about 40 mV through the Gm DAC's gate charge and starved every op-amp bias for about 40 ns.
     - minor
     - The Gm DAC has its own pfet diode and steers its whole outputs at the drains, so nothing it switches reaches vbp.
     - notch_ring at both BYPASS edges
   * - F11
     - The biquad's cascode replica followed VCM while its input pair follows the input common mode, leaving about 0.1 V across the pair at 1.0 V input common mode and at the hot crossings.
     - minor
     - The replica's gate is the op-amp's own inputs, which gives 0.14 to 0.17 V across the pair at 0.8 and 1.0 V input common mode at ss_cold and at ff, 85 C, 1.71 V.
     - make crossings at 0.8 and 1.0 V input common mode
   * - F12
     - The notch centre was read by a three-point parabola on a sweep of 24 points a decade. On a notch 0.9 % wide the reading was off by up to 2.3 %, so notch_tuning's 2.63 % against 3 % was not resolved.
     - margin unknown
     - Each centre is read again from a 41-point sweep between the coarse neighbours of its minimum (0.03 % worst on an ideal notch of that width).
     - notch_tuning; known-answer test of the measurement on a narrow series notch between grid points
   * - F13
     - Once the core is drawn its children leave the listed netlist, so a probe or block run that places gm_cell would fail, and parents.sp would give notch_core two definitions.
     - blocks the drawn core
     - notch_core is the listed leaf block and brings in its Gm cells and C2 bank itself. The Gm cells' loops are probed by net name. Every run fails on a "redefinition" warning.
     - loop_stability; every notch row on the extracted core

Review of the signed-off channel
--------------------------------

The signed-off channel was run again from a clean clone, and its netlists,
layout script, model, benches and logic were read by reviewers with no part in
them (rows G1 to G18). Rows marked open are planned for the fourth-order and
bandwidth work, which builds on the redrawn core.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - model_f0 compares the model with the block runs it was built from (gm at every NOTCH code, C2 at every CBANK code, two of the three compared codes inside those sweeps), so its 0.1 % is a fit residue.
     - model row proves nothing
     - Open. gm and its cubic term from the Gm cell's own DC runs, C2 from the bank, C3, CA, CB and the losses at one reference code, and the comparison at three codes outside every parameter run.
     - open: model_f0 with the fourth-order mode
   * - G2
     - power_up saved no node of the gyrator, so the Gm cells' latch on enable (node A at 1.55 V, node B at 0.73 V) would pass, and so would a pair that settles steadily at a wrong difference.
     - row blind to a known failure
     - The bench saves nodes A and B of the core on both sides, and every pair's settled difference must stay within 0.25 V. The core's common modes settle to their own final value, which must lie within 50 mV of VDD/2: the Gm cells' CMFB holds them within about 13 mV (1 sigma) of VCM under mismatch (a 20 mV window failed two of ten samples), and the latch lies 0.2 to 0.65 V away (design notes, gyrator nodes at power-up).
     - power_up, power_up_mismatch; tests of the measurement with a pair settled at a wrong difference and with a latched gyrator, in either order
   * - G3
     - The circuit fault that must move a model figure was caught only by the transistor bench, and a unit test pinned the very length that the fault edits.
     - model fault unchecked
     - Open. A project row on the model's worst gain step and a second fault entry with the same patch.
     - open: faults, with the fourth-order mode
   * - G4
     - The desense iteration never recomputed the node swings, and its compressed gm had no floor (negative at 100 mV on a cubic test core).
     - wrong model answer
     - Open. Swings from the current iterate, damped update, failure on gm at or below zero or on no convergence, a known-answer test.
     - open: model tests, with the fourth-order mode
   * - G5
     - supply_current ran with the test followers off, though the row names the highest-current setting.
     - figure under-reads
     - The supply bench runs at ATSEL 3, NOTCH 31, notch enabled.
     - supply_current
   * - G6 to G9
     - The sequencer's re-entry on a short TEST_EN drop, STROBE timing left unstated, testmode's bridges with an unknown band, settling after each C2 step assumed.
     - tester reads a wrong code
     - Open.
     - open: sequencer_bench and testmode, with the fourth-order mode
   * - G10
     - C3's path was drawn at 17 to 20 ohm a side and the bank's wiring added 28 to 137 % to each bit's switch; the resistance was never extracted.
     - depth at 12 MHz, yield
     - The core is redrawn with wide multi-via paths on the trap and the bank: C3's path is 4.4 and 4.7 ohm a side, each bank bit's wiring under a quarter of its switch, as the layout script prints from its drawn geometry. The recorded extraction with wire resistance gives 23.3 dB at ss_hot and 22.2 dB at ff_cold at 20 MHz, against 32.6 and 24.8 dB capacitance only, but the 200 mVpp blocker at 12 MHz at ff_cold (CBANK 15) falls from 16.4 to 9.4 dB, below its 15 dB: still open for the trap's next change. Tuning was not run on it (several hundred operating points of about 1.5 minutes).
     - design notes (path resistances, extraction with resistance); notch rows
   * - G11
     - Wiring capacitance is extracted at nominal only, while about 1 pF of node B is metal.
     - tuning margin at ss_hot
     - One recorded run with the kit's high-capacitance extraction style, notch, channel and tuning at ss_hot and ff_cold: the top centre at ss_hot falls from 30.7 to 29.1 MHz and notch_tuning's gap rises from 1.0 to 2.97 %, still inside 3 %.
     - design notes (extraction styles)
   * - G12
     - The layout script held a row generator and a left-edge channel router, which ran node A 1 um beside node B for 86 to 89 um in both cells.
     - uncontrolled coupling
     - The script is tables of rows and of line positions drawn by plain loops, with vss lines between every node-A and node-B line and between each cell's outputs and its sources.
     - reading; LVS; core_rejection
   * - G13
     - it1 and it2 were labelled on stubs inside the core, so the DAC could not be wired without drawing inside it.
     - blocks drawing the DAC
     - Both reach the top edge in their own channels and are labelled there; every port is labelled at the edge.
     - reading; LVS
   * - G14
     - At ss, 1.71 V, 85 C with low res and cap a 200 mVpp blocker at 12 MHz was rejected by 12.7 dB (16.6 dB small signal), and at tt, 85 C with low res and cap the 12 MHz small-signal depth was 14.7 dB.
     - misses blocker_rejection at a crossing
     - Kept as a row: signoff/crossings.toml runs the channel bench at both crossings, at least 15 dB. The redrawn core with the Gm cells' 1:1 CMFB mirror gives 13.6 dB at ss_rc_low and 15.2 dB at tt_rc_low. The limit is the Gm pair's headroom at 1.71 V and 85 C, not the wiring; three recorded attempts on the Gm cell's bias and cascode and on the bank switches did not reach 15 dB without losing 4 to 7 dB at 20 MHz, so the row is open in signoff/pending.
     - blocker_rejection_crossings (open)
   * - G15
     - The untrimmed channel corner spans 7.5 to 13.6 MHz over the corners.
     - product spread
     - Open. BW code and trim search.
     - open: trimmed bandwidth row
   * - G16
     - CI took 148.8 of its 150 CPU-minutes, most of it in the extracted core's 1260 finger instances; a second core would not fit.
     - blocks the next mode
     - The channel benches simulate Magic's extraction with each transistor's parallel fingers merged into one instance (m and mult set to the finger count), which equals its fingers at every corner. make merge-check compares it with the finger-by-finger extraction at three codes at tt and ss_hot (at most 0.034 % and 0.071 dB). The channel bench at tt costs 0.25 times its CPU time on the finger-by-finger extraction, side by side, and CI 64 CPU-minutes.
     - make merge-check (recorded in the design notes); the CPU-time table; timed clean-clone runs on 8 and on 2 cores
   * - G17
     - ngspice bins a MOS model by total width unless wnflag=1, while the extraction writes single fingers.
     - latent
     - wnflag=1 in every run's options; the finger rules written for the bins are gone from the cells.
     - every row
   * - G18
     - make typical GAIN=24 NOTCH=19 CBANK=5 stopped on a fresh clone with a redefinition of gm_cell.
     - main command broken
     - The deck includes the leaf cells of the sign-off, each once, with the core's merged extraction when the core is drawn, and prints which netlist of the core it used. .ci/run runs that README line after the tests.
     - CI

Review of the fourth-order and bandwidth plan
---------------------------------------------

The plan's fourth-order mode and BW code were reviewed by hand and with small
numerical models (rows H1 to H5). They are open until those modes are built.

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - Tap 2's damping RC left in circuit with ORDER low costs about 0.6 dB at 10 MHz and 2 dB of section 1's depth.
     - a row fails with ORDER low
     - Open. A switch on its VCM-side plate turns it off with section 2.
     - open: notch_passband_loss and notch_rejection with ORDER low
   * - H2
     - With ORDER high the 10 MHz loss is about 3 dB and section 2 adds about 20 dB.
     - a row fails at ss_hot
     - Open. Tap 2's network sized for tap 2, a 3 dB loss budget, the 40 dB row named at GAIN 24.
     - open: fourth-order rows
   * - H3
     - A 4-bit BW code cannot give steps of 5 % or less over the 1.94:1 needed, and C1's units have no grounded plate.
     - trimmed row fails at an extreme corner
     - Open. BW[4:0] with a unit of 3 to 4.5 % of the fixed part, C1's units switched at a series midpoint.
     - open: trimmed bandwidth row
   * - H4
     - A second extracted core in every channel bench takes CI to about 290 CPU-minutes.
     - blocks landing
     - The core's simulation cost is cut first (G16); the fourth-order mismatch run and the BW end codes go to recorded make targets.
     - open: timed clean-clone runs with the fourth-order mode
   * - H5
     - A 30 dB fourth-order blocker row at 12 MHz fails at the hot low-RC crossings.
     - row set beyond reach
     - Open. The row asks 25 dB at 12 and 20 MHz.
     - open: fourth-order blocker row

Later findings
--------------

Found in runs after the sign-off, outside a review (rows K1 and K2).

.. list-table::
   :header-rows: 1
   :widths: 5 40 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - At CBANK 0 and NOTCH 31, Gm1's common-mode loop had 31 deg at ss_cold; the bench probed CBANK 8 only.
     - misses loop_stability
     - 1:1 cmc mirror at the steered current (58.6 deg).
     - loop_stability; loop_stability_crossings
   * - K2
     - Op-amp CMFB loops broken inside their path had 39.9 deg at ff_cold, 21.3 at the hot crossings; the bench broke only outputs.
     - misses loop_stability
     - 377 kohm sense, Cs scaled with cc, L = 0.5 cascodes (52.3 deg).
     - loop_stability; loop_stability_crossings
