"""Runs shared by the command benches: AC sweeps of the channel over a list of codes."""

import math
import sys

import numpy as np

from glotch import spice
from glotch.measure import MeasurementError, notch_centre

OUT = "v(outp)-v(outn)"
TAP = "v(xdut.tapp)-v(xdut.tapn)"

# Wanted (with the AC drive) and blocker sources in series on each side. Their
# sines are zero here; the channel bench's transients set them by alter, so that
# the AC searches and the transients of one bench share one reading of the circuit.
AC_SOURCES = """\
vsp srcp bsp dc {incm} ac 0.5 sin({incm} 0 1meg 0 0 0)
vbp bsp 0 dc 0 sin(0 0 20meg 0 0 0)
vsn srcn bsn dc {incm} ac 0.5 180 sin({incm} 0 1meg 0 0 180)
vbn bsn 0 dc 0 sin(0 0 20meg 0 0 180)
vtp tsrcp 0 dc {incm}
vtn tsrcn 0 dc {incm}"""


HELD_TITLE = "held bench"


def held_circuit(fixed, sources):
    """The bench's lines of the circuit that ac_sweeps and transient read once and share:
    every code at its default (each run sets its own by alter), the fixed settings, the sources."""
    return [spice.settings(**fixed), sources]


def ac_sweeps(name, steps, analysis, probes, sources=AC_SOURCES, fixture=True, lines=None, netlist=None,
              with_log=False, verb="ac"):
    """AC analyses in one ngspice run, one for each step (a dict of settings), each saved apart.

    analysis is one ngspice AC sweep for every step, or a list with one a step;
    probes likewise is one list of vectors for every step, or a list of such
    lists, one a step (ngspice cuts a control line near 1,000 characters).
    lines, where given, holds more control lines for each step (alter lines of
    a probe, say), and netlist another copy of the listed cells. verb "sp"
    runs ngspice's S-parameter analysis in place of AC. A step whose
    operating point fails fails the bench. Returns a list of tables, one a step,
    each with the frequency and every probe, and with with_log the log as well.
    """
    header, listed, folder = spice.context()
    netlist = netlist or listed
    vdd = spice.supply()
    analyses = analysis if isinstance(analysis, list) else [analysis] * len(steps)
    saved = probes if probes and isinstance(probes[0], list) else [probes] * len(steps)
    # The circuit holds every code at its default and each run sets all its codes,
    # so that the searches of a bench share one reading of the circuit.
    fixed = {name: value for name, value in steps[0].items() if name not in spice.SOURCES}
    circuit = held_circuit(fixed, sources)
    text = spice.deck(HELD_TITLE, header, netlist, "\n".join(circuit), fixture)
    held = {line.split()[0].lower() for line in text.splitlines() if line.strip()}
    codes = {code: value for code, value in dict(spice.DEFAULTS, **steps[0]).items()
             if code in spice.SOURCES and spice.SOURCES[code][0] in held}
    body = circuit + [".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale"]
    body += spice.alter_codes(codes, vdd)
    for k, step in enumerate(steps):
        (folder / f"{name}_{k}.dat").unlink(missing_ok=True)
        body += spice.alter_codes(step, vdd)
        body += lines[k] if lines else []
        body += [f"{verb} {analyses[k]}", f"wrdata {name}_{k}.dat {' '.join(saved[k])}", "destroy all"]
    body.append(".endc")
    log = spice.run_held(spice.deck(HELD_TITLE, header, netlist, "\n".join(body), fixture), folder, name)
    tables = [spice.read_table(folder / f"{name}_{k}.dat") for k in range(len(steps))]
    return (tables, log) if with_log else tables


def transient(name, codes, waves, stop, step, probes):
    """A transient of the channel fixture that ac_sweeps holds, its codes and inputs set by alter.

    Each code source holds its level through the run. The input sources vsp,
    vbp, vsn and vbn start from their quiet state (DC at the input common mode,
    sines of zero amplitude); waves then sets a source's DC value (kind "dc"),
    or its waveform ("sin", "pulse" or "pwl", with ngspice's values). A DC value
    that differs from the waveform's start would kick the circuit at time 0, so
    the two are set together. Returns the table of the probes.
    """
    header, netlist, folder = spice.context()
    vdd = spice.supply()
    incm = spice.input_common_mode()
    full = {code: value for code, value in dict(spice.DEFAULTS, **codes).items() if code in spice.SOURCES}
    quiet = [("vsp", "dc", incm), ("vsn", "dc", incm), ("vbp", "dc", 0), ("vbn", "dc", 0),
             ("vsp", "sin", (incm, 0, 1e6, 0, 0, 0)), ("vbp", "sin", (0, 0, 20e6, 0, 0, 0)),
             ("vsn", "sin", (incm, 0, 1e6, 0, 0, 180)), ("vbn", "sin", (0, 0, 20e6, 0, 0, 180))]
    body = held_circuit({}, AC_SOURCES) + [".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale"]
    for line in spice.alter_codes(full, vdd):
        source, level = line.split()[1], line.split("=")[1]
        body += [line, f"alter @{source}[pwl] = [ 0 {level} 1 {level} ]"]
    for source, kind, values in quiet + list(waves):
        if kind == "dc":
            body.append(f"alter {source} dc={values:g}")
        else:
            body.append(f"alter @{source}[{kind}] = [ {' '.join(f'{value:g}' for value in values)} ]")
    body += [f"tran {step:g} {stop:g} 0 {step:g}", f"wrdata {name}.dat {' '.join(probes)}", "destroy all", ".endc"]
    spice.run_held(spice.deck(HELD_TITLE, header, netlist, "\n".join(body)), folder, name)
    return spice.read_table(folder / f"{name}.dat")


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


