"""Tuning bench: the notch centre of every (CBANK, NOTCH) code and how well they cover 12 to 30 MHz.

The notch core and its DAC run in the input network of PGA A, modelled by bench
resistors and capacitors, so that 512 operating points stay within budget.
"""


from glotch import spice
from glotch.benches.common import ac_sweeps, emit, run_bench
from glotch.measure import MeasurementError, coverage_gap_pct, notch_centre, notch_window

TAP = "v(tapp)-v(tapn)"
FIXTURE = spice.ROOT / "benches" / "notch_fixture.sp"
FINE_POINTS = 41        # 0.5 % apart between the coarse neighbours, so the centre reads within 0.05 %


def main():
    codes = [(cbank, notch) for cbank in range(16) for notch in range(32)]
    steps = [dict(notch=notch, cbank=cbank, bypass=0) for cbank, notch in codes]
    tables = ac_sweeps("tuning", steps, "dec 24 3meg 120meg", [TAP], sources="", fixture=FIXTURE)
    windows = {}
    for code, table in zip(codes, tables):
        try:
            windows[code] = notch_window(table["frequency"].real, abs(table[TAP]))
        except MeasurementError:
            pass
    if not windows:
        raise spice.SimulationError("no code gives a notch between 3 and 120 MHz")

    # A notch near 20 MHz is about 1 % wide, a tenth of the coarse step, so each
    # one is swept again between the coarse points around its minimum.
    found = sorted(windows)
    fine = ac_sweeps("tuning_fine", [dict(notch=notch, cbank=cbank, bypass=0) for cbank, notch in found],
                     [f"lin {FINE_POINTS} {low:.6g} {high:.6g}" for low, high in (windows[code] for code in found)],
                     [TAP], sources="", fixture=FIXTURE)
    centres = {}
    for code, table in zip(found, fine):
        try:
            centres[code] = notch_centre(table["frequency"].real, abs(table[TAP]))[0]
        except MeasurementError as error:
            raise spice.SimulationError(f"CBANK {code[0]}, NOTCH {code[1]}, fine sweep: {error}") from None

    # At the largest C2 with both end centres in the sweep, where node
    # parasitics matter least, the span of the centre over the Gm codes is the
    # span of gm itself.
    spanned = [cbank for cbank in range(16) if (cbank, 0) in centres and (cbank, 31) in centres]
    if not spanned:
        raise spice.SimulationError("no C2 code has centres at both NOTCH 0 and 31")
    ends = [(max(spanned), 31), (max(spanned), 0)]
    emit("worst_gap_pct", coverage_gap_pct(centres.values()))
    emit("gm_span", centres[ends[0]] / centres[ends[1]])
    emit("lowest_mhz", min(centres.values()) / 1e6)
    emit("highest_mhz", max(centres.values()) / 1e6)
    emit("codes_found", len(centres))
    with open(spice.context()[2] / "centres.csv", "w") as out:
        out.write("cbank,notch,centre_hz\n")
        for (cbank, notch), f0 in sorted(centres.items()):
            out.write(f"{cbank},{notch},{f0:.6g}\n")


if __name__ == "__main__":
    run_bench(main, "tuning")
