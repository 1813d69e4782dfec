"""Figures from waveforms that a deck wrote in $SIGNOFF_DIR; run as a bench's post script."""

import os
import sys
from pathlib import Path

from glotch.measure import MeasurementError, im3_dbc, start_up_time
from glotch.spice import SimulationError, check_log, read_table

TOLERANCE = 0.02
# Output offset at GAIN 24 is about 40 mV (1 sigma) under mismatch; a latched pair sits near a volt.
MAX_DIFFERENCE = 0.25
# The Gm cells hold nodes A and B within about 13 mV (1 sigma) of VCM under mismatch, and their
# latch puts them 0.2 to 0.65 V away, so the core's common modes settle to their own final value.
CORE = ".xnc."
CORE_OFFSET = 0.05
POWER_UP_CASES = 2


def folder():
    name = os.environ.get("SIGNOFF_DIR")
    if not name:
        raise SimulationError("SIGNOFF_DIR is unset")
    return Path(name)


def log_check():
    """Fails on a line of the deck's log that voids a run, as the command benches do."""
    path = folder() / "run.log"
    if not path.is_file():
        raise SimulationError(f"{path} was not written")
    check_log(path.read_text(), "run.log")


def check():
    log_check()
    print("log_clean = 1")


def im3():
    table = read_table(folder() / "im3.dat")
    # 2 us to settle, then one whole period of the 200 kHz tone spacing
    value = im3_dbc(table["time"], table["v(outp)-v(outn)"], 1.0e6, 1.2e6, 2e-6, 7e-6)
    print(f"im3_dbc = {value:.6g}")


def power_up():
    """Time from the start of the ramp until every node has settled within 20 mV.

    Each pair's common mode is judged against VDD/2 and its difference against
    its final value (an offset is no false state, a final difference beyond
    MAX_DIFFERENCE is); vcm against VDD/2. The notch core's nodes A and B settle
    to their own final common mode, which must lie within CORE_OFFSET of VDD/2.
    """
    vdd = float(os.environ["SIGNOFF_VDD"])
    worst, unsettled = 0.0, []
    for case in range(POWER_UP_CASES):
        table = read_table(folder() / f"power_up_{case}.dat")
        nodes = {name: v for name, v in table.items() if name not in ("time", "v(vdd)") and CORE not in name}
        core = {name: v for name, v in table.items() if CORE in name}
        if not core:
            raise MeasurementError(f"power_up_{case}.dat holds no node of the notch core")
        settled, missed = start_up_time(table["time"], nodes, vdd / 2, TOLERANCE, MAX_DIFFERENCE)
        core_settled, core_missed = start_up_time(table["time"], core, vdd / 2, TOLERANCE, MAX_DIFFERENCE, CORE_OFFSET)
        settled, missed = max(settled, core_settled), missed + core_missed
        worst = max(worst, settled)
        unsettled += [f"case {case} {item}" for item in missed]
        print(f"case_{case}_settle_us = {settled * 1e6:.6g}")
    if unsettled:
        raise MeasurementError("never settled within 20 mV: " + "; ".join(unsettled))
    print(f"settle_us = {worst * 1e6:.6g}")


def main():
    jobs = {"check": check, "im3": im3, "power_up": power_up}
    if len(sys.argv) != 2 or sys.argv[1] not in jobs:
        sys.exit("usage: python3 -m glotch.post " + "|".join(jobs))
    try:
        log_check()
        jobs[sys.argv[1]]()
    except (MeasurementError, SimulationError, KeyError) as error:
        sys.exit(f"{sys.argv[1]}: {error}")


if __name__ == "__main__":
    main()
