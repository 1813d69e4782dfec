"""Core rejection bench: 20 MHz rejection of the notch core alone, enabled against bypassed, at its best code.

The core and the Gm DAC sit in the notch fixture (benches/notch_fixture.sp). The
DAC is not drawn, so its schematic is added to the deck beside the core's netlist.
"""

import math

from glotch import spice
from glotch.benches.common import ac_sweeps, db, emit, run_bench
from glotch.measure import MeasurementError, notch_centre

TAP = "v(tapp)-v(tapn)"
TARGET = 20e6
DAC = spice.ROOT / "cells" / "bias_dac.spice"


def fixture():
    """The notch fixture with the DAC's schematic, written in the run's folder."""
    path = spice.context()[2] / "core_fixture.sp"
    text = (spice.ROOT / "benches" / "notch_fixture.sp").read_text()
    path.write_text(f".include {DAC}\n{text}")
    return path


def sweeps(name, steps, analysis):
    return ac_sweeps(name, steps, analysis, [TAP], sources="", fixture=fixture())


def main():
    # CENTRES AT MID GM CODE
    steps = [dict(notch=16, cbank=0, bypass=1)] + [dict(notch=16, cbank=cbank, bypass=0) for cbank in range(16)]
    tables = sweeps("core_centres", steps, "dec 40 4meg 120meg")
    bypassed = abs(tables[0][TAP])
    centres = {}
    for cbank, table in enumerate(tables[1:]):
        try:
            centres[cbank] = notch_centre(table["frequency"].real, abs(table[TAP]) / bypassed)[0]
        except MeasurementError:
            pass
    if not centres:
        raise spice.SimulationError("no C2 code gives a notch between 4 and 120 MHz")
    ranked = sorted(centres, key=lambda cbank: abs(math.log(centres[cbank] / TARGET)))[:2]

    # REJECTION AT THE TARGET
    def rejections(name, codes):
        steps = [dict(notch=16, cbank=ranked[0], bypass=1)] + [dict(notch=notch, cbank=cbank, bypass=0) for cbank, notch in codes]
        levels = [db(table[TAP][0]) for table in sweeps(name, steps, f"lin 1 {TARGET} {TARGET}")]
        return {code: levels[0] - level for code, level in zip(codes, levels[1:])}

    results = rejections("core_coarse", [(cbank, notch) for cbank in ranked for notch in list(range(0, 32, 4)) + [31]])
    fine = []
    for cbank in ranked:
        best = max((code for code in results if code[0] == cbank), key=results.get)[1]
        fine += [(cbank, notch) for notch in range(max(best - 3, 0), min(best + 4, 32)) if (cbank, notch) not in results]
    if fine:
        results.update(rejections("core_fine", fine))
    (cbank, notch), rejection = max(results.items(), key=lambda item: item[1])
    emit("rejection_db", rejection)
    emit("best_cbank", cbank)
    emit("best_notch", notch)
    emit("centre_mhz", centres[cbank] / 1e6)


if __name__ == "__main__":
    run_bench(main, "core_rejection")
