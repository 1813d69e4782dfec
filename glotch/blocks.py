"""Block runs that give the channel model its parameters, at the corner that signoff sets."""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from glotch import model, spice
from glotch.benches.common import ac_sweeps

NOTCH_FIXTURE = spice.ROOT / "benches" / "notch_fixture.sp"

# PORTS
# Every node of the core meets an S-parameter port through 1 uF, which is open at DC, so the
# operating point is the core's own and the ports only take the small-signal currents.
PORT_NODES = {"p": ("tapp", "tapn"), "a": ("xnc.ap", "xnc.an"), "b": ("xnc.bp", "xnc.bn")}
PORT_ORDER = [node for pair in PORT_NODES.values() for node in pair]
PORTS = "\n".join(f"cport{k} {node} port{k} 1u\nvport{k} port{k} 0 dc 0 portnum {k} z0 1k"
                  for k, node in enumerate(PORT_ORDER, start=1))
PORT_SWEEP = "lin 5 10meg 30meg"
TAP = "v(tapp)-v(tapn)"


@dataclass
class CoreAdmittance:
    """Differential half-circuit admittances of the notch core between its ports P, A and B."""
    frequency: np.ndarray
    y: dict             # (to, from) -> complex array over frequency


def half_circuit(table):
    """Differential-mode admittances from the single-ended Y matrix of the six ports.

    With vp = -vn = vd/2 on each pair, the current into a side is the half
    circuit's current for a side voltage of vd/2, which gives
    Y = (Ypp - Ypn - Ynp + Ynn)/2 between two pairs.
    """
    index = {}
    for k, node in enumerate(PORT_ORDER, start=1):
        index[node] = k
    y = {}
    for to, (to_p, to_n) in PORT_NODES.items():
        for source, (from_p, from_n) in PORT_NODES.items():
            def entry(i, j):
                name = f"y_{index[i]}_{index[j]}"
                if name not in table:
                    raise spice.SimulationError(f"{name} missing from the S-parameter run")
                return table[name]
            y[(to, source)] = 0.5 * (entry(to_p, from_p) - entry(to_p, from_n)
                                     - entry(to_n, from_p) + entry(to_n, from_n))
    return CoreAdmittance(table["frequency"].real, y)


def port_lines(capacitance):
    return [f"alter cport{k} = {capacitance}" for k in range(1, len(PORT_ORDER) + 1)]


def core_admittances(name, codes, sweep=PORT_SWEEP):
    """Half-circuit admittances of the extracted core for each (cbank, notch), enabled."""
    probes = [f"y_{i}_{j}" for i in range(1, 7) for j in range(1, 7)]
    steps = [dict(notch=notch, cbank=cbank, bypass=0) for cbank, notch in codes]
    tables = ac_sweeps(name, steps, sweep, probes, sources=PORTS, fixture=NOTCH_FIXTURE, verb="sp",
                       lines=[port_lines("1u")] * len(steps))
    return {code: half_circuit(table) for code, table in zip(codes, tables)}


def tap_sweeps(name, codes, sweeps):
    """AC response at the notch node of the core in its fixture, the ports cut off."""
    steps = [dict(notch=notch, cbank=cbank, bypass=0) for cbank, notch in codes]
    return ac_sweeps(name, steps, sweeps, [TAP], sources=PORTS, fixture=NOTCH_FIXTURE,
                     lines=[port_lines("1e-18")] * len(steps))


def element_values(path, names):
    """Values of two-terminal elements (name n1 n2 value) in a deck, by name."""
    values = {}
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) >= 4 and words[0].lower() in names:
            values[words[0].lower()] = spice.number(words[3])
    missing = set(names) - set(values)
    if missing:
        raise spice.SimulationError(f"{path.name} has no " + ", ".join(sorted(missing)))
    return values


def fixture_network():
    """The notch fixture's tap network, as the fixture deck writes it."""
    values = element_values(NOTCH_FIXTURE, ["rap", "rbp", "rdp", "cdp"])
    return model.TapNetwork(values["rap"], values["rbp"], values["rdp"], values["cdp"])


