import os
from collections import namedtuple
from dataclasses import dataclass
from itertools import groupby, product

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TARGET = os.path.join(ROOT, "build", "layout", "notch_core.gds")

# LAYERS
NWELL, DIFF, TAP, POLY, LICON = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44)
LI, MCON, MET1, VIA1, MET2, VIA2 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44)
MET3, VIA3, MET4, VIA4, MET5 = (70, 20), (70, 44), (71, 20), (71, 44), (72, 20)
NSDM, PSDM, NPC, LVTN, CAPM, RPM, POLYRES = (93, 44), (94, 20), (95, 20), (125, 44), (89, 44), (86, 20), (66, 13)
METALS = [LI, MET1, MET2, MET3, MET4, MET5]

# cut, size, space, margin along x, margin along y; wires meet vias along x, so x takes the larger enclosure
CUTS = {
    LI: (MCON, 0.17, 0.19, 0.06, 0.03),
    MET1: (VIA1, 0.15, 0.17, 0.085, 0.055),
    MET2: (VIA2, 0.2, 0.2, 0.085, 0.065),
    MET3: (VIA3, 0.2, 0.2, 0.09, 0.065),
    MET4: (VIA4, 0.8, 0.8, 0.31, 0.31),
}

# Typical sheet resistance (ohm/sq) and resistance of one cut (ohm), as in the kit's Magic tech file
SHEET = {LI: 12.8, MET1: 0.125, MET2: 0.125, MET3: 0.047, MET4: 0.047, MET5: 0.029}
CUT_OHMS = {MCON: 9.3, VIA1: 4.5, VIA2: 3.41, VIA3: 3.41, VIA4: 0.38, CAPM: 4.5}   # CAPM: via3 on a MIM top plate

# DEVICES
# Sizes, nets and models come from the schematic, which the layout must match.

def instances(cell):
    """Device instances of cells/CELL.spice: name: (nets, model, parameters)."""
    found = {}
    for line in open(os.path.join(ROOT, "cells", f"{cell}.spice")):
        words = line.split(";")[0].split()
        model = next((k for k, word in enumerate(words) if word.startswith("sky130_fd_pr__")), None)
        if words and words[0].startswith("x") and model:
            found[words[0]] = (words[1:model], words[model][len("sky130_fd_pr__"):],
                               {key: float(value) for key, value in (word.split("=") for word in words[model + 1:])})
    return found


GM = instances("gm_cell")
CORE = instances("notch_core") | instances("c2_bank")


def size(name, devices=CORE):
    """w, l and fingers of an instance."""
    parameters = devices[name][2]
    return parameters["w"], parameters["l"], int(parameters.get("nf", 1))


INVERTER_N, INVERTER_P = size("xminv"), size("xpinv")
BYPASS_N, BYPASS_P = size("xmswp"), size("xpswp")
CLAMP = size("xmclap")
UNIT = size("xc3p0")[0]                                   # every MIM unit: C3, C2 and xccn
C2_SWITCHES = {bit: size(f"xmp{bit}") for bit in range(4)}
DIVIDER = (size("xrcn1")[:2] + (5,), size("xrcn2")[:2] + (10,))   # w, l and the segments drawn


def nm(value):
    return int(round(value * 200)) * 5


def snap(value):
    return nm(value) / 1000


