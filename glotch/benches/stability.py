"""Stability bench: loop gain of every feedback loop in the channel.

Each op-amp is broken at its output node, between the output devices' drains
and everything else on that node (Miller capacitor, common-mode sense, the
stage's feedback network and load), by a probe written into a copy of the
op-amp: a series source and a shunt current source on each output, zero at DC,
so the operating point is that of the real channel. Every loop through the
output is in the figure: the differential loop, the common-mode feedback and
the common-mode path through the feedback network.

That break leaves each op-amp's Miller capacitors on the feedback side, so
the second stage's local Miller loop runs through the probe as well and sets
the crossing of the common-mode figure. The common-mode feedback is therefore
also broken on its own, inside its path, at two places with the same
two-run probe: at the gate of the sense device xmc1 (the sense network drives
y, the gate is x) and between the cmfb node and the load gates of xm7 and xm8.
Every other loop stays closed, among them a positive common-mode loop: the
feedback network carries the output common mode to the inputs, and the tail's
output conductance turns it into first-stage current of the sign that moves
the outputs further. With the common-mode feedback opened, that loop has more
than unity gain in the biquad, so the return ratio at these breaks starts near
-|T| (one open-loop pole in the right half-plane). That loop falls through
unity near 0.15 MHz, far below the crossing at 40 to 85 MHz, so the margin at
the crossing, the angle between T and -1 there, is the feedback's own.

Each Gm cell's common-mode loop is broken at its outputs, between the output
devices and the rest of the node, and driven in common mode. A break at the
control net alone would leave the other cell's path closed: through the tails'
output conductance it beats the cascoded output's own conductance, so that
opened loop has a pole in the right half-plane and its Bode margin means
nothing. The output devices are found by net, so the same probe serves the
schematic (outp, outn inside gm_cell) and the flat extracted core (bp, bn and
nets named xgm1_... inside notch_core).
"""


from glotch import spice
from glotch.benches.common import ac_sweeps, emit, run_bench
from glotch.measure import MeasurementError, loop_gain, phase_margin

# cell, its instance in glotch, settings
LOOPS = [("biquad", "xbq", dict(gain=24)), ("biquad", "xbq", dict(gain=24, atsel=1))]
LOOPS += [("pga_coarse", "xpa", dict(gain=8 * k)) for k in range(4)]
LOOPS += [("pga_coarse", "xpa", dict(gain=24, atsel=3))]
LOOPS += [("pga_fine", "xpb", dict(gain=k)) for k in range(8)]

# Gm cells of the notch core at (NOTCH, CBANK): both ends of the DAC at a mid
# C2 code, and the middle and top of the DAC at CBANK 0, where the least
# capacitance sits on Gm1's outputs. The top code has the most tail current;
# at the fast, hot corners the middle one has the least margin. Their
# common-mode loops have a dominant pole near 1 kHz at the high-impedance
# outputs, so their sweeps start lower.
GM_CODES = ((0, 8), (31, 8), (16, 0), (31, 0))

# inputs held at their common mode, so the probe is the only AC source
QUIET = """\
vsp srcp 0 dc {incm}
vsn srcn 0 dc {incm}
vtp tsrcp 0 dc {incm}
vtn tsrcn 0 dc {incm}"""

PROBE = """\
vlgxp lg_xp outp 0
vlgxn lg_xn outn 0
vlgp lg_xp lg_yp dc 0 ac 0
vlgn lg_xn lg_yn dc 0 ac 0
ilgp 0 lg_xp dc 0 ac 0
ilgn 0 lg_xn dc 0 ac 0"""