def core_codes(name, notches=range(32), cbanks=range(16), reference_notch=16):
    """The model's core over its codes: the DAC sweep at CBANK 0, the bank sweep at one Gm code."""
    notches = sorted(set(notches) | {reference_notch})
    codes = [(0, notch) for notch in notches] + [(cbank, reference_notch) for cbank in cbanks if cbank]
    runs = core_admittances(name, codes)
    f = runs[codes[0]].frequency
    by_notch = {notch: runs[(0, notch)].y for notch in notches}
    by_cbank = {cbank: runs[(cbank, reference_notch) if cbank else (0, reference_notch)].y[("b", "b")]
                for cbank in cbanks}
    return model.core_codes(f, by_notch, by_cbank, fixture_network(), reference_notch)


# DRAWN PASSIVES
# Each resistor and capacitor is simulated as drawn (the kit's device at its width and length)
# at this corner: resistors by the current from 1 V at DC, capacitors at 1 MHz.
PASSIVE_MODELS = ("sky130_fd_pr__res_high_po", "sky130_fd_pr__cap_mim_m3_1")


def drawn_devices(cell):
    """Kit resistors and MIM capacitors of a cell file: name -> (model, w, l, nodes)."""
    devices = {}
    for line in (spice.ROOT / "cells" / f"{cell}.spice").read_text().splitlines():
        words = line.split(";")[0].split()
        if not words or words[0].startswith("*"):
            continue
        model_name = next((word for word in words if word in PASSIVE_MODELS), None)
        if model_name is None:
            continue
        sizes = dict(word.split("=") for word in words if "=" in word)
        nodes = words[1:words.index(model_name)]
        devices[words[0].lower()] = (model_name, float(sizes["w"]), float(sizes["l"]), nodes)
    if not devices:
        raise spice.SimulationError(f"cells/{cell}.spice has no kit passives")
    return devices


def drawn_values(cell):
    """Value of every kit resistor (ohm) and MIM capacitor (F) of a cell at this corner."""
    header, _, folder = spice.context()
    devices = drawn_devices(cell)
    sizes = sorted({(kind, w, l) for kind, w, l, _ in devices.values()})
    lines = ["vone one 0 dc 1 ac 1"]
    for k, (kind, w, l) in enumerate(sizes):
        terminals = f"t{k} 0 0" if kind.startswith("sky130_fd_pr__res") else f"t{k} 0"
        lines += [f"vs{k} one t{k} dc 0", f"x{k} {terminals} {kind} w={w} l={l}"]
    probes = [f"i(vs{k})" for k in range(len(sizes))]
    control = [".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale",
               "op", f"wrdata {cell}_passives_op.dat {' '.join(probes)}",
               "ac lin 1 1meg 1meg", f"wrdata {cell}_passives_ac.dat {' '.join(probes)}", ".endc"]
    text = spice.deck(f"drawn passives of {cell}", header, None, "\n".join(lines + control), fixture=False)
    spice.run(text, folder, f"{cell}_passives")
    dc = spice.read_table(folder / f"{cell}_passives_op.dat")
    ac = spice.read_table(folder / f"{cell}_passives_ac.dat")
    value = {}
    for k, (kind, w, l) in enumerate(sizes):
        if kind.startswith("sky130_fd_pr__res"):
            value[(kind, w, l)] = 1 / float(np.real(dc[f"i(vs{k})"][0]))
        else:
            value[(kind, w, l)] = float(np.imag(ac[f"i(vs{k})"][0])) / (2 * np.pi * 1e6)
    return {name: value[(kind, w, l)] for name, (kind, w, l, _) in devices.items()}


def channel_network():
    """PGA A's input network as drawn, both sides averaged."""
    values = drawn_values("pga_coarse")
    pair = lambda p, n: 0.5 * (values[p] + values[n])
    return model.TapNetwork(pair("xrap_0", "xran_0"), pair("xrbp_0", "xrbn_0"),
                            pair("xrdp", "xrdn"), pair("xcdp", "xcdn"))


