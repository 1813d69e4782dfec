"""Merged extraction against Magic's finger-by-finger one: notch centre and depth of the core at three codes.

Both netlists sit in the notch fixture with the DAC's schematic. The listed cells carry
the merged core; the second copy swaps in build/extracted/notch_core.spice, which make
layout writes from the same GDS.
"""

import re

import numpy as np

from glotch import spice
from glotch.benches.common import ac_sweeps, emit, run_bench
from glotch.benches.core_rejection import TAP, fixture
from glotch.measure import notch_centre, notch_window

PER_FINGER = spice.ROOT / "build" / "extracted" / "notch_core.spice"
CODES = {"12mhz": (12, 16), "20mhz": (3, 18), "30mhz": (0, 10)}    # (CBANK, NOTCH) near each centre at tt


def per_finger_cells(listed, folder):
    """The listed cells with the core's subcircuit taken from Magic's extraction."""
    if not PER_FINGER.is_file():
        raise spice.SimulationError(f"{PER_FINGER} is missing; make layout writes it")
    core = re.search(r"^\.subckt notch_core .*?^\.ends notch_core\s*$", PER_FINGER.read_text(), re.M | re.S | re.I)
    cells = listed.read_text()
    held = re.search(r"^\.subckt notch_core .*?^\.ends notch_core\s*$", cells, re.M | re.S | re.I)
    if not core or not held:
        raise spice.SimulationError("no notch_core subcircuit to swap")
    path = folder / "cells_per_finger.spice"
    path.write_text(cells[:held.start()] + core.group(0) + cells[held.end():])
    return path


def centre_and_depth(name, netlist, cbank, notch):
    """Centre and depth of the enabled core against bypassed: a coarse sweep, then a fine one
    between the coarse neighbours of the minimum."""
    steps = [dict(notch=notch, cbank=cbank, bypass=1), dict(notch=notch, cbank=cbank, bypass=0)]
    bypassed, enabled = ac_sweeps(name, steps, "dec 100 5meg 80meg", [TAP], sources="", fixture=fixture(), netlist=netlist)
    ratio = np.abs(enabled[TAP]) / np.abs(bypassed[TAP])
    low, high = notch_window(enabled["frequency"].real, ratio)
    bypassed, enabled = ac_sweeps(f"{name}_fine", steps, f"lin 201 {low} {high}", [TAP], sources="", fixture=fixture(),
                                  netlist=netlist)
    centre, level = notch_centre(enabled["frequency"].real, np.abs(enabled[TAP]) / np.abs(bypassed[TAP]))
    return centre, -level


def main():
    _, listed, folder = spice.context()
    netlists = {"merged": None, "fingers": per_finger_cells(listed, folder)}
    worst_centre, worst_depth = 0.0, 0.0
    for label, (cbank, notch) in CODES.items():
        found = {kind: centre_and_depth(f"{kind}_{label}", netlist, cbank, notch) for kind, netlist in netlists.items()}
        centre_pct = 100 * (found["merged"][0] / found["fingers"][0] - 1)
        depth_db = found["merged"][1] - found["fingers"][1]
        emit(f"centre_{label}_mhz", found["fingers"][0] / 1e6)
        emit(f"depth_{label}_db", found["fingers"][1])
        emit(f"centre_error_{label}_pct", centre_pct)
        emit(f"depth_error_{label}_db", depth_db)
        worst_centre = max(worst_centre, abs(centre_pct))
        worst_depth = max(worst_depth, abs(depth_db))
    emit("centre_error_pct", worst_centre)
    emit("depth_error_db", worst_depth)


if __name__ == "__main__":
    run_bench(main, "merge_check")
