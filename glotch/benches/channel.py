"""Channel bench: the whole channel at GAIN 24 against a 200 mVpp blocker, notch at its best code against bypassed.

A 1 MHz wanted signal of 20 mVpp and a 20 MHz blocker 20 dB above it are
applied differentially at the input; the figure is the output's wanted-to-blocker
ratio with the notch enabled minus the same ratio bypassed. The blocker alone
is also run at 12 MHz, the low end of the band, where the resonator node swings
most. Each case uses the code that best_code's small-signal search picks: the
best on the two C2 codes whose centres at NOTCH 16 lie nearest its frequency,
which need not be the best of all codes.
"""

from glotch import spice
from glotch.benches import common
from glotch.benches.common import TAP, best_code, centres_by_cbank, db, emit, run_bench
from glotch.measure import tone_amplitudes

GAIN = 24
WANTED = 1e6
WANTED_PEAK = 10e-3                 # differential, at the input
BLOCKER_PEAK = 10 * WANTED_PEAK     # 200 mVpp, 20 dB above
BLOCKERS = (20e6, 12e6)
# The notch's ring after a kick falls by 40 dB or more within five cycles (ring bench), so
# a 1 us wait holds no onset; the window holds whole cycles of 1, 12 and 20 MHz.
START, STOP = 1e-6, 3e-6
OUT = "v(outp)-v(outn)"


def transient(name, blocker, cbank, notch, bypass):
    """Peak wanted and blocker amplitudes at the output and at the notch node."""
    incm = spice.input_common_mode()
    wanted, peak = WANTED_PEAK / 2, BLOCKER_PEAK / 2
    waves = [("vsp", "sin", (incm, wanted, WANTED, 0, 0, 0)), ("vbp", "sin", (0, peak, blocker, 0, 0, 0)),
             ("vsn", "sin", (incm, wanted, WANTED, 0, 0, 180)), ("vbn", "sin", (0, peak, blocker, 0, 0, 180))]
    codes = dict(gain=GAIN, notch=notch, cbank=cbank, bypass=bypass)
    table = common.transient(name, codes, waves, STOP, 1e-9, [OUT, TAP])
    return {probe: tone_amplitudes(table["time"], table[probe], [WANTED, blocker], START, STOP)
            for probe in (OUT, TAP)}


def main():
    centres = centres_by_cbank("channel_centres", GAIN)
    worst = None
    for blocker in BLOCKERS:
        mhz = round(blocker / 1e6)
        cbank, notch, ac_rejection, _ = best_code(f"channel_{mhz}mhz", GAIN, target=blocker, centres=centres)
        enabled = transient(f"channel_{mhz}mhz_enabled", blocker, cbank, notch, 0)
        bypassed = transient(f"channel_{mhz}mhz_bypassed", blocker, cbank, notch, 1)
        rejection = db(bypassed[OUT][1] / enabled[OUT][1])
        if blocker == 20e6:
            emit("rejection_db", db(enabled[OUT][0] / enabled[OUT][1]) - db(bypassed[OUT][0] / bypassed[OUT][1]))
        emit(f"blocker_{mhz}mhz_db", rejection)
        emit(f"blocker_{mhz}mhz_tap_db", db(bypassed[TAP][1] / enabled[TAP][1]))
        emit(f"ac_rejection_{mhz}mhz_db", ac_rejection)
        emit(f"best_cbank_{mhz}mhz", cbank)
        emit(f"best_notch_{mhz}mhz", notch)
        worst = rejection if worst is None else min(worst, rejection)
    emit("blocker_rejection_db", worst)


if __name__ == "__main__":
    run_bench(main, "channel")