# OP-AMPS
OPAMP_SWEEP = "dec 20 1k 3g"
NOISE_SWEEP = "dec 10 10k 100meg"


def opamp_settings(cell):
    """Parameters of the op-amp instance in a cell file (itail, iout, cc, rz)."""
    for line in (spice.ROOT / "cells" / f"{cell}.spice").read_text().splitlines():
        words = line.split(";")[0].split()
        if "opamp2s" in words:
            return " ".join(word for word in words[words.index("opamp2s") + 1:] if "=" in word)
    raise spice.SimulationError(f"cells/{cell}.spice has no opamp2s")


def open_loop(cells_and_loads):
    """Open-loop gain and input-referred noise of each cell's op-amp at its own settings,
    loaded on each side by a resistor to the common mode. DC feedback through 1 Gohm sets
    the operating point, and 1 F to the drive opens the loop above a few hertz."""
    header, netlist, folder = spice.context()
    lines = [".options sparse", "vsup vdd 0 {vdd}", "vmid vcm 0 {vdd/2}"]
    probes, noises = [], []
    for k, (cell, load) in enumerate(cells_and_loads):
        lines += [f"ib{k} vdd ib{k} 10u",
                  f"vd{k} dp{k} vcm dc 0 ac 1",
                  f"cip{k} ip{k} dp{k} 1", f"cin{k} in{k} vcm 1",
                  f"rfp{k} op{k} in{k} 1g", f"rfn{k} on{k} ip{k} 1g",
                  f"rlp{k} op{k} vcm {load:g}", f"rln{k} on{k} vcm {load:g}",
                  f"xa{k} ip{k} in{k} op{k} on{k} vcm ib{k} vdd 0 opamp2s {opamp_settings(cell)}"]
        probes.append(f"(v(op{k})-v(on{k}))/(v(ip{k})-v(in{k}))")
        noises += [f"noise v(op{k},on{k}) vd{k} {NOISE_SWEEP}", "setplot noise1",
                   f"wrdata opamp_noise{k}.dat inoise_spectrum", "destroy all"]
    control = [".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale",
               f"ac {OPAMP_SWEEP}", f"wrdata opamps.dat {' '.join(probes)}", "destroy all"]
    control += noises + [".endc"]
    spice.run(spice.deck("op-amps open loop", header, netlist, "\n".join(lines + control), fixture=False),
              folder, "opamps")
    table = spice.read_table(folder / "opamps.dat")
    fitted = []
    for k, probe in enumerate(probes):
        noise = spice.read_table(folder / f"opamp_noise{k}.dat")
        amplifier = model.fit_opamp(table["frequency"].real, table[probe])
        amplifier.noise = model.NoiseDensity(noise["frequency"].real, noise["inoise_spectrum"].real)
        fitted.append(amplifier)
    return fitted


def chain(values, stem):
    """Sum of the resistors named stem0, stem1, ... (a drawn series chain)."""
    parts = [value for name, value in values.items() if re.fullmatch(rf"{stem}\d+", name)]
    if not parts:
        raise spice.SimulationError(f"no resistor {stem}*")
    return sum(parts)