SAMPLED_CBANKS = (0, 3, 6, 9, 12, 15)


def centres_by_cbank(name, gain, notch=16, probe=TAP):
    """Notch centre at each C2 code for one Gm code; None where it falls outside the sweep.

    Six C2 codes are swept, each divided by a bypassed sweep so that the
    channel's own roll-off does not pull the minimum to the top of the sweep.
    The others are interpolated in 1/f0^2, which is linear in C2.
    """
    steps = [dict(gain=gain, notch=notch, cbank=0, bypass=1)]
    steps += [dict(gain=gain, notch=notch, cbank=cbank, bypass=0) for cbank in SAMPLED_CBANKS]
    tables = ac_sweeps(name, steps, "dec 40 4meg 120meg", [probe])
    bypassed = abs(tables[0][probe])
    sampled = {}
    for cbank, table in zip(SAMPLED_CBANKS, tables[1:]):
        try:
            sampled[cbank] = notch_centre(table["frequency"].real, abs(table[probe]) / bypassed)[0]
        except MeasurementError:
            pass
    return interpolate_centres(sampled)


def interpolate_centres(sampled):
    """Centres of all 16 C2 codes from some of them, linear in 1/f0^2 (f0^2 (C2 + CB) is fixed).

    A code outside the sampled ones, or any code with fewer than two samples, has none.
    """
    if len(sampled) < 2:
        return {cbank: sampled.get(cbank) for cbank in range(16)}
    codes = sorted(sampled)
    inverse = np.interp(range(16), codes, [sampled[cbank] ** -2 for cbank in codes])
    return {cbank: sampled.get(cbank) or (float(inverse[cbank] ** -0.5) if codes[0] <= cbank <= codes[-1] else None)
            for cbank in range(16)}


def best_code(name, gain, target=20e6, probe=OUT, candidates=2, centres=None):
    """Code of most rejection at the target frequency, enabled against bypassed.

    The C2 codes whose centres at mid Gm code lie nearest the target are
    taken in turn. The centres at NOTCH 4, 16 and 28 place the Gm code whose
    centre is the target (log f0 is near linear in the code), and the
    rejection is read over two codes either side of it; while the best is at
    an edge of that window, the window moves on. Rejection falls away on both
    sides of the best Gm code. centres, from centres_by_cbank at the same
    gain, spares that sweep where a bench searches more than one target.
    Where no C2 code shows a notch, the best of a coarse grid of codes is
    taken, so that a missing notch reads as a small rejection. Returns
    (cbank, notch, rejection_db, centres).
    """
    centres = centres or centres_by_cbank(name + "_centres", gain)
    found = [cbank for cbank, f0 in centres.items() if f0]

    def enabled(codes):
        return [dict(gain=gain, notch=notch, cbank=cbank, bypass=0) for cbank, notch in codes]

    if not found:
        # No notch anywhere: the rejection is still read, over a coarse grid of codes.
        grid = [(cbank, notch) for cbank in SAMPLED_CBANKS for notch in (0, 16, 31)]
        steps = [dict(gain=gain, notch=16, cbank=0, bypass=1)] + enabled(grid)
        levels = [db(table[probe][0]) for table in ac_sweeps(name + "_grid", steps, f"lin 1 {target} {target}", [probe])]
        results = {code: levels[0] - level for code, level in zip(grid, levels[1:])}
        (cbank, notch), rejection = max(results.items(), key=lambda item: item[1])
        return cbank, notch, rejection, centres
    ranked = sorted(found, key=lambda cbank: abs(math.log(centres[cbank] / target)))[:candidates]

    guide_notches = (4, 16, 28)
    steps = [dict(gain=gain, notch=16, cbank=ranked[0], bypass=1)] * 2
    steps += enabled([(cbank, notch) for cbank in ranked for notch in guide_notches])
    sweeps = [f"lin 1 {target} {target}"] + ["dec 40 4meg 120meg"] * (len(steps) - 1)
    tables = ac_sweeps(name + "_guide", steps, sweeps, [probe])
    reference = db(tables[0][probe][0])
    bypassed = abs(tables[1][probe])
    guides = iter(tables[2:])

    def rejection_at_target(label, codes):
        tables = ac_sweeps(label, enabled(codes), f"lin 1 {target} {target}", [probe])
        return [reference - db(table[probe][0]) for table in tables]

    results = {}
    for cbank in ranked:
        points = []
        for notch in guide_notches:
            table = next(guides)
            try:
                points.append((notch, math.log(notch_centre(table["frequency"].real, abs(table[probe]) / bypassed)[0])))
            except MeasurementError:
                pass
        if len(points) >= 2:
            (n0, y0), (n1, y1) = points[0], points[-1]
            slope = (y1 - y0) / (n1 - n0)
            aim = n0 + (math.log(target) - y0) / slope if slope > 0 else 16
        else:
            aim = 16
        aim = int(round(min(max(aim, 0), 31)))
        todo = list(range(max(aim - 2, 0), min(aim + 2, 31) + 1))
        while todo:
            label = f"{name}_c{cbank}_n{todo[0]}"
            codes = [(cbank, notch) for notch in todo]
            results.update(zip(codes, rejection_at_target(label, codes)))
            best = max((code[1] for code in results if code[0] == cbank), key=lambda n: results[(cbank, n)])
            todo = []
            if best > 0 and (cbank, best - 1) not in results:
                todo += range(max(best - 3, 0), best)
            if best < 31 and (cbank, best + 1) not in results:
                todo += range(best + 1, min(best + 4, 32))
            todo = [notch for notch in todo if (cbank, notch) not in results]
    (cbank, notch), rejection = max(results.items(), key=lambda item: item[1])
    return cbank, notch, rejection, centres