@dataclass
class Rect:
    x0: float
    y0: float
    x1: float
    y1: float

    w = property(lambda self: self.x1 - self.x0)
    h = property(lambda self: self.y1 - self.y0)
    cx = property(lambda self: (self.x0 + self.x1) / 2)
    cy = property(lambda self: (self.y0 + self.y1) / 2)

    def grow(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Rect(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def join(self, other):
        return Rect(min(self.x0, other.x0), min(self.y0, other.y0), max(self.x1, other.x1), max(self.y1, other.y1))


class Canvas:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def rect(self, layer, r):
        box = db.Box(nm(r.x0), nm(r.y0), nm(r.x1), nm(r.y1))
        if box.width() <= 0 or box.height() <= 0:
            raise ValueError(f"empty shape on {layer} at {r}")
        self.cell.shapes(self.layout.layer(*layer)).insert(box)
        return r

    def cuts(self, layer, r, size, space):
        """As many square cuts as fit, centred in r; returns the array's extent and keeps its count."""
        count = [max(int((extent + space + 1e-6) // (size + space)), 0) for extent in (r.w, r.h)]
        if not all(count):
            raise ValueError(f"no {layer} cut fits in {r}")
        step, size_nm = nm(size + space), nm(size)
        starts = [nm(low) + (nm(extent) - (n * size_nm + (n - 1) * (step - size_nm))) // 10 * 5
                  for low, extent, n in ((r.x0, r.w, count[0]), (r.y0, r.h, count[1]))]
        shapes = self.cell.shapes(self.layout.layer(*layer))
        for i, j in product(range(count[0]), range(count[1])):
            x, y = starts[0] + i * step, starts[1] + j * step
            shapes.insert(db.Box(x, y, x + size_nm, y + size_nm))
        self.count = count[0] * count[1]
        return Rect(starts[0] / 1000, starts[1] / 1000, (starts[0] + (count[0] - 1) * step + size_nm) / 1000,
                    (starts[1] + (count[1] - 1) * step + size_nm) / 1000)

    def via(self, r, low, high, ex=None, ey=None):
        """Metal on every level from low to high over r with cuts between; returns the cut count of each level."""
        levels = METALS[METALS.index(low):METALS.index(high) + 1]
        for metal in levels:
            self.rect(metal, r)
        found = []
        for metal in levels[:-1]:
            cut, size, space, mx, my = CUTS[metal]
            mx, my = (mx if ex is None else ex), (my if ey is None else ey)
            self.cuts(cut, Rect(r.x0 + mx, r.y0 + my, r.x1 - mx, r.y1 - my), size, space)
            found.append(self.count)
        return found

    def label(self, metal, text, x, y):
        self.cell.shapes(self.layout.layer(metal[0], 5)).insert(db.Text(text, db.Trans(nm(x), nm(y))))


# DEVICES

SD = 0.29           # contacted diffusion between and beyond gates
BAR = (0.25, 0.58)  # gate bar from the diffusion edge
ENDCAP = 0.13


Bar = namedtuple("Bar", "net side first last rect")    # rect: met1


@dataclass
class Row:
    diff: Rect
    strips: list        # (centre x, net)
    bars: list
    buses: dict         # net: met2 bus

    def bar(self, net, side):
        return next(bar.rect for bar in self.bars if (bar.net, bar.side) == (net, side))

    x0 = property(lambda self: self.diff.x0)
    x1 = property(lambda self: self.diff.x1)


def mos(cv, x, y, kind, w, l, gates, diffs, buses, bus_space=0.16, bus_height=None):
    """One diffusion island from (x, y): gates are (net, "t" or "b" for the bar's side), diffs the strips' nets.

    Buses are met2 over the diffusion, top first, each as high as the finger allows or bus_height.
    """
    nf = len(gates)
    pitch = l + SD
    diff = cv.rect(DIFF, Rect(x, y, x + 2 * SD + nf * l + (nf - 1) * SD, y + w))
    pmos = kind.startswith("pfet")
    cv.rect(PSDM if pmos else NSDM, diff.grow(0.125))
    if pmos:
        cv.rect(NWELL, diff.grow(0.2))
    if kind.endswith("lvt"):
        cv.rect(LVTN, diff.grow(0.18))

    # GATES
    spans = [(x + SD + k * pitch, x + SD + k * pitch + l) for k in range(nf)]
    bars, npc = [], {}
    for (net, side), group in groupby(range(nf), gates.__getitem__):
        fingers = list(group)
        left, right = spans[fingers[0]][0], spans[fingers[-1]][1]
        if right - left < 0.33:
            left, right = (left + right) / 2 - 0.165, (left + right) / 2 + 0.165
        low, high = (y + w + BAR[0], y + w + BAR[1]) if side == "t" else (y - BAR[1], y - BAR[0])
        bar = cv.rect(POLY, Rect(snap(left), low, snap(right), high))
        licon = cv.cuts(LICON, bar.grow(-0.08), 0.17, 0.17)
        li = cv.rect(LI, Rect(bar.x0, licon.y0, bar.x1, licon.y1))
        mcon = cv.cuts(MCON, li, 0.17, 0.19)
        bars.append(Bar(net, side, fingers[0], fingers[-1], cv.rect(MET1, mcon.grow(0.06, 0.045))))
        npc[side] = npc[side].join(bar.grow(0.1, 0.02)) if side in npc else bar.grow(0.1, 0.02)
    for k, (net, side) in enumerate(gates):
        low = y - BAR[0] if side == "b" else y - ENDCAP
        high = y + w + BAR[0] if side == "t" else y + w + ENDCAP
        cv.rect(POLY, Rect(spans[k][0], low, spans[k][1], high))
    for r in npc.values():
        cv.rect(NPC, r)

    # SOURCES AND DRAINS
    strips = []
    for k, net in enumerate(diffs):
        centre = x + SD / 2 + k * pitch
        licon = cv.cuts(LICON, Rect(centre - 0.085, y + 0.06, centre + 0.085, y + w - 0.06), 0.17, 0.17)
        li = cv.rect(LI, licon.grow(0, 0.08))
        mcon = cv.cuts(MCON, li, 0.17, 0.19)
        cv.rect(MET1, mcon.grow(0.045, 0.06))
        strips.append((centre, net))

    # BUSES
    found = {}
    height = (w - 0.2 - (len(buses) - 1) * bus_space) / len(buses)
    if height < 0.32:
        raise ValueError(f"{len(buses)} buses do not fit over a {w} um finger")
    if bus_height and len(buses) > 1 and height > bus_height:
        height, bus_space = bus_height, (w - 0.2 - bus_height * len(buses)) / (len(buses) - 1)
    for k, net in enumerate(buses):
        top = y + w - 0.1 - k * (height + bus_space)
        bus = found[net] = cv.rect(MET2, Rect(diff.x0, snap(top - height), diff.x1, snap(top)))
        for centre, strip_net in strips:
            if strip_net == net:
                cv.via(Rect(centre - 0.13, bus.y0, centre + 0.13, bus.y1), MET1, MET2, ex=0.055, ey=0.085)
    return Row(diff, strips, bars, found)


def tap(cv, x0, x1, y, kind, line=None):
    """A substrate (p) or well (n) tap strip from y up, tied to a met3 line if one is given; returns its met1."""
    r = cv.rect(TAP, Rect(x0, y, x1, y + 0.34))
    cv.rect(PSDM if kind == "p" else NSDM, r.grow(0.125))
    if kind == "n":
        cv.rect(NWELL, r.grow(0.2))
    licon = cv.cuts(LICON, r.grow(-0.12, -0.085), 0.17, 0.17)
    li = cv.rect(LI, licon.grow(0.08, 0))
    met1 = cv.rect(MET1, cv.cuts(MCON, li, 0.17, 0.19).grow(0.06, 0.045))
    if line:
        tie(cv, met1, MET1, line, MET3)
    return met1


def resistor(cv, x, y, w, l):
    """res_high_po with its body along y from (x, y); returns the met1 of the lower and upper heads."""
    head = 2.08
    poly = cv.rect(POLY, Rect(x, y, x + w, y + l + 2 * head))
    cv.rect(POLYRES, Rect(x, y + head, x + w, y + head + l))
    cv.rect(PSDM, poly.grow(0.11))
    cv.rect(RPM, poly.grow(max(0.2, (1.27 - w) / 2), 0.2))
    cv.rect(NPC, poly.grow(0.095))
    heads = []
    for low in (y, y + head + l):
        contacts = Rect(x + 0.285, low + (0.0 if low > y else 0.08), x + w - 0.285, low + (2.0 if low > y else 2.08))
        count = max(int((contacts.w + 0.52 + 1e-6) // 0.71), 1)
        start = snap(contacts.cx - (count * 0.19 + (count - 1) * 0.52) / 2)
        for k in range(count):
            cv.rect(LICON, Rect(start + k * 0.71, contacts.y0, start + k * 0.71 + 0.19, contacts.y1))
        li = cv.rect(LI, Rect(x, contacts.y0 - 0.08, x + w, contacts.y1 + 0.08))
        mcon = cv.cuts(MCON, li.grow(-min(0.08, (w - 0.17) / 2), -0.1), 0.17, 0.19)
        heads.append(cv.rect(MET1, mcon.grow(0.06)))
    return heads


def serpentine(cv, x, y, w, length, parts, pitch):
    """A poly resistor of parts equal segments in series; returns its two free heads."""
    lengths = [snap(length / parts)] * (parts - 1)
    lengths.append(snap(length - sum(lengths)))
    heads = [resistor(cv, x + k * pitch, y, w, part) for k, part in enumerate(lengths)]
    # One implant over all segments: separate ones would stand closer than their spacing.
    cv.rect(RPM, Rect(x - 0.3, y - 0.2, x + (parts - 1) * pitch + w + 0.3, y + max(lengths) + 2 * 2.08 + 0.2))
    for k in range(parts - 1):
        cv.rect(MET1, heads[k][1 - k % 2].join(heads[k + 1][1 - k % 2]))
    return heads[0][0], heads[-1][1 - (parts - 1) % 2]


# WIRING

def vline(cv, x, y0, y1):
    return cv.rect(MET3, Rect(snap(x - 0.3), min(y0, y1), snap(x + 0.3), max(y0, y1)))


def hline(cv, layer, y, x0, x1, width):
    return cv.rect(layer, Rect(min(x0, x1), snap(y - width / 2), max(x0, x1), snap(y + width / 2)))


def tie(cv, wire, layer, line, line_layer):
    """Extend a horizontal wire to a vertical line and join them there; returns the cut counts.

    A line not drawn yet grows to reach the wire.
    """
    line.y0, line.y1 = min(line.y0, wire.y0), max(line.y1, wire.y1)
    cv.rect(layer, Rect(min(wire.x0, line.x0), wire.y0, max(wire.x1, line.x1), wire.y1))
    if line_layer == layer:
        return []
    low, high = sorted((layer, line_layer), key=METALS.index)
    height = max(wire.h, 1.6 if high == MET5 else 0.33)
    width = max(line.w, 1.6 if high == MET5 else 0.5)
    return cv.via(Rect(snap(line.cx - width / 2), snap(wire.cy - height / 2), snap(line.cx + width / 2),
                       snap(wire.cy + height / 2)), low, high)


def bar_tie(cv, bar, line):
    """A gate bar to a vertical met3 line, by met2 from the bar's end nearest the line."""
    end = Rect(bar.x0, bar.y0, bar.x0 + 0.32, bar.y1) if line.cx < bar.cx else Rect(bar.x1 - 0.32, bar.y0, bar.x1, bar.y1)
    cv.via(end, MET1, MET2, ex=0.085, ey=0.055)
    tie(cv, end, MET2, line, MET3)


# GM CELL

# UNITS
# A unit is a few fingers in a row that share diffusion; side t or b puts the finger's gate bar above or below.
UNITS = {
    "cascode": {"A": [("xc1", "t")] * 2, "B": [("xc2", "t")] * 2},
    "load": {"F": [("xf1", "b")] * 2, "G": [("xf1", "b"), ("xl1", "t")], "f": [("xf2", "b")] * 2, "g": [("xf2", "b"), ("xl2", "t")]},
    "bias": {"P": [("xpb", "b"), ("xpbc", "t"), ("xpbc", "t"), ("xpb", "b")], "Q": [("xpr", "b")] * 2,
             "Y": [("xpy", "b"), ("xpyc", "t"), ("xpyc", "t"), ("xpy", "b")],
             "Z": [("xpd", "b"), ("xpdc", "t"), ("xpdc", "t"), ("xpd", "b")]},
    "nfet cascode": {"A": [("xn1", "t")] * 2, "B": [("xn2", "t")] * 2},
    "pair": {"A": [("xm1", "t")] * 2, "B": [("xm2", "b")] * 2, "a": [("xm1", "b")] * 2, "b": [("xm2", "t")] * 2},
    "mirror": {letter: [(name, "t")] * 2 for letter, name in
               {"1": "xt1", "2": "xt2", "D": "xmd", "R": "xtr", "K": "xtk", "C": "xtc", "A": "xta", "B": "xtb"}.items()},
}

# ROWS
# Top first: kind, units of each island ("|" between islands, "x" a dummy finger), buses top first.
# The pair sources s1 and s2 keep to the outer buses of their rows, away from each other, and each tail has rows
# of its own (xt1 outside, xt2 inside): capacitance on the sources, and most of all between them, bypasses the
# degeneration and costs notch depth. Rows without a rail bus reach the taps in met1.
ROWS = [
    ("pfet_01v8_lvt", "cascode", "x|A|BB|AA|BB|AA|BB|A|x", ["ln", "outn", "outp", "lp"]),
    ("pfet_01v8_lvt", "cascode", "x|B|AA|BB|AA|BB|AA|B|x", ["ln", "outn", "outp", "lp"]),
    ("pfet_01v8_lvt", "cascode", "x|A|BB|AA|BB|AA|BB|A|x", ["ln", "outn", "outp", "lp"]),
    ("pfet_01v8_lvt", "cascode", "x|B|AA|BB|AA|BB|AA|B|x", ["ln", "outn", "outp", "lp"]),
    ("pfet_01v8_lvt", "load", "xFgfGFgfGFgfGx", ["ln", "vdd", "lp"]),
    ("pfet_01v8_lvt", "load", "xfGFgfGFgfGFgx", ["ln", "vdd", "lp"]),
    ("pfet_01v8_lvt", "load", "xFgfGFgfGFgfGx", ["ln", "vdd", "lp"]),
    ("pfet_01v8_lvt", "load", "xfGFgfGFgfGFgx", ["ln", "vdd", "lp"]),
    ("pfet_01v8_lvt", "bias", "xPPPQQx", ["vdd", "pb", "vbp", "vg"]),
    ("pfet_01v8_lvt", "bias", "xYYYYYY|c|x", ["vdd", "py", "cmc", "vbc"]),
    ("pfet_01v8_lvt", "bias", "xZZZZZZx", ["vdd", "pd", "cmd"]),
    ("pfet_01v8_lvt", "bias", "k|h|j", ["vdd"]),
    ("nfet_01v8_lvt", "nfet cascode", "x|A|BB|AA|BB|A|n|x", ["dn", "outn", "dp", "outp", "dr", "vbp", "vss"]),
    ("nfet_01v8_lvt", "pair", "x|A|BB|AA|BB|A|x", ["s1", "dn", "dp", "s2"]),
    ("nfet_01v8_lvt", "pair", "x|b|aa|bb|aa|b|r|x", ["s1", "dn", "sr", "dr", "dp", "s2"]),
    ("nfet_01v8_lvt", "degeneration", "x|d|m|x", ["s1", "gt", "sm", "s2"]),
    ("nfet_01v8_lvt", "cmfb", "x|e|x", ["cmd", "ca", "cmc", "cb"]),
    ("nfet_01v8", "mirror", "x111111K111111x", ["s1", "sm"]),
    ("nfet_01v8", "mirror", "x222222C222222x", ["vbc", "s2"]),
    ("nfet_01v8", "mirror", "xABRDDRABABx", ["ibias", "sr", "ca", "cb"]),
    ("nfet_01v8", "mirror", "xBARDDBABAx", ["ibias", "sr", "ca", "cb"]),
    ("nfet_01v8", "mirror", "x222222C222222x", ["vbc", "s2"]),
    ("nfet_01v8", "mirror", "x111111K111111x", ["s1", "sm"]),
]

# SINGLE ISLANDS
SINGLES = {
    "x": [("dummy", "t")], "c": [("xpc", "t")], "n": [("xnrp", "t")], "r": [("xmrp", "t")] * 2,
    "k": [("xph1", "t")], "h": [("xph2", "b")], "j": [("xph3", "t")],
    "d": [("xr1", "t"), ("xr2", "t")], "m": [("xmt", "b")],
    "e": [("xm5", "b"), ("xm6", "t"), ("xm6", "t"), ("xm5", "b"), ("xm7", "b"), ("xm8", "t"), ("xm8", "t"), ("xm7", "b")],
}
GM_BUS = 0.36       # buses in the Gm rows: little current flows, and capacitance on outputs and sources costs depth

# CHANNELS
# Vertical met3 lines beside the rows, at x from the rows' edge outward. Node A's and node B's lines keep a vss
# line between them, and so do the outputs and the pair sources. The port lines keep 2.6 um from their
# neighbours for less capacitance on the nodes.
LEFT = [("ln", 1.4), ("vdd", 3.0), ("vbp", 4.6), ("vg", 6.2), ("vcn", 7.8), ("dn", 9.4), ("s1", 11.0),
        ("vss", 12.6), ("outp", 15.8), ("vss", 19.0), ("inp", 22.2), ("inn", 25.4)]
RIGHT = [("lp", 1.4), ("py", 3.0), ("cmc", 4.6), ("vbc", 6.2), ("cmd", 7.8), ("ca", 9.4), ("cb", 11.0), ("sr", 12.6),
         ("dr", 14.2), ("dp", 15.8), ("gt", 17.4), ("sm", 19.0), ("vcm", 20.6), ("s2", 22.2), ("vss", 23.8),
         ("outn", 27.0), ("vss", 30.2), ("ibias", 31.8)]


def chain(fingers):
    """Diffusion nets along a row of fingers given as (drain, source), turning each finger as its neighbour needs."""
    for first in (fingers[0][::-1], fingers[0]):
        diffs = list(first)
        for drain, source in fingers[1:]:
            if diffs[-1] == source:
                diffs.append(drain)
            elif diffs[-1] == drain:
                diffs.append(source)
            else:
                break
        else:
            return diffs
    raise ValueError(f"no diffusion can be shared along {fingers}")


def finger(name):
    w, l, nf = size(name, GM)
    return w / nf, l


def bar_jogs(cv, row, buses, tap_strip):
    """Join each dummy's gate bar to its strips and the tap above, and a diode's drain to its own bar, in met1."""
    last = len(row.strips) - 2
    for bar in row.bars:
        if bar.net in ("vss", "vdd"):
            if bar.first == 0 and bar.last == last:
                strips = range(len(row.strips))    # a dummy island of its own, which no bus reaches
            else:
                strips = [bar.first + 1 if bar.last > bar.first or bar.last == last else bar.first]
            centres = [row.strips[strip][0] for strip in strips]
            cv.rect(MET1, Rect(min(centres) - 0.13, row.diff.y1 - 0.3, max(centres) + 0.13, tap_strip.y1))
            cv.rect(MET1, bar.rect.join(Rect(min(centres) - 0.13, bar.rect.y0, max(centres) + 0.13, bar.rect.y1)))
        elif bar.net not in buses:
            for centre, net in (row.strips[bar.first], row.strips[bar.last + 1]):
                if net == bar.net:
                    low, high = (bar.rect.y0, row.diff.y0 + 0.3) if bar.side == "b" else (row.diff.y1 - 0.3, bar.rect.y1)
                    cv.rect(MET1, Rect(centre - 0.13, low, centre + 0.13, high))
                    cv.rect(MET1, bar.rect.join(Rect(centre - 0.13, bar.rect.y0, centre + 0.13, bar.rect.y1)))


def rail_down(cv, rows, tap_strip):
    """Join the rail's strips of rows that have no rail bus to the tap strip below them, in met1."""
    for row in rows:
        for centre, net in row.strips:
            if net in ("vss", "vdd"):
                cv.rect(MET1, Rect(centre - 0.13, tap_strip.y0, centre + 0.13, row.diff.y0 + 0.3))


def island_row(cv, y, kind, units, pattern, buses, tap_strip):
    """A row of islands below y. Every device of the row has the row's finger width; lengths may differ by island."""
    rail = "vdd" if kind.startswith("pfet") else "vss"
    islands = [sum((SINGLES[letter] if letter in SINGLES else UNITS[units][letter] for letter in part), [])
               for part in pattern.split("|")]
    width, default = finger(next(name for group in islands for name, _ in group if name != "dummy"))
    y -= 0.6 + BAR[1] + width
    placed, cursor = [], 0
    for fingers in islands:
        nets, gates, length = [], [], None
        for name, side in fingers:
            if name == "dummy":
                nets.append((rail, rail))
                gates.append((rail, side))
                continue
            fw, fl = finger(name)
            if abs(fw - width) > 1e-6 or length is not None and abs(fl - length) > 1e-6:
                raise ValueError(f"{name} does not share the finger size of its island")
            if kind != GM[name][1]:
                raise ValueError(f"{name} is not a {kind}")
            length = fl
            drain, gate, source = GM[name][0][:3]
            nets.append((drain, source))
            gates.append((gate, side))
        length = default if length is None else length
        row = mos(cv, cursor, y, kind, width, length, gates, chain(nets), buses, bus_height=GM_BUS)
        bar_jogs(cv, row, buses, tap_strip)
        placed.append(row)
        cursor = row.x1 + 0.6
    for net in buses:
        cv.rect(MET2, placed[0].buses[net].join(placed[-1].buses[net]))
    whole = placed[0].diff.join(placed[-1].diff)
    cv.rect(PSDM if kind.startswith("pfet") else NSDM, whole.grow(0.125))
    if kind.endswith("lvt"):
        cv.rect(LVTN, whole.grow(0.18))
    return placed


@dataclass
class GmCell:
    cell: db.Cell
    lines: list         # (net, met3 line)
    box: Rect           # rows and channels

    def placed(self, line, x, y, mirror):
        """A line of an instance placed upside down at (x, y), and mirrored in x if asked."""
        return Rect(x - line.x1 if mirror else x + line.x0, y - line.y1, x - line.x0 if mirror else x + line.x1, y - line.y0)

    def line(self, net, x, y, mirror):
        return self.placed(next(line for name, line in self.lines if name == net), x, y, mirror)


def gm_cell(layout):
    """One Gm cell as a cell of its own: rows from x = 0 hanging from y = 0, channels beside them."""
    cv = Canvas(layout, "gm_cell")
    rows, taps, pending, nwell, y = [], [], [], None, 0.0
    for kind, units, pattern, buses in ROWS + [("nfet", None, None, None)]:
        well = "n" if kind.startswith("pfet") else "p"
        if well == "p" and nwell is None:
            nwell = y
            y -= 1.0
        # Taps are drawn once the rows' width is known.
        y -= 0.34
        strip = Rect(0, y, 1.0, y + 0.34)
        taps.append((well, strip))
        rail_down(cv, pending, strip)
        if pattern is None:
            break
        placed = island_row(cv, y, kind, units, pattern, buses, strip)
        rows += placed
        pending = [] if ("vdd" if well == "n" else "vss") in buses else placed
        y = placed[0].diff.y0 - (BAR[1] + 0.6)
    y -= 0.6
    right = max(row.x1 for row in rows)
    straps = [("vss" if well == "p" else "vdd", tap(cv, 0, right, strip.y0, well)) for well, strip in taps]
    cv.rect(NWELL, Rect(-0.6, nwell + 0.3, right + 0.6, 0.4))

    # DEGENERATION RESISTOR
    width, length = size("xrg", GM)[:2]
    y -= 1.0 + length / 4 + 2 * 2.08
    first, last = serpentine(cv, 4.0, y, width, length, 4, 1.8)
    heads = [("vg", first), ("gt", last)]
    bottom = y - 1.0

    # LINES
    buses = [(net, bus) for row in rows for net, bus in row.buses.items()]
    bars = [(bar.net, bar.rect) for row in rows for bar in row.bars if bar.net not in ("vss", "vdd")]
    places = {}
    for net, wire in buses + bars + heads + straps:
        places.setdefault(net, []).append(wire.cy)
    lines = []
    for table, edge, sign in ((LEFT, 0.0, -1), (RIGHT, right, 1)):
        for net, offset in table:
            low, high = (bottom, 0.0) if net == "vss" else (min(places[net]) - 0.6, max(places[net]) + 0.6)
            lines.append((net, vline(cv, edge + sign * offset, low, high)))
    main = dict(reversed(lines))     # the first line of each net takes its ties

    # TIES
    for net, bus in buses:
        if net in main:
            tie(cv, bus, MET2, main[net], MET3)
    for net, bar in bars:
        if net in main:
            bar_tie(cv, bar, main[net])
    for net, head in heads:
        end = Rect(head.x0, head.cy - 0.3, head.x1, head.cy + 0.3) if head.w < 1.0 else Rect(head.x1 - 0.6, head.cy - 0.3, head.x1, head.cy + 0.3)
        cv.via(end, MET1, MET2, ex=0.055)
        tie(cv, end, MET2, main[net], MET3)
    for net, strip in straps:
        tie(cv, strip, MET1, main[net], MET3)
    box = Rect(min(line.x0 for _, line in lines), bottom, max(line.x1 for _, line in lines), 0.4)
    return GmCell(cv.cell, lines, box)


# CAPACITOR ARRAY

# Top row first; upper case is the p side. E: C3, A to D: C2 bits 0 to 3, F: fixed part of C2, ".": dummy.
# The first column is C3's and the ring of dummies is added around the whole.
ARRAY = [
    "EDdDdDdDd",
    "edCdCcDcD",
    "eDcAbBaCd",
    "EdCbFfBcD",
    "EDcB..bCd",
    "edCaBbAcD",
    "eDcDcCdCd",
    "EdDdDdDdD",
]
PLATE = 0.2         # met3 beyond capm
TAB = 8.0           # below each capm for the row's bottom-plate tracks
GAP = 1.2           # between bottom plates
DUMMY = 6.0         # width of the dummy ring
RAIL = 2.0          # met5 top-plate rails, one in each gap between rows, p and n sides in turn
# Gaps between rows, bottom first, with the sides whose rails they take. The sides take turns outward from the
# middle gap, which takes both (p below n), so that both sides have as many rails and as many of them next to
# the dummy ring.
RAIL_GAPS = ["p", "n", "p", "n", "pn", "p", "n", "p", "n"]
TRACK_SPACE = 0.35

# A bottom-plate track is as wide as the units it feeds need (0.4 um each, 0.5 to 1.6 um), so that
# the small bits and the rows with few units add little capacitance.
TRACK = (0.4, 0.5, 1.6)             # C3's short tracks are 2 um
FINGERS = {"s": 2.0, "vss": 2.0}   # plate fingers down to the track; 1.0 otherwise


def unit(letter):
    """(top plate net, bottom plate net) of a slot."""
    side = "p" if letter.isupper() else "n"
    kind = letter.upper()
    if kind == "E":
        return f"a{side}", f"s{side}"
    if kind == "F":
        return f"b{side}", "vss"
    if kind in "ABCD":
        return f"b{side}", f"bank_s{side}{'ABCD'.index(kind)}"
    return "vss", "vss"


def kind(net):
    return "vss" if net == "vss" else net[-1] if net.startswith("bank") else "s"


# A unit's rail is (side, net, gap, y). The array's tracks are (side, net, met2 track) and its rails
# (side, net, met5 rail, gap).
Unit = namedtuple("Unit", "top bottom capm finger finger_cuts stripe_cuts neck neck_cuts rail")
Array = namedtuple("Array", "box units tracks rails")


def capacitor_array(cv):
    """The array from (0, 0) up and to the right."""
    columns = [DUMMY] + [UNIT] * len(ARRAY[0]) + [DUMMY]
    rows = [DUMMY] + [UNIT] * len(ARRAY) + [DUMMY]
    lefts = [PLATE + sum(width + 2 * PLATE + GAP for width in columns[:k]) for k in range(len(columns))]
    bottoms = [TAB + sum(height + PLATE + GAP + TAB for height in rows[:k]) for k in range(len(rows))]
    boundary = lefts[2] - PLATE - GAP / 2
    arr = Array(Rect(0, 0, lefts[-1] + DUMMY + PLATE, bottoms[-1] + DUMMY + PLATE), [], [], [])
    centres = [(bottoms[k] + rows[k] + bottoms[k + 1]) / 2 for k in range(len(rows) - 1)]
    rail_y = {(k, side): centres[k] + (len(sides) - 1) * (2.4 if side == "n" else -2.4)
              for k, sides in enumerate(RAIL_GAPS) for side in sides}

    for row, (slot_bottom, slot_height) in enumerate(zip(bottoms, rows)):
        letters = "." * len(columns) if row in (0, len(rows) - 1) else "." + ARRAY[len(rows) - 2 - row] + "."
        slots = []
        for column, (slot_left, slot_width) in enumerate(zip(lefts, columns)):
            top_net, bottom_net = unit(letters[column])
            dummy = letters[column] == "."
            width, height = (slot_width, slot_height) if dummy else (UNIT, UNIT)
            capm = Rect(snap(slot_left + (slot_width - width) / 2), slot_bottom, snap(slot_left + (slot_width + width) / 2),
                        slot_bottom + height)
            slots.append(("left" if column <= 1 else "right", capm, top_net, bottom_net, dummy))

        # TRACKS
        # A track runs from its farthest unit to the array's edge only.
        track_of = {}
        for side in ("left", "right"):
            # The p side's tracks first, then vss, then the n side's
            names = sorted({bottom for where, _, _, bottom, _ in slots if where == side},
                           key=lambda net: (1 if net == "vss" else 0 if net.split("_")[-1][1] == "p" else 2, net))
            low = slot_bottom - TAB + 0.3
            for net in names:
                reach = [capm.cx for where, capm, _, bottom, dummy in slots if (where, bottom) == (side, net) and not dummy]
                width = 0.4 if net == "vss" else 2.0 if kind(net) == "s" else min(max(TRACK[0] * len(reach), TRACK[1]), TRACK[2])
                reach = reach or [capm.cx for where, capm, _, bottom, _ in slots if (where, bottom) == (side, net)]
                x0, x1 = (-0.5, max(reach) + 1.0) if side == "left" else (min(reach) - 1.0, arr.box.x1 + 0.5)
                track_of[side, net] = cv.rect(MET2, Rect(x0, snap(low), x1, snap(low + width)))
                arr.tracks.append((side, net, track_of[side, net]))
                low += width + TRACK_SPACE
            if low - TRACK_SPACE > slot_bottom - 0.3:
                raise ValueError(f"row {row} has too many bottom-plate tracks for its tab")

        # UNITS
        for side, capm, top_net, bottom_net, dummy in slots:
            cv.rect(CAPM, capm)
            cv.rect(MET3, capm.grow(PLATE))
            track = track_of[side, bottom_net]
            finger_width = FINGERS.get("vss" if dummy else kind(bottom_net), 1.0)
            plate_finger = cv.rect(MET3, Rect(capm.cx - finger_width / 2, track.y0 - 0.1, capm.cx + finger_width / 2, capm.y0))
            cuts = cv.via(Rect(plate_finger.x0, track.y0, plate_finger.x1, track.y1), MET2, MET3, ex=0.085, ey=0.1)[0]
            # The top plate is contacted along one met4 stripe only: met4 over the rest of the capm would add
            # nothing but capacitance between the plates in the extraction.
            stripe = cv.rect(MET4, Rect(capm.x0 + 0.2, capm.cy - 1.0, capm.x1 - 0.2, capm.cy + 1.0))
            cv.cuts(VIA3, stripe.grow(-0.14), 0.2, 0.6)
            stripe_cuts = cv.count
            if dummy:
                short = Rect(plate_finger.x0, plate_finger.y0, plate_finger.x1, capm.y0 - 0.4)
                cv.rect(MET4, Rect(short.x0, short.y0, short.x1, stripe.y1))
                cv.cuts(VIA3, short.grow(-0.1), 0.2, 0.6)
                continue
            # A met4 neck, clear of the plate's finger, takes the stripe to its side's rail above or below.
            single = [k for k in (row - 1, row) if RAIL_GAPS[k] == top_net[1]]
            gap = single[0] if single else next(k for k in (row - 1, row) if top_net[1] in RAIL_GAPS[k])
            neck_x = capm.cx + 1.6 + 1.0
            y_rail = rail_y[gap, top_net[1]]
            reach = (stripe.y0, y_rail + RAIL / 2) if gap == row else (y_rail - RAIL / 2, stripe.y1)
            neck = cv.rect(MET4, Rect(neck_x - 1.0, reach[0], neck_x + 1.0, reach[1]))
            # C3's necks widen to 3.2 um where they meet the rail, which takes two via4 cuts. They widen away
            # from the plate's finger, which a dummy above or below shorts to its top plate in met4.
            junction = Rect(neck.x0, y_rail - RAIL / 2, neck.x0 + (3.2 if kind(bottom_net) == "s" else 2.0), y_rail + RAIL / 2)
            arr.units.append(Unit(top_net, bottom_net, capm, plate_finger, cuts, stripe_cuts, neck,
                                  cv.via(junction, MET4, MET5)[0], (side, top_net, gap, y_rail)))

    for side, net, gap, y_rail in sorted({unit.rail for unit in arr.units}):
        x0, x1 = (-0.5, boundary - 1.0) if side == "left" else (boundary + 1.0, arr.box.x1 + 0.5)
        arr.rails.append((side, net, cv.rect(MET5, Rect(x0, y_rail - RAIL / 2, x1, y_rail + RAIL / 2)), gap))
    return arr


# PERIPHERY

# Vertical lines beside the array: (net, x from the array's edge, width). The p and n sides' switched nodes
# keep apart with vss between them, since coupling between them acts across node B while the bits are off.
LEFT_LINES = [("sp", -3.75, 4.5), ("vss", -7.1, 1.0), ("sn", -10.45, 4.5)]
RIGHT_LINES = [("bank_sp3", 4.25, 5.5), ("bank_sp2", 9.1, 3.0), ("bank_sp1", 12.2, 2.0), ("bank_sp0", 14.55, 1.5),
               ("vss", 16.4, 1.0), ("bank_sn0", 18.25, 1.5), ("bank_sn1", 20.6, 2.0), ("bank_sn2", 23.7, 3.0),
               ("bank_sn3", 28.55, 5.5)]
# Node buses in met5 (net, x from the array's edge, width); the outer bus's rails pass under the inner one in met4
NODE_BUSES = {"left": [("an", -16.3, 3.2), ("ap", -25.5, 3.2)], "right": [("bn", 39.0, 3.2), ("bp", 48.0, 3.2)]}
# Node lines in met5 between the array and the Gm cells (net, y from the array's top, width)
BAND = [("an", 15.0, 3.2), ("ap", 22.0, 3.2), ("vss", 29.0, 1.6), ("bn", 35.0, 2.4), ("bp", 41.0, 2.4)]
SERVICE = [("vss", 10.0), ("vdd", 8.0), ("vcm", 6.0), ("vcn", 4.0)]   # met2 lines above the array, y from its top
BOTTOM = ["vss", "vdd", "vcm", "bypass", "vcn"]   # met4 lines along the lower edge, top first
LEFT_GATES = {"p": ("c3", "c2"), "n": ("c0", "c1")}   # bank gate ties that leave their row to the left
# Gm cells from the left, upside down so that the outputs are next to the node lines; xgm2 is mirrored,
# so that its output lines and xgm1's input lines meet in the middle
GM_PORTS = {"it2": (True, {"inp": "bn", "inn": "bp", "outp": "ap", "outn": "an"}),
            "it1": (False, {"inp": "ap", "inn": "an", "outp": "bp", "outn": "bn"})}


def pending(x, width):
    """A vertical line whose ends are set by the wires tied to it; drawn once they are all known."""
    return Rect(snap(x - width / 2), 1e9, snap(x + width / 2), -1e9)


# Vertical met3 lines beside the array by (side, net), vertical met5 node buses and horizontal met4 lines along the
# lower edge by net, the left edge, and the cut counts of the ties on the paths
Frame = namedtuple("Frame", "lines nodes bottom pin_x ties")


def rail_tie(cv, rail, bus, inner):
    """A met5 rail to its node bus, under the inner bus in met4 if it is in the way; returns the jumper."""
    if not min(rail.cx, bus.cx) < inner.cx < max(rail.cx, bus.cx):
        tie(cv, rail, MET5, bus, MET5)
        return None
    # The jumper is narrower than the rail to keep its overlap with the inner bus small.
    low, high = rail.cy - 0.8, rail.cy + 0.8
    before = Rect(inner.x0 - 4.8, low, inner.x0 - 1.6, high)
    after = Rect(inner.x1 + 1.6, low, inner.x1 + 4.8, high)
    pads = [before, after] if bus.cx > rail.cx else [after, before]
    cv.rect(MET5, Rect(min(rail.x0, pads[0].x0), low, max(rail.x1, pads[0].x1), high))
    jumper = cv.rect(MET4, pads[0].join(pads[1]))
    cuts = [cv.via(pad, MET4, MET5)[0] for pad in pads]
    tie(cv, pads[1], MET5, bus, MET5)
    return jumper, cuts


def c2_switches(cv, fr, x, y_top, y_pin):
    """The bank switches with each side's row under its own bottom-plate lines, and the clamps of node B.

    Bit 3 sits at the end of its row under its own line, and the n row mirrors the p row. Each gate net
    has a line on either side of the rows, so that no two gate ties cross.
    """
    rows, y = {}, y_top - 0.34 - 1.0
    finger = C2_SWITCHES[0][0] / C2_SWITCHES[0][2]
    for side, order in (("p", ((3, "t"), (2, "b"), (1, "t"), (0, "b"))), ("n", ((0, "b"), (1, "t"), (2, "b"), (3, "t")))):
        gates, diffs = [], ["vss"]
        for bit, where in order:
            w, l, nf = C2_SWITCHES[bit]
            gates += [(f"c{bit}", where)] * nf
            diffs += [f"bank_s{side}{bit}", "vss"] * (nf // 2)
        y -= finger
        buses = [f"bank_s{side}{bit}" for bit, _ in order]
        rows[side] = row = mos(cv, x[side], y, "nfet_01v8", finger, 0.15, gates, diffs, buses[:2] + ["vss"] + buses[2:])
        for net, bus in row.buses.items():
            fr.ties[net] = (bus, tie(cv, bus, MET2, fr.lines["right", net], MET3))
        y -= 1.0 + 0.34 + 1.0
    for low, row in ((rows["p"].diff.y1 + 1.0, rows["p"]), (rows["n"].diff.y1 + 1.0, rows["p"].diff.join(rows["n"].diff)),
                     (rows["n"].diff.y0 - 1.34, rows["n"])):
        tap(cv, row.x0, row.x1, low, "p", fr.lines["right", "vss"])

    # CLAMPS OF B
    w, l, nf = CLAMP
    y = rows["n"].diff.y0 - 1.34 - 1.0 - w / nf
    clamps = mos(cv, x["n"], y, "nfet_01v8_lvt", w / nf, l, [("bypass", "t")] * (2 * nf), ["vcm", "bp", "vcm", "bn", "vcm"],
                 ["bp", "vcm", "bn"])
    tap(cv, clamps.x0, clamps.x1, y - 1.34, "p", fr.lines["right", "vss"])
    for node in ("bp", "bn"):
        tie(cv, clamps.buses[node], MET2, fr.nodes[node], MET5)
    risers = {net: pending(x["n"] - 2.5 - 1.1 * k, 0.6) for k, net in enumerate(("vcm", "bypass"))}
    tie(cv, clamps.buses["vcm"], MET2, risers["vcm"], MET3)
    bar_tie(cv, clamps.bar("bypass", "t"), risers["bypass"])
    for net, line in risers.items():
        line.y0 = fr.bottom[net].y0
        cv.rect(MET3, line)
        cv.via(Rect(line.x0, fr.bottom[net].y0, line.x1, fr.bottom[net].y1), MET3, MET4)

    # GATE LINES
    y_join = y - 2.5
    left = {f"c{bit}": pending(x["p"] - 1.0 - 1.1 * bit, 0.6) for bit in range(4)}
    right = {f"c{bit}": pending(rows["n"].x1 + 1.2 + 1.1 * bit, 0.6) for bit in range(4)}
    for side, row in rows.items():
        for bar in row.bars:
            bar_tie(cv, bar.rect, (left if bar.net in LEFT_GATES[side] else right)[bar.net])
    for bit in range(4):
        net = f"c{bit}"
        join = hline(cv, MET2, y_join - 1.0 * bit, left[net].x0, right[net].x1, 0.5)
        for line in (left[net], right[net]):
            tie(cv, join, MET2, line, MET3)
        left[net].y0 = y_pin
        cv.rect(MET3, left[net])
        cv.rect(MET3, right[net])
        cv.label(MET3, net, left[net].cx, y_pin + 0.2)


def switch_row(cv, fr, x, y, side, risers):
    """The bypass switch pair of one side: nfet (enable) and pfet (bypass) on one set of buses."""
    node, switched = f"n{side}", f"s{side}"
    fets, left = [], x
    for (w, l, nf), kind, gate, well, rail in ((BYPASS_N, "nfet_01v8_lvt", ("enable", "t"), "p", fr.lines["left", "vss"]),
                                               (BYPASS_P, "pfet_01v8_lvt", ("bypass", "b"), "n", risers["vdd"])):
        fet = mos(cv, left, y, kind, w / nf, l, [gate] * nf, [node, switched] * (nf // 2) + [node], [node, switched])
        bar_tie(cv, fet.bar(*gate), risers[gate[0]])
        for y_tap in (fet.diff.y1 + 1.0, y - 1.34):
            tap(cv, fet.x0, fet.x1, y_tap, well, rail)
        fets.append(fet)
        left = fet.x1 + 3.5
    nfet, pfet = fets
    for net in (node, switched):
        cv.rect(MET2, nfet.buses[net].join(pfet.buses[net]))
    fr.ties[switched] = (nfet.buses[switched], tie(cv, nfet.buses[switched], MET2, fr.lines["left", switched], MET3))
    pin = hline(cv, MET2, nfet.buses[node].cy, fr.pin_x, nfet.x0, nfet.buses[node].h)
    cv.label(MET2, node, pin.x0 + 0.2, pin.cy)
    cv.rect(NWELL, Rect(pfet.x0 - 0.4, pfet.diff.y0 - 1.9, pfet.x1 + 0.4, pfet.diff.y1 + 1.9))
    return y - 1.34


def notch_controls(cv, fr, x, y_top, risers_x):
    """Clamps of nodes A and S, both bypass switch pairs and the control inverter, hanging from y_top."""
    risers = {net: vline(cv, risers_x + 1.1 * k, fr.bottom["bypass"].y0 - 0.5, y_top)
              for k, net in enumerate(["enable", "bypass", "vcm", "vdd"])}
    for net in ("bypass", "vcm", "vdd"):
        cv.via(Rect(risers[net].x0, fr.bottom[net].y0, risers[net].x1, fr.bottom[net].y1), MET3, MET4)

    # CLAMPS OF A AND S
    w, l, nf = CLAMP
    nodes = ["ap", "an", "sp", "sn"]
    diffs = ["vcm"] + [net for node in nodes for net in (node, "vcm")]
    y = y_top - 0.34
    tap(cv, x, x + 4.0, y, "p", fr.lines["left", "vss"])
    y -= 1.0 + w
    clamps = mos(cv, x, y, "nfet_01v8_lvt", w / nf, l, [("bypass", "t")] * (nf * len(nodes)), diffs,
                 ["ap", "vcm", "an", "sp", "sn"])
    for node in ("ap", "an"):
        tie(cv, clamps.buses[node], MET2, fr.nodes[node], MET5)
    for node in ("sp", "sn"):
        tie(cv, clamps.buses[node], MET2, fr.lines["left", node], MET3)
    tie(cv, clamps.buses["vcm"], MET2, risers["vcm"], MET3)
    bar_tie(cv, clamps.bar("bypass", "t"), risers["bypass"])

    # BYPASS SWITCHES
    y -= 1.0 + 0.34
    tap(cv, x, x + 4.0, y, "p", fr.lines["left", "vss"])
    for side in "pn":
        y -= 1.0 + BYPASS_N[0] / BYPASS_N[2] + 1.34
        y = switch_row(cv, fr, x, y, side, risers)

    # INVERTER
    y -= 1.0 + 0.34
    strip = tap(cv, x, x + 4.0, y, "n", risers["vdd"])
    w, l, nf = INVERTER_P
    pfet = mos(cv, x, y - 1.0 - w, "pfet_01v8", w, l, [("bypass", "b")], ["vdd", "enable"], ["enable", "vdd"])
    cv.rect(NWELL, Rect(x - 0.4, pfet.diff.y0 - 0.2, x + 4.4, strip.y1 + 0.4))
    w, l, nf = INVERTER_N
    y = pfet.diff.y0 - 1.8 - w
    nfet = mos(cv, x, y, "nfet_01v8", w, l, [("bypass", "t")], ["vss", "enable"], ["enable", "vss"], bus_space=0.14)
    tap(cv, x, x + 4.0, y - 1.34, "p", fr.lines["left", "vss"])
    tie(cv, nfet.buses["vss"], MET2, fr.lines["left", "vss"], MET3)
    for row, net in ((nfet, "enable"), (pfet, "enable"), (pfet, "vdd")):
        tie(cv, row.buses[net], MET2, risers[net], MET3)
    bar_tie(cv, nfet.bar("bypass", "t"), risers["bypass"])
    bar_tie(cv, pfet.bar("bypass", "b"), risers["bypass"])
    return y - 1.34


def drop(cv, head, line):
    """A resistor head or a pad down to a horizontal met4 line, by a met3 riser."""
    cv.via(Rect(head.cx - 0.3, head.cy - 0.3, head.cx + 0.3, head.cy + 0.3), MET1, MET3)
    riser = vline(cv, head.cx, line.cy, head.cy)
    cv.via(Rect(riser.x0, line.y0, riser.x1, line.y1), MET3, MET4)


def cascode_bias(cv, fr, x, y_top):
    """The cascode bias divider (vdd to vcn to vss) and its MIM, hanging from y_top."""
    (w1, l1, n1), (w2, l2, n2) = DIVIDER
    y = y_top - snap(max(l1 / n1, l2 / n2)) - 2 * 2.08
    for left, w, l, n, nets in ((x, w1, l1, n1, ("vdd", "vcn")), (x + n1 * 1.0 + 2.0, w2, l2, n2, ("vcn", "vss"))):
        for head, net in zip(serpentine(cv, left, y, w, l, n, 1.0), nets):
            drop(cv, head, fr.bottom[net])

    # MIM
    left = x + (n1 + n2) * 1.0 + 6.0
    capm = cv.rect(CAPM, Rect(left, y_top - UNIT, left + UNIT, y_top))
    cv.rect(MET3, capm.grow(PLATE))
    cv.rect(MET4, capm.grow(-0.2))
    cv.cuts(VIA3, capm.grow(-0.34), 0.2, 0.6)
    drop(cv, Rect(capm.cx - 0.3, capm.y0 - PLATE - 0.6, capm.cx + 0.3, capm.y0 - PLATE), fr.bottom["vss"])
    cv.rect(MET3, Rect(capm.cx - 0.3, capm.y0 - PLATE - 0.6, capm.cx + 0.3, capm.y0))
    # The top plate leaves by met4 and meets met3 well clear of the capm, as Magic asks.
    exit = Rect(capm.x1 + 2.0, capm.y0 + 2.0, capm.x1 + 2.6, capm.y0 + 2.6)
    cv.rect(MET4, Rect(capm.x1 - 1.0, exit.y0, exit.x1, exit.y1))
    cv.via(exit, MET3, MET4)
    riser = vline(cv, exit.cx, fr.bottom["vcn"].cy, exit.y1)
    cv.via(Rect(riser.x0, fr.bottom["vcn"].y0, riser.x1, fr.bottom["vcn"].y1), MET3, MET4)


# PATH RESISTANCE
# Each path is a list of pieces (ohms, share of the path's current). A piece carrying a share f of the
# current counts as f^2 of its resistance, which gives the resistance in series with the whole capacitance.

def metal(layer, length, width):
    return SHEET[layer] * abs(length) / width


def rungs(arr, side, net):
    """The tracks of a bottom-plate line, lowest first, with the units each one feeds."""
    tracks = sorted((track.cy, track) for where, name, track in arr.tracks if (where, name) == (side, net))
    units = [unit for unit in arr.units if unit.bottom == net]
    return [(track, [unit for unit in units if track.y0 <= unit.finger.y0 + 0.1 <= track.y1]) for _, track in tracks]


def tapered(line, share):
    """A bottom-plate line narrows with the share of the current it carries, for less capacitance."""
    return max(1.0, snap(line.w * share))


def bottom_path(arr, fr, side, net):
    """From the switch's diffusion bus up the bottom-plate line and along the tracks to every unit's plate."""
    line = fr.lines[side, net]
    bus, cuts = fr.ties[net]
    steps = rungs(arr, side, net)
    units = [unit for _, here in steps for unit in here]
    pieces = [(metal(MET2, bus.x0 - line.cx if bus.x0 > line.cx else 0, bus.h), 1), (CUT_OHMS[VIA2] / cuts[0], 1)]
    y, left = bus.cy, len(units)
    for track, here in steps:
        here = sorted(here, key=lambda unit: abs(unit.capm.cx - line.cx))
        pieces.append((metal(MET3, track.cy - y, tapered(line, left / len(units))), left / len(units)))
        pieces.append((CUT_OHMS[VIA2] / fr.ties[side, net, track.cy][0], len(here) / len(units)))
        x = line.cx
        for k, unit in enumerate(here):
            pieces.append((metal(MET2, unit.capm.cx - x, track.h), (len(here) - k) / len(units)))
            pieces.append((metal(MET3, unit.capm.y0 - track.cy, unit.finger.w) + CUT_OHMS[VIA2] / unit.finger_cuts,
                           1 / len(units)))
            x = unit.capm.cx
        y, left = track.cy, left - len(here)
    return pieces


def top_path(arr, fr, net, node, ports):
    """From every C3 unit's top plate along its rail and up the node bus to the farthest Gm port on the node line."""
    bus = fr.nodes[net]
    units = [unit for unit in arr.units if unit.top == net]
    pieces = [(CUT_OHMS[CAPM] / unit.stripe_cuts + metal(MET4, unit.neck.cx - unit.capm.cx, 2.0)
               + metal(MET4, unit.capm.cy - unit.rail[3], unit.neck.w) + CUT_OHMS[VIA4] / unit.neck_cuts, 1 / len(units))
              for unit in units]
    y, below = None, 0
    for _, rail, gap in sorted((rail.cy, rail, gap) for _, name, rail, gap in arr.rails if name == net):
        share = sum(unit.rail[2] == gap for unit in units) / len(units)
        jumper = fr.ties[net, rail.cy]
        if jumper:
            met4, cuts = jumper
            pieces.append((metal(MET5, units[0].neck.cx - rail.x0, rail.h) + metal(MET5, rail.x0 - met4.x1, met4.h)
                           + metal(MET4, met4.w, met4.h) + sum(CUT_OHMS[VIA4] / count for count in cuts)
                           + metal(MET5, met4.x0 - bus.cx, met4.h), share))
        else:
            pieces.append((metal(MET5, units[0].neck.cx - bus.cx, rail.h), share))
        if y is not None:
            pieces.append((metal(MET5, rail.cy - y, bus.w), below))
        y, below = rail.cy, below + share
    pieces.append((metal(MET5, node.cy - y, bus.w), 1))
    pieces.append((metal(MET5, max(abs(line.cx - bus.cx) for line in ports), node.h), 1))
    return pieces


def path_table(arr, fr, band, ports):
    def total(pieces):
        return sum(ohms * share ** 2 for ohms, share in pieces)

    rows = [(f"C3 {side}", total(bottom_path(arr, fr, "left", f"s{side}")),
             total(top_path(arr, fr, f"a{side}", band[f"a{side}"], ports[f"a{side}"])), 5.0) for side in "pn"]
    # The limit is a quarter of the switch's Ron at ss_cold, about 1000 ohm um / w.
    rows += [(f"C2 bit {bit} {side}", total(bottom_path(arr, fr, "right", f"bank_s{side}{bit}")), 0.0, 1000 / w / 4)
             for side in "pn" for bit, (w, l, nf) in C2_SWITCHES.items()]
    print(f"{'path':12s} {'switch to plates':>17s} {'plates to node A':>17s} {'total':>7s} {'limit':>7s}  (ohm)")
    for name, bottom, top, limit in rows:
        print(f"{name:12s} {bottom:17.2f} {f'{top:.2f}' if top else '':>17s} {bottom + top:7.2f} {limit:7.1f}")


def main():
    layout = db.Layout()
    layout.dbu = 0.001
    cv = Canvas(layout, "notch_core")
    gm = gm_cell(layout)
    arr = capacitor_array(cv)
    box = arr.box

    # TIES TO THE ARRAY
    lines = {("left", net): pending(box.x0 + x, width) for net, x, width in LEFT_LINES}
    lines |= {("right", net): pending(box.x1 + x, width) for net, x, width in RIGHT_LINES}
    nodes = {net: pending((box.x0 if side == "left" else box.x1) + x, width)
             for side, buses in NODE_BUSES.items() for net, x, width in buses}
    fr = Frame(lines, nodes, {}, box.x0 + NODE_BUSES["left"][-1][1] - 8.5, {})
    for side, net, track in arr.tracks:
        fr.ties[side, net, track.cy] = tie(cv, track, MET2, lines[side, net], MET3)
    for side, net, rail, gap in arr.rails:
        fr.ties[net, rail.cy] = rail_tie(cv, rail, nodes[net], nodes[NODE_BUSES[side][0][0]])
    x_right = box.x1 + NODE_BUSES["right"][-1][1] + 5.0
    y_pin = -57.5
    for k, net in enumerate(BOTTOM):
        fr.bottom[net] = hline(cv, MET4, -50 - 1.6 * k, fr.pin_x, x_right, 1.0)
        cv.label(MET4, net, fr.pin_x + 0.2, fr.bottom[net].cy)

    # BELOW THE ARRAY
    notch_controls(cv, fr, 0.5, -2.0, 40.0)
    cascode_bias(cv, fr, 60.0, -4.0)
    c2_switches(cv, fr, {"p": box.x1 + 1.6, "n": box.x1 + 17.5}, -2.0, y_pin)

    # GM CELL PLACES
    # Every port line of node A stays right of the A buses, which cross the lower node lines.
    gm_x = [fr.nodes["an"].x1 + 2.0 + gm.box.x1]
    gm_x.append(gm_x[0] - gm.box.x0 + 3.0 - gm.box.x0)
    if gm_x[1] + gm.box.x1 > fr.nodes["bn"].x0 - 3.0:
        raise ValueError("the Gm cells reach the node B buses")
    gm_y = box.y1 + BAND[-1][1] + BAND[-1][2] / 2 + 3.0 + gm.box.y1
    y_top = gm_y - gm.box.y0 + 1.0

    # SERVICE LINES
    service = {}
    for k, (net, y) in enumerate(SERVICE):
        service[net] = hline(cv, MET2, box.y1 + y, fr.pin_x + 0.5, x_right - 3.0, 1.2)
        line = vline(cv, fr.pin_x + 1.0 + 1.1 * k, fr.bottom[net].cy, service[net].cy)
        cv.via(Rect(line.x0, fr.bottom[net].y0, line.x1, fr.bottom[net].y1), MET3, MET4)
        cv.via(Rect(line.x0, service[net].y0, line.x1, service[net].y1), MET2, MET3)
    # The vss lines beside the array stop below the service lines, where the Gm cells' own lines come down.
    for side in ("left", "right"):
        line = fr.lines[side, "vss"]
        line.y0 = fr.bottom["vss"].y0
        cv.via(Rect(line.x0, fr.bottom["vss"].y0, line.x1, fr.bottom["vss"].y1), MET3, MET4)

    # GM CELLS AND NODE LINES
    band = {net: hline(cv, MET5, box.y1 + y, fr.pin_x + 1.0, fr.nodes["bn"].x0 - 1.6, width) for net, y, width in BAND if net == "vss"}
    ports = {}
    for x_cell, (bias, (mirror, names)) in zip(gm_x, GM_PORTS.items()):
        place = db.Trans(db.Trans.R180 if mirror else db.Trans.M0, db.Vector(nm(x_cell), nm(gm_y)))
        cv.cell.insert(db.CellInstArray(gm.cell.cell_index(), place))
        for port, node in names.items():
            ports.setdefault(node, []).append(gm.line(port, x_cell, gm_y, mirror))
        for net, line in gm.lines:
            line = gm.placed(line, x_cell, gm_y, mirror)
            if net in service:
                vline(cv, line.cx, service[net].cy, line.y0 + 0.1)
                cv.via(Rect(line.x0, service[net].y0, line.x1, service[net].y1), MET2, MET3)
            if net == "vss":
                separator = band["vss"]
                cv.via(Rect(line.x0, separator.y0, line.x1, separator.y1), MET3, MET4)
                cv.via(Rect(line.cx - 0.8, separator.y0, line.cx + 0.8, separator.y1), MET4, MET5)
        line = gm.line("ibias", x_cell, gm_y, mirror)
        vline(cv, line.cx, line.y1 - 0.1, y_top)
        cv.label(MET3, bias, line.cx, y_top - 0.2)
    for net, y, width in BAND:
        if net == "vss":
            continue
        bus = fr.nodes[net]
        xs = [line.cx for line in ports[net]]
        band[net] = node = hline(cv, MET5, box.y1 + y, min(bus.cx, min(xs) - 1.0), max(bus.cx, max(xs) + 1.0), width)
        tie(cv, node, MET5, bus, MET5)
        for line in ports[net]:
            vline(cv, line.cx, node.cy, line.y0 + 0.1)
            cv.via(Rect(line.x0, node.y0, line.x1, node.y1), MET3, MET4)
            cv.via(Rect(line.cx - 0.8, node.y0, line.cx + 0.8, node.y1), MET4, MET5)

    path_table(arr, fr, band, ports)

    # LINES BESIDE THE ARRAY
    for (side, net), line in fr.lines.items():
        if net == "vss":
            cv.rect(MET3, line)
            continue
        start, steps = fr.ties[net][0].cy, rungs(arr, side, net)
        total = sum(len(units) for _, units in steps)
        ends = [line.y0, start] + [track.cy for track, _ in steps] + [line.y1]
        for low, high in zip(ends, ends[1:]):
            if high > low:
                share = sum(len(units) for track, units in steps if track.cy > low) / total if low >= start else 0
                # Each width holds on 1 um past the next tie, clear of the tie's via pad, as Magic's met3.3c asks.
                width = tapered(line, share)
                cv.rect(MET3, Rect(snap(line.cx - width / 2), low, snap(line.cx + width / 2), min(high + 1.0, line.y1)))
    for bus in fr.nodes.values():
        cv.rect(MET5, bus)

    os.makedirs(os.path.dirname(TARGET), exist_ok=True)
    layout.write(TARGET)


if __name__ == "__main__":
    main()