def subckt_span(lines, name):
    """Indices of the .subckt line of name and of its .ends line."""
    start = next((k for k, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", name]), None)
    if start is None:
        return None
    end = next(k for k in range(start, len(lines)) if lines[k].lower().startswith(".ends"))
    return start, end


# breaks inside the common-mode feedback: name, tag, (device, terminal) moved onto
# the x node, the net that stays on the y side
CMFB_BREAKS = (("sense", "lgs", (("xmc1", 2),), "sense"), ("load", "lgl", (("xm7", 2), ("xm8", 2)), "cmfb"))


def probe_opamp(lines):
    """The op-amp with its output devices moved onto lg_yp/lg_yn behind the probe.

    The gate of the sense device and the gates of the loads are moved onto the
    x nodes of the two breaks of the common-mode feedback, each behind a series
    source and a shunt current source.
    """
    span = subckt_span(lines, "opamp2s")
    if span is None:
        raise spice.SimulationError("the netlist holds no opamp2s")
    start, end = span
    moved = 0
    for k in range(start + 1, end):
        fields = lines[k].split()
        if len(fields) > 5 and fields[0].lower().startswith("x") and "fet_" in fields[5] \
                and fields[1] in ("outp", "outn"):
            fields[1] = "lg_y" + fields[1][-1]
            lines[k] = " ".join(fields)
            moved += 1
    if moved != 4:
        raise spice.SimulationError(f"opamp2s has {moved} output devices on outp/outn, not four")
    probe = PROBE.splitlines()
    for _, tag, terminals, net in CMFB_BREAKS:
        for device, terminal in terminals:
            found = [k for k in range(start + 1, end) if lines[k].split()[:1] == [device]]
            fields = lines[found[0]].split() if len(found) == 1 else []
            if len(fields) <= terminal or fields[terminal] != net:
                raise spice.SimulationError(f"opamp2s has no single {device} with {net} on terminal {terminal}")
            fields[terminal] = f"{tag}_x"
            lines[found[0]] = " ".join(fields)
        probe += [f"v{tag} {tag}_x {net} dc 0 ac 0", f"i{tag} 0 {tag}_x dc 0 ac 0"]
    lines[end:end] = probe


def gm_cells():
    """Each Gm cell's instance in notch_core and the core's nets on its outputs, from the schematic."""
    ports = None
    cells = {}
    for line in (spice.ROOT / "cells" / "gm_cell.spice").read_text().splitlines():
        if line.lower().startswith(".subckt gm_cell"):
            ports = line.split()[2:]
    for line in (spice.ROOT / "cells" / "notch_core.spice").read_text().splitlines():
        fields = line.split(";")[0].split()
        if fields and fields[0].lower().startswith("x") and fields[-1] == "gm_cell":
            nets = dict(zip(ports, fields[1:-1]))
            cells[fields[0].lower()] = (nets["outp"], nets["outn"])
    if not ports or len(cells) != 2:
        raise spice.SimulationError("notch_core does not hold two gm_cell instances")
    return cells


def break_outputs(lines, subckt, outputs, inside, tag):
    """Moves the output devices of one Gm cell behind a common-mode probe named by tag.

    outputs are the nets of the cell's outputs; an output device joins one of
    them to a net inside the cell (inside tells such a net). Either of its
    source and drain may be on the output, as an extraction may swap them.
    """
    span = subckt_span(lines, subckt)
    if span is None:
        raise spice.SimulationError(f"the netlist holds no {subckt}")
    start, end = span
    moved = {net: 0 for net in outputs}
    for k in range(start + 1, end):
        fields = lines[k].split()
        if not (len(fields) > 5 and fields[0].lower().startswith("x") and "fet_" in fields[5]):
            continue
        for here, there in ((1, 3), (3, 1)):
            if fields[here] in outputs and inside(fields[there]):
                moved[fields[here]] += 1
                fields[here] = f"{tag}_y{'pn'[outputs.index(fields[here])]}"
                lines[k] = " ".join(fields)
                break
    if min(moved.values()) == 0:
        raise spice.SimulationError(f"{tag}: no output device on " + ", ".join(net for net, n in moved.items() if not n))
    probe = []
    for side, net in zip("pn", outputs):
        probe += [f"v{tag}{side} {net} {tag}_y{side} dc 0 ac 0", f"i{tag}{side} 0 {net} dc 0 ac 0"]
    lines[end:end] = probe


def probe_gm_cells(lines):
    """Probes on each Gm cell's outputs.

    Returns, for each cell, the path of its probe sources, their tag, and its
    x nodes (the output nets) and y nodes (the output devices' side).
    """
    span = subckt_span(lines, "gm_cell")
    if span is not None:
        ports = set(lines[span[0]].split()[2:])
        break_outputs(lines, "gm_cell", ["outp", "outn"], lambda net: net not in ports, "lgo")
        return {cell: (f"xdut.xnc.{cell}", "lgo", [f"xdut.xnc.{net}" for net in outputs],
                       [f"xdut.xnc.{cell}.lgo_y{side}" for side in "pn"]) for cell, outputs in gm_cells().items()}
    probes = {}
    for cell, outputs in gm_cells().items():
        break_outputs(lines, "notch_core", list(outputs), lambda net, cell=cell: net.startswith(cell + "_"), cell)
        probes[cell] = ("xdut.xnc", cell, [f"xdut.xnc.{net}" for net in outputs],
                        [f"xdut.xnc.{cell}_y{side}" for side in "pn"])
    return probes


def opamp_instance(cell):
    """Path of the op-amp inside one of the channel's cells."""
    for line in (spice.ROOT / "cells" / f"{cell}.spice").read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower().startswith("x") and "opamp2s" in fields:
            return fields[0].lower()
    raise spice.SimulationError(f"{cell} has no op-amp")


def main():
    _, netlist, folder = spice.context()
    lines = netlist.read_text().splitlines()
    probe_opamp(lines)
    gm_probes = probe_gm_cells(lines)
    probed = folder / "cells_probed.spice"
    probed.write_text("\n".join(lines) + "\n")

    # Each loop is measured twice: a voltage run and a current run. A loop is
    # (label, settings, sources, x nodes, y nodes, sign, sweep, either sign at
    # the start): the op-amp loops at the outputs combine two probe halves with
    # the sign, a break inside the CMFB or a Gm cell loop has one.
    opamp_paths = {cell: f"xdut.{instance}.{opamp_instance(cell)}" for cell, instance, _ in LOOPS}
    loops = []
    for cell, instance, codes in LOOPS:
        path = opamp_paths[cell]
        for mode, sign in (("dm", -1), ("cm", 1)):
            label = f"{cell}_{mode}_" + "_".join(f"{key}{value}" for key, value in codes.items())
            loops.append((label, dict(codes), [f"{{0}}.{path}.{{0}}lg{end}" for end in "pn"],
                          [f"{path}.lg_x{end}" for end in "pn"], [f"{path}.lg_y{end}" for end in "pn"], sign,
                          "dec 20 10k 3g", False))
        for name, tag, _, net in CMFB_BREAKS:
            label = f"{cell}_cmfb_{name}_" + "_".join(f"{key}{value}" for key, value in codes.items())
            loops.append((label, dict(codes), [f"{{0}}.{path}.{{0}}{tag}"], [f"{path}.{tag}_x"], [f"{path}.{net}"],
                          1, "dec 20 10k 3g", True))
    for cell, (path, tag, xs, ys) in gm_probes.items():
        for notch, cbank in GM_CODES:
            loops.append((f"gm_cm_{cell}_notch{notch}_cbank{cbank}", dict(notch=notch, cbank=cbank, bypass=0),
                          [f"{{0}}.{path}.{{0}}{tag}{side}" for side in "pn"], xs, ys, 1, "dec 20 10 3g", False))

    every_source = sorted({source for loop in loops for source in loop[2]})
    steps, lines, sweeps, saved = [], [], [], []
    for label, codes, sources, xs, ys, sign, sweep, _ in loops:
        settings = dict(gain=24, notch=16, cbank=8, bypass=0, atsel=0)
        settings.update(codes)
        for kind in ("v", "i"):
            steps.append(settings)
            sweeps.append(sweep)
            saved.append([f"v({node})" for node in xs + ys] + [f"i({source.format('v')})" for source in sources])
            alters = [f"alter @{source.format(other)}[acmag]=0" for source in every_source for other in "vi"]
            alters += [f"alter @{sources[0].format(kind)}[acmag]=1"]
            alters += [f"alter @{source.format(kind)}[acmag]={sign}" for source in sources[1:]]
            lines.append(alters)
    tables = ac_sweeps("stab", steps, sweeps, saved, sources=QUIET, lines=lines, netlist=probed)

    worst = None
    for k, (label, _, sources, xs, ys, sign, _, either) in enumerate(loops):
        vrun, irun = tables[2 * k], tables[2 * k + 1]

        def combine(table, names):
            values = [table[name] for name in names]
            return sum(value * (sign if n else 1) for n, value in enumerate(values)) / len(values)

        vx = combine(vrun, [f"v({node})" for node in xs])
        vy = combine(vrun, [f"v({node})" for node in ys])
        # the probe's own current runs from x to y; the theorem takes it from y to x
        current = -combine(irun, [f"i({source.format('v')})" for source in sources])
        try:
            margin, crossing = phase_margin(vrun["frequency"].real, loop_gain(vx, vy, current), either)
        except MeasurementError as error:
            raise spice.SimulationError(f"{label}: {error}") from None
        emit(f"pm_{label}", margin)
        emit(f"fc_mhz_{label}", crossing / 1e6)
        if worst is None or margin < worst[0]:
            worst = (margin, label)
    emit("phase_margin_deg", worst[0])
    print(f"worst loop: {worst[1]}")


if __name__ == "__main__":
    run_bench(main, "stability")
