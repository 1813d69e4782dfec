"""Runs shared by the command benches: AC sweeps of the channel over a list of codes."""

import math
import sys

from glotch import spice
from glotch.measure import MeasurementError, notch_centre

OUT = "v(outp)-v(outn)"
TAP = "v(xdut.tapp)-v(xdut.tapn)"

AC_SOURCES = """\
vsp srcp 0 dc {incm} ac 0.5
vsn srcn 0 dc {incm} ac 0.5 180
vtp tsrcp 0 dc {incm}
vtn tsrcn 0 dc {incm}"""


def ac_sweeps(name, steps, analysis, probes, sources=AC_SOURCES, fixture=True, lines=None, netlist=None):
    """AC analyses in one ngspice run, one for each step (a dict of settings), each saved apart.

    analysis is one ngspice AC sweep for every step, or a list with one a step.
    lines, where given, holds more control lines for each step (alter lines of
    a probe, say), and netlist another copy of the listed cells. A step whose
    operating point fails fails the bench. Returns a list of tables, one a step,
    each with the frequency and every probe.
    """
    header, listed, folder = spice.context()
    netlist = netlist or listed
    vdd = spice.supply()
    analyses = analysis if isinstance(analysis, list) else [analysis] * len(steps)
    body = [spice.settings(**steps[0]), sources, ".control", "set num_threads=1",
            "set wr_vecnames", "set wr_singlescale"]
    for k, step in enumerate(steps):
        (folder / f"{name}_{k}.dat").unlink(missing_ok=True)
        body += spice.alter_codes(step, vdd)
        body += lines[k] if lines else []
        body += [f"ac {analyses[k]}", f"wrdata {name}_{k}.dat {' '.join(probes)}", "destroy all"]
    body.append(".endc")
    spice.run(spice.deck(f"{name} bench", header, netlist, "\n".join(body), fixture), folder, name)
    return [spice.read_table(folder / f"{name}_{k}.dat") for k in range(len(steps))]


def db(value):
    return 20.0 * math.log10(abs(value))


def run_bench(main, name):
    """Runs a bench's main; a failed simulation or measurement exits non-zero with its reason."""
    try:
        main()
    except (spice.SimulationError, MeasurementError) as error:
        sys.exit(f"{name} bench: {error}")


def emit(name, value):
    """Prints one figure the way signoff reads it."""
    print(f"{name} = {value:.6g}")


def centres_by_cbank(name, gain, notch=16, probe=TAP):
    """Notch centre at each C2 code for one Gm code; None where the sweep holds none.

    Each enabled sweep is divided by a bypassed one, so the channel's own
    roll-off does not pull the minimum to the top of the sweep.
    """
    steps = [dict(gain=gain, notch=notch, cbank=0, bypass=1)]
    steps += [dict(gain=gain, notch=notch, cbank=cbank, bypass=0) for cbank in range(16)]
    tables = ac_sweeps(name, steps, "dec 40 4meg 120meg", [probe])
    bypassed = abs(tables[0][probe])
    centres = {}
    for cbank, table in enumerate(tables[1:]):
        try:
            centres[cbank] = notch_centre(table["frequency"].real, abs(table[probe]) / bypassed)[0]
        except MeasurementError:
            centres[cbank] = None
    return centres


def best_code(name, gain, target=20e6, probe=OUT, candidates=2, centres=None):
    """Code of most rejection at the target frequency, enabled against bypassed.

    The C2 codes whose centres at mid Gm code lie nearest the target are
    searched over every fourth Gm code, then over the codes around the best
    of those. Rejection falls away on both sides of the best Gm code, so the
    second pass finds it. centres, from centres_by_cbank at the same gain,
    spares that sweep where a bench searches more than one target. Returns
    (cbank, notch, rejection_db, centres).
    """
    centres = centres or centres_by_cbank(name + "_centres", gain)
    found = [cbank for cbank, f0 in centres.items() if f0]
    if not found:
        raise spice.SimulationError("no C2 code gives a notch between 4 and 120 MHz")
    ranked = sorted(found, key=lambda cbank: abs(math.log(centres[cbank] / target)))[:candidates]

    def at_target(label, steps):
        tables = ac_sweeps(label, steps, f"lin 1 {target} {target}", [probe])
        return [db(table[probe][0]) for table in tables]

    def enabled(codes):
        return [dict(gain=gain, notch=notch, cbank=cbank, bypass=0) for cbank, notch in codes]

    coarse = [(cbank, notch) for cbank in ranked for notch in list(range(0, 32, 4)) + [31]]
    levels = at_target(name + "_coarse", [dict(gain=gain, notch=16, cbank=ranked[0], bypass=1)] + enabled(coarse))
    bypassed = levels.pop(0)
    results = {code: bypassed - level for code, level in zip(coarse, levels)}
    fine = []
    for cbank in ranked:
        best = max((code for code in results if code[0] == cbank), key=results.get)[1]
        fine += [(cbank, notch) for notch in range(max(best - 3, 0), min(best + 4, 32))
                 if (cbank, notch) not in results]
    if fine:
        levels = at_target(name + "_fine", enabled(fine))
        results.update({code: bypassed - level for code, level in zip(fine, levels)})
    (cbank, notch), rejection = max(results.items(), key=lambda item: item[1])
    return cbank, notch, rejection, centres
