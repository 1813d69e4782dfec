| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Worst error of a step between adjacent gain codes at 1 MHz, untrimmed | at most 0.3 | 0.027128 | dB | ss_hot | 0.019221 | 0.027128 | met on the schematic |
| Worst gain-step error at 1 MHz under mismatch | at most 0.3 | 0.028123 | dB | tt sample 1 | 0.0095914 | 0.028123 | met on the schematic |
| 20 MHz tone, notch enabled against bypassed, at the best code | at least 15 | 24.387 | dB | ff_cold | 24.387 | 30.802 | met on the schematic |
| 20 MHz notch rejection at the best code under mismatch | at least 15 | 21.096 | dB | tt sample 9 | 21.096 | 24.841 | met on the schematic |
| 20 MHz notch rejection, stretch goal | at least 25 | 24.387 | dB | ff_cold | 24.387 | 30.802 | missed on the schematic (stretch) |
| Worst distance from any frequency in 12 to 30 MHz to the nearest notch centre over all codes | at most 3 | 1.0502 | % | ss_hot | 0.73383 | 1.0502 | met on the schematic |
| Decay of the notch resonator's ring after a kick, enabled and bypassed | at least 20 | 28.697 | dB | ss_hot | 28.697 | 36.204 | met on the schematic |
| IM3 with two 200 mVpp output tones at 1.0 and 1.2 MHz | at most -50 | -107.64 | dBc | ss_cold gain=24 | -124.59 | -107.64 | met on the schematic |
| IM3 at 0 and 24 dB gain, stretch goal | at most -60 | -107.64 | dBc | ss_cold gain=24 | -124.59 | -107.64 | met on the schematic (stretch) |
| Input-referred noise density at 1 MHz and maximum gain, from .noise | at most 40 | 32.531 | nV/rtHz | ss_hot | 23.397 | 32.531 | met on the schematic |
| Supply current in the highest-current setting | at most 9 | 6.0213 | mA | tt | 6.0213 | 6.0213 | met on the schematic |
| Worst phase margin of every differential and common-mode feedback loop, in circuit | at least 45 | 51.675 | deg | ss_cold | 51.675 | 59.506 | met on the schematic |
| Settling of every output and common-mode node after the supply ramp | at most 20 | 9.8094 | us | ff_cold | 9.7957 | 9.8094 | met on the schematic |
| Whole channel: 20 MHz blocker against 1 MHz wanted, notch at its best code against bypassed | at least 15 | 24.506 | dB | tt | 24.506 | 24.506 | met on the schematic |
| Whole channel at every corner: 20 MHz blocker against 1 MHz wanted, notch on against bypassed | at least 15 | 21.999 | dB | ff_cold | 21.999 | 30.416 | met on the schematic |
| Sequencer's C2 code of least output against the model's, with a 20 MHz looped tone | at most 1 | 0 | codes | tt | 0 | 0 | met on the schematic |
| Model's notch frequency against the extracted notch core at three spread codes | at most 3 | 0.11646 | % | ss_hot | 0.07372 | 0.11646 | met on the schematic |
| Failed checks of the self-checking bench against the reference model | at most 0 | 0 |  | tt | 0 | 0 | met |
| Outputs still unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Clock period that the flow closes | at most 20 | 20 | ns | tt | 20 | 20 | met |
| On-chip variation derate, early and late | at least 5 | 5 | % | tt | 5 | 5 | met |
| Worst setup slack of the routed sequencer at the slow and fast corners | at least 0 | 7.9673 | ns | tt | 7.9673 | 7.9673 | met |
| Worst hold slack of the routed sequencer at the slow and fast corners | at least 0 | 0.20729 | ns | tt | 0.20729 | 0.20729 | met |
| Detailed-route and antenna violations of the routed sequencer | at most 0 | 0 |  | tt | 0 | 0 | met |
| Loss at 10 MHz with the notch enabled at its 20 MHz code, against bypassed | at most 1.5 | 1.1712 | dB | ss_hot | 0.24096 | 1.1712 | met on the schematic |
| -3 dB bandwidth of the channel at GAIN 0, notch bypassed | at least 9.5, at most 10.5 | 9.9676 | MHz | tt | 9.9676 | 9.9676 | met on the schematic |
| Settling after the supply ramp over mismatch samples, because a false state that only some parts reach is a yield loss | at most 20 | 9.8549 | us | tt sample 8 | 9.7993 | 9.8549 | met on the schematic |
| Transient rejection of a 200 mVpp differential blocker at the input, at 12 and 20 MHz, GAIN 24, notch at the code its bench's search picks for each: the best small-signal code on the two C2 codes whose centres at NOTCH 16 lie nearest the blocker, not the best of all codes | at least 15 | 16.108 | dB | ff_cold | 16.108 | 23.804 | met on the schematic |
| Extra fall from 1 to 10 MHz at any gain code, against GAIN 0 | at most 1 | 0.32554 | dB | ss_hot | 0 | 0.32554 | met on the schematic |