def channel():
    """The model's channel from the drawn passives and the op-amps' open-loop runs."""
    bq, pa, pb = drawn_values("biquad"), drawn_values("pga_coarse"), drawn_values("pga_fine")
    # loads: each op-amp's feedback at GAIN 0
    opamps = open_loop([("biquad", bq["xr2p"]), ("pga_coarse", chain(pa, "xrfp0_")),
                        ("pga_fine", chain(pb, "xrfp0_"))])
    sides = []
    for side in "pn":
        c1 = 2 * sum(value for name, value in bq.items() if re.fullmatch(r"xc1[a-z]", name))
        c2 = sum(value for name, value in bq.items() if re.fullmatch(rf"xc2{side}[a-z]", name))
        biquad = model.Biquad(bq[f"xr1{side}"], bq[f"xr2{side}"], bq[f"xr3{side}"], c1, c2, opamps[0])
        tee = "xrs3_0" if side == "p" else "xrs3n_0"
        coarse = [model.Feedback(chain(pa, f"xrf{side}{k}_"), pa[f"xcf{side}{k}"]) for k in range(3)]
        coarse.append(model.Feedback(chain(pa, f"xrt{side}3_"), pa[f"xcf{side}3"], chain(pa, f"xrf{side}3_"), pa[tee]))
        tap = model.TapNetwork(pa[f"xra{side}_0"], pa[f"xrb{side}_0"], pa[f"xrd{side}"], pa[f"xcd{side}"])
        pga_a = model.InvertingStage(coarse, opamps[1], tap=tap)
        fine = [model.Feedback(chain(pb, f"xrf{side}{k}_"), pb[f"xcf{side}{k}"]) for k in range(8)]
        pga_b = model.InvertingStage(fine, opamps[2], rin=chain(pb, f"xra{side}_"))
        sides.append((biquad, pga_a, pga_b))
    return model.Channel(sides)


# NOTCH CORE NOISE
CORE_NOISE_SWEEP = "dec 10 100k 100meg"


def core_noise(core, cbank=8, notch=16):
    """The enabled core's noise current at the tap, per side (A/rtHz), at one code.

    The fixture's tap noise is the core's current and the fixture's own resistors
    through the tap's impedance, so the core's part is what is left once the
    resistors' 4kT Re(Y) is taken off.
    """
    header, netlist, folder = spice.context()
    body = "\n".join([spice.settings(notch=notch, cbank=cbank, bypass=0),
                      "* ngspice's noise analysis refuses KLU, which [spice] options choose for every run",
                      ".options sparse", ".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale",
                      f"noise v(tapp,tapn) vdp {CORE_NOISE_SWEEP}", "setplot noise1",
                      "wrdata core_noise.dat onoise_spectrum", ".endc"])
    spice.run(spice.deck("notch core noise", header, netlist, body, fixture=NOTCH_FIXTURE), folder, "core_noise")
    table = spice.read_table(folder / "core_noise.dat")
    f = table["frequency"].real
    network = fixture_network()
    tap = network.admittance(f) + core.trap(f)
    kt4 = model.thermal(spice.temperature())
    current = table["onoise_spectrum"].real ** 2 / 2 * abs(tap) ** 2 - kt4 * np.real(network.admittance(f))
    if np.any(current <= 0):
        raise spice.SimulationError("the core's noise reads below the fixture's own resistors")
    return model.NoiseDensity(f, np.sqrt(current))


# GM CELL LARGE SIGNAL
# A source across node A sets Gm1's differential input and a 0 V source across node B takes
# its output current, while both common modes stay with the cells' own CMFB loops.
GM_SWEEP = (-0.3, 0.3, 0.01)
GM_FIT_SPAN = 0.2       # differential volts either side of zero


def gm_cubic(name, notches):
    """Gm1's output current per side against its differential input at each Gm code: (x, i)
    with x the side voltage (half the differential)."""
    header, netlist, folder = spice.context()
    vdd = spice.supply()
    low, high, step = GM_SWEEP
    body = [spice.settings(notch=notches[0], cbank=0, bypass=0),
            "vda xnc.ap xnc.an dc 0", "vdb xnc.bp xnc.bn dc 0",
            ".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale"]
    for notch in notches:
        body += spice.alter_codes({"notch": notch, "cbank": 0, "bypass": 0}, vdd)
        body += [f"dc vda {low} {high} {step}", f"wrdata {name}_{notch}.dat i(vdb)", "destroy all"]
    body.append(".endc")
    spice.run(spice.deck("gm cell transfer", header, netlist, "\n".join(body), fixture=NOTCH_FIXTURE), folder, name)
    curves = {}
    for notch in notches:
        table = spice.read_table(folder / f"{name}_{notch}.dat")
        sweep = [key for key in table if key != "i(vdb)"][0]
        curves[notch] = (table[sweep].real / 2, table["i(vdb)"].real)
    return curves
