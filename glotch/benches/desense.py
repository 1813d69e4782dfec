"""Desense case on transistors: a 1 MHz wanted tone and a 20 MHz leakage tone 20 dB above it
at the input, GAIN 24, the notch at its best small-signal code, enabled and bypassed.

The wanted signal's margin over the leakage at the output is printed for both,
beside the model's figures that make model records.
"""

import math
import os

from glotch import spice
from glotch.benches.channel import GAIN, OUT, WANTED, WANTED_PEAK, transient
from glotch.benches.common import best_code, emit, run_bench

LEAKAGE = 20e6


def dbv(value):
    return 20 * math.log10(value)


def main():
    _, _, folder = spice.context()
    cbank, notch, _, _ = best_code("desense", GAIN, target=LEAKAGE)
    rows = []
    for state, bypass in (("on", 0), ("off", 1)):
        wanted, leakage = transient(f"desense_{state}", LEAKAGE, cbank, notch, bypass)[OUT]
        margin = dbv(wanted) - dbv(leakage)
        emit(f"wanted_dbv_{state}", dbv(wanted))
        emit(f"leakage_dbv_{state}", dbv(leakage))
        emit(f"margin_db_{state}", margin)
        rows.append(f"transistors,{os.environ.get('SIGNOFF_CORNER', '')},{state},{dbv(wanted):.4g},{dbv(leakage):.4g},{margin:.4g}")
    emit("cbank", cbank)
    emit("notch", notch)
    emit("input_wanted_dbv", dbv(WANTED_PEAK))
    emit("wanted_mhz", WANTED / 1e6)
    (folder / "desense.csv").write_text("source,corner,notch,wanted_dbv,leakage_dbv,margin_db\n" + "\n".join(rows) + "\n")


if __name__ == "__main__":
    run_bench(main, "desense")
