"""Tuning bench: the notch centres of the codes that fall in 12 to 30 MHz, and how well they cover it.

The notch core and its DAC run in the input network of PGA A, modelled by bench
resistors and capacitors. Every operating point of the extracted core needs gmin
stepping and costs about a second, so the 512 codes are not all swept twice:

1. A wide sweep of a few codes (every C2 code at mid Gm code, and every fourth Gm
   code at the smallest and largest C2 codes) predicts each code's centre, with
   the C2 and Gm codes taken as acting apart (f0 = gm / 2 pi sqrt(CA CB)).
2. Each code predicted within 11.3 to 31.8 MHz is swept once, finely, around its
   prediction. A code whose minimum falls outside that window is swept wide,
   then finely about what the wide sweep found.

A code predicted outside 11.3 to 31.8 MHz lies more than 3 % outside 12 to 30 MHz
while the predictions hold within 3 %, so it is never the nearest centre to a
frequency in the band unless the gap there is over 3 % already; leaving it out
can only make the figure larger. A prediction off by more than 3 % fails the bench.
"""

import math

import numpy as np

from glotch import spice
from glotch.benches.common import ac_sweeps, emit, run_bench
from glotch.measure import MeasurementError, coverage_gap_pct, notch_centre, notch_window

TAP = "v(tapp)-v(tapn)"
FIXTURE = spice.ROOT / "benches" / "notch_fixture.sp"
WIDE = "dec 100 3meg 120meg"
FINE_POINTS = 81        # 0.2 % apart over +-8 %, so a centre reads within 0.05 %
FINE_SPAN = 1.08        # the prediction's window
MARGIN = 1.06           # predictions land within 1.2 % at tt; 3 % is allowed for, plus the 3 % limit
BAND = (12e6 / MARGIN, 30e6 * MARGIN)   # codes predicted here are swept


def sweep(name, codes, analyses):
    steps = [dict(notch=notch, cbank=cbank, bypass=0) for cbank, notch in codes]
    return ac_sweeps(name, steps, analyses, [TAP], sources="", fixture=FIXTURE)


def centres_of(name, codes, analyses):
    """Centre of each code; None where the sweep's deepest point is at an end."""
    found = {}
    for code, table in zip(codes, sweep(name, codes, analyses)):
        try:
            found[code] = notch_centre(table["frequency"].real, abs(table[TAP]))[0]
        except MeasurementError:
            found[code] = None
    return found


def fine(low, high):
    return f"lin {FINE_POINTS} {low:.6g} {high:.6g}"


def predict(known):
    """Each code's centre from the C2 sweep at NOTCH 16 and the Gm sweeps at CBANK 0 and 15."""
    def ratio(cbank):
        notches = sorted(n for c, n in known if c == cbank and known[(c, n)])
        values = [math.log(known[(cbank, n)] / known[(cbank, 16)]) for n in notches]
        return np.interp(range(32), notches, values)
    low, high = ratio(0), ratio(15)
    predicted = {}
    for cbank in range(16):
        if not known.get((cbank, 16)):
            continue
        share = cbank / 15
        for notch in range(32):
            predicted[(cbank, notch)] = known[(cbank, 16)] * math.exp((1 - share) * low[notch] + share * high[notch])
    return predicted


def main():
    gm_codes = list(range(0, 32, 4)) + [16, 31]
    guide = sorted({(cbank, 16) for cbank in range(16)} | {(c, n) for c in (0, 15) for n in gm_codes})
    known = centres_of("tuning_guide", guide, WIDE)
    for code in [(0, 16), (15, 16), (0, 31), (15, 0), (15, 31)]:
        if not known.get(code):
            raise spice.SimulationError(f"CBANK {code[0]}, NOTCH {code[1]} gives no notch between 3 and 120 MHz")
    predicted = predict(known)
    chosen = sorted(code for code, f0 in predicted.items() if BAND[0] < f0 < BAND[1])
    if not chosen:
        raise spice.SimulationError("no code is predicted between 11.3 and 31.8 MHz")

    centres = centres_of("tuning", chosen, [fine(predicted[c] / FINE_SPAN, predicted[c] * FINE_SPAN) for c in chosen])
    missed = [code for code, f0 in centres.items() if f0 is None]
    if missed:
        wide = sweep("tuning_wide", missed, WIDE)
        windows = {}
        for code, table in zip(missed, wide):
            try:
                windows[code] = notch_window(table["frequency"].real, abs(table[TAP]))
            except MeasurementError as error:
                raise spice.SimulationError(f"CBANK {code[0]}, NOTCH {code[1]}: {error}") from None
        centres.update(centres_of("tuning_again", missed, [fine(*windows[code]) for code in missed]))
        lost = [code for code in missed if centres[code] is None]
        if lost:
            raise spice.SimulationError(f"no centre read for CBANK, NOTCH {lost}")

    errors = [abs(centres[code] / predicted[code] - 1) for code in chosen]
    if max(errors) > MARGIN / 1.03 - 1:
        raise spice.SimulationError(f"a prediction is {100 * max(errors):.1f} % off, more than the selection allows")
    emit("worst_gap_pct", coverage_gap_pct(centres.values()))
    emit("gm_span", known[(15, 31)] / known[(15, 0)])
    emit("lowest_mhz", known[(15, 0)] / 1e6)
    emit("highest_mhz", known[(0, 31)] / 1e6)
    emit("codes_swept", len(centres))
    emit("worst_prediction_pct", 100 * max(errors))
    emit("codes_swept_again", len(missed))
    with open(spice.context()[2] / "centres.csv", "w") as out:
        out.write("cbank,notch,centre_hz,predicted_hz\n")
        for code in chosen:
            out.write(f"{code[0]},{code[1]},{centres[code]:.6g},{predicted[code]:.6g}\n")


if __name__ == "__main__":
    run_bench(main, "tuning")
