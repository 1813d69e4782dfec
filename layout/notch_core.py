import os
from dataclasses import dataclass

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

# DEVICE SIZES
# w, l and fingers of every instance, as in cells/notch_core.spice, cells/c2_bank.spice and cells/gm_cell.spice
INVERTER_N = (1, 0.15, 1)          # xminv
INVERTER_P = (2, 0.15, 1)          # xpinv
BYPASS_N = (220, 0.15, 44)         # xmswp, xmswn
BYPASS_P = (60, 0.35, 12)          # xpswp, xpswn
CLAMP = (6, 0.15, 2)               # xmcl*
C3_UNIT = 15.66                    # xc3p_*, xc3n_*, four a side
C2_UNIT = 22.15                    # xcp*_*, xcn*_*
C2_FIXED = 29.79                   # xcfp, xcfn
C2_SWITCH = (10, 0.15, 1)          # xmp0, xmn0; bit k has 2^k times the width and fingers

GM = {
    "xmd": (24, 1, 8), "xmt": (192, 1, 64), "xmb": (18, 1, 6), "xmca": (12, 1, 4), "xmcb": (12, 1, 4),
    "xpb": (15, 2, 3), "xm1": (40, 1, 8), "xm2": (40, 1, 8), "xp1": (70, 2, 14), "xp2": (70, 2, 14),
    "xp3": (10, 2, 2), "xp4": (10, 2, 2), "xpy": (10, 2, 2),
    "xm5": (2, 1, 1), "xm6": (2, 1, 1), "xm7": (2, 1, 1), "xm8": (2, 1, 1),
}
GM_RESISTOR = (5.73, 2.2)          # xr1, xr2

# The fixed part of C2 is drawn as three plates of equal area, so that it sits in the unit grid.
FIXED_PLATES = 3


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

    @property
    def w(self):
        return self.x1 - self.x0

    @property
    def h(self):
        return self.y1 - self.y0

    @property
    def cx(self):
        return (self.x0 + self.x1) / 2

    @property
    def cy(self):
        return (self.y0 + self.y1) / 2

    def grow(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Rect(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def join(self, other):
        return Rect(min(self.x0, other.x0), min(self.y0, other.y0), max(self.x1, other.x1), max(self.y1, other.y1))


class Canvas:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def rect(self, layer, r):
        box = db.Box(nm(r.x0), nm(r.y0), nm(r.x1), nm(r.y1))
        if box.width() <= 0 or box.height() <= 0:
            raise ValueError(f"empty shape on {layer} at {r}")
        self.cell.shapes(self.layout.layer(*layer)).insert(box)
        return r

    def cuts(self, layer, r, size, space, avoid=()):
        """An array of square cuts centred in r, as many as fit, leaving out those that touch a box of avoid."""
        count = [max(int((extent + space + 1e-6) // (size + space)), 0) for extent in (r.w, r.h)]
        if not all(count):
            raise ValueError(f"no {layer} cut fits in {r}")
        step, size_nm = nm(size + space), nm(size)
        starts = [nm(low) + (nm(extent) - (n * size_nm + (n - 1) * (step - size_nm))) // 10 * 5
                  for low, extent, n in ((r.x0, r.w, count[0]), (r.y0, r.h, count[1]))]
        shapes = self.cell.shapes(self.layout.layer(*layer))
        for i in range(count[0]):
            for j in range(count[1]):
                x, y = starts[0] + i * step, starts[1] + j * step
                if not any(nm(a.x0) < x + size_nm and x < nm(a.x1) and nm(a.y0) < y + size_nm and y < nm(a.y1) for a in avoid):
                    shapes.insert(db.Box(x, y, x + size_nm, y + size_nm))
        return Rect(starts[0] / 1000, starts[1] / 1000, (starts[0] + (count[0] - 1) * step + size_nm) / 1000,
                    (starts[1] + (count[1] - 1) * step + size_nm) / 1000)

    def via(self, r, low, high, ex=None, ey=None):
        """Metal on every level from low to high over r, with cuts between them."""
        levels = METALS[METALS.index(low):METALS.index(high) + 1]
        for metal in levels:
            self.rect(metal, r)
        for metal in levels[:-1]:
            cut, size, space, mx, my = CUTS[metal]
            mx, my = (mx if ex is None else ex), (my if ey is None else ey)
            self.cuts(cut, Rect(r.x0 + mx, r.y0 + my, r.x1 - mx, r.y1 - my), size, space)
        return r

    def label(self, metal, text, x, y):
        self.cell.shapes(self.layout.layer(metal[0], 5)).insert(db.Text(text, db.Trans(nm(x), nm(y))))


# DEVICES

SD = 0.29          # contacted diffusion between and beyond gates
BAR = (0.25, 0.58)  # gate bar from the diffusion edge
ENDCAP = 0.13


@dataclass
class Bar:
    net: str
    side: str
    first: int         # fingers under the bar
    last: int
    rect: Rect         # met1


@dataclass
class Row:
    diff: Rect
    strips: list       # (centre x, net)
    bars: list
    buses: dict        # net: met2 bus
    gates: list        # poly x ranges

    def bar(self, net, side):
        found = [bar.rect for bar in self.bars if (bar.net, bar.side) == (net, side)]
        assert len(found) == 1
        return found[0]

    @property
    def x0(self):
        return self.diff.x0

    @property
    def x1(self):
        return self.diff.x1


def mos(cv, x, y, kind, w, l, gates, diffs, buses=None, bus_space=0.16):
    """One diffusion island with its lower left corner at (x, y).

    gates holds (net, side) for each finger, side "t" or "b" for the gate bar above or
    below; diffs holds the net of each diffusion strip. Every strip gets a met1 stripe,
    and the nets in buses (default all, top first) get met2 buses over the diffusion.
    """
    nf = len(gates)
    assert len(diffs) == nf + 1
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
    groups = []
    for k, (net, side) in enumerate(gates):
        if groups and groups[-1][0] == (net, side) and groups[-1][2] == k - 1:
            groups[-1][2] = k
        else:
            groups.append([(net, side), k, k])
    bars, npc = [], {}
    for (net, side), first, last in groups:
        left, right = spans[first][0], spans[last][1]
        if right - left < 0.33:
            middle = (left + right) / 2
            left, right = middle - 0.165, middle + 0.165
        low, high = (y + w + BAR[0], y + w + BAR[1]) if side == "t" else (y - BAR[1], y - BAR[0])
        bar = cv.rect(POLY, Rect(snap(left), low, snap(right), high))
        licon = cv.cuts(LICON, bar.grow(-0.08), 0.17, 0.17)
        li = cv.rect(LI, Rect(bar.x0, licon.y0, bar.x1, licon.y1))
        mcon = cv.cuts(MCON, li, 0.17, 0.19)
        bars.append(Bar(net, side, first, last, cv.rect(MET1, mcon.grow(0.06, 0.045))))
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
    order = buses if buses is not None else list(dict.fromkeys(diffs))
    found = {}
    if order:
        height = (w - 0.2 - (len(order) - 1) * bus_space) / len(order)
        if height < 0.32:
            raise ValueError(f"{len(order)} buses do not fit over a {w} um finger")
        for k, net in enumerate(order):
            top = y + w - 0.1 - k * (height + bus_space)
            bus = cv.rect(MET2, Rect(diff.x0, snap(top - height), diff.x1, snap(top)))
            found[net] = bus
            for centre, strip_net in strips:
                if strip_net == net:
                    cv.via(Rect(centre - 0.13, bus.y0, centre + 0.13, bus.y1), MET1, MET2, ex=0.055, ey=0.085)
    return Row(diff, strips, bars, found, spans)


def tap(cv, r, kind):
    """A substrate (p) or well (n) tap strip over r with its met1."""
    cv.rect(TAP, r)
    cv.rect(PSDM if kind == "p" else NSDM, r.grow(0.125))
    if kind == "n":
        cv.rect(NWELL, r.grow(0.2))
    horizontal = r.w >= r.h
    licon = cv.cuts(LICON, r.grow(-0.12, -0.085) if horizontal else r.grow(-0.085, -0.12), 0.17, 0.17)
    li = cv.rect(LI, licon.grow(0.08, 0) if horizontal else licon.grow(0, 0.08))
    mcon = cv.cuts(MCON, li, 0.17, 0.19)
    return cv.rect(MET1, mcon.grow(0.06, 0.045) if horizontal else mcon.grow(0.045, 0.06))


def resistor(cv, x, y, w, l):
    """res_high_po, body along y from (x, y); returns the met1 of the lower and upper heads."""
    head = 2.08
    poly = cv.rect(POLY, Rect(x, y, x + w, y + l + 2 * head))
    cv.rect(POLYRES, Rect(x, y + head, x + w, y + head + l))
    cv.rect(PSDM, poly.grow(0.11))
    cv.rect(RPM, poly.grow(0.2))
    cv.rect(NPC, poly.grow(0.095))
    heads = []
    for low in (y, y + head + l):
        contacts = Rect(x + 0.285, low + (0.0 if low > y else 0.08), x + w - 0.285, low + (2.0 if low > y else 2.08))
        count = int((contacts.w + 0.52 + 1e-6) // 0.71)
        start = snap(contacts.cx - (count * 0.19 + (count - 1) * 0.52) / 2)
        for k in range(count):
            cv.rect(LICON, Rect(start + k * 0.71, contacts.y0, start + k * 0.71 + 0.19, contacts.y1))
        li = cv.rect(LI, Rect(x, contacts.y0 - 0.08, x + w, contacts.y1 + 0.08))
        mcon = cv.cuts(MCON, li.grow(-0.1), 0.17, 0.19)
        heads.append(cv.rect(MET1, mcon.grow(0.06)))
    return heads


# WIRING

WIDTH = {MET1: 0.26, MET2: 0.4, MET3: 0.6, MET4: 0.6, MET5: 1.6}


def vline(cv, layer, x, y0, y1, width=None):
    width = width or WIDTH[layer]
    return cv.rect(layer, Rect(snap(x - width / 2), min(y0, y1), snap(x + width / 2), max(y0, y1)))


def hline(cv, layer, y, x0, x1, width=None):
    width = width or WIDTH[layer]
    return cv.rect(layer, Rect(min(x0, x1), snap(y - width / 2), max(x0, x1), snap(y + width / 2)))


def tie(cv, wire, layer, line, line_layer):
    """Extend a horizontal wire to a vertical line and join them there."""
    x0, x1 = min(wire.x0, line.x0), max(wire.x1, line.x1)
    cv.rect(layer, Rect(x0, wire.y0, x1, wire.y1))
    if line_layer != layer:
        low, high = sorted((layer, line_layer), key=METALS.index)
        height = max(wire.h, 1.6 if high == MET5 else 0.33)
        width = max(line.w, 1.6 if high == MET5 else 0.5)
        cv.via(Rect(snap(line.cx - width / 2), snap(wire.cy - height / 2), snap(line.cx + width / 2), snap(wire.cy + height / 2)),
               low, high)


def bar_tie(cv, bar, line, line_layer):
    """A gate bar (met1) to a vertical line, by met2 from the bar's end nearest the line."""
    if line.cx < bar.cx:
        end = Rect(bar.x0, bar.y0, bar.x0 + 0.32, bar.y1)
    else:
        end = Rect(bar.x1 - 0.32, bar.y0, bar.x1, bar.y1)
    cv.via(end, MET1, MET2, ex=0.085, ey=0.055)
    tie(cv, end, MET2, line, line_layer)


# CAPACITOR ARRAY

# C3 columns first, then C2; top row first. Upper case is the p side.
# E: C3, A to D: C2 bits 0 to 3, F: fixed part of C2, ".": dummy.
ARRAY = [
    "..FDdDdf",
    "EeDBCcbd",
    "eEdcAFCD",
    "EeDCfacd",
    "eEdbcCBD",
    "..fdDdDF",
]
C3_COLUMNS = 2
PLATE = 0.2         # met3 beyond capm
TAB = 6.0           # met3 below capm, over the row's bottom-plate tracks
GAP = 1.2           # between bottom plates
DUMMY = 6.0         # width of the dummy ring
TRACK = (0.5, 0.8)  # width and pitch of the met2 tracks
RAILS = ((2.6, 4.6), (9.6, 11.6))  # met5 top-plate rails above each capm's lower edge, p side then n side


def unit(letter):
    """(top plate net, bottom plate net, capm side) of a slot."""
    side = "p" if letter.isupper() else "n"
    kind = letter.upper()
    if kind == "E":
        return f"a{side}", f"s{side}", C3_UNIT
    if kind == "F":
        return f"b{side}", "vss", snap((C2_FIXED ** 2 / FIXED_PLATES) ** 0.5)
    if kind in "ABCD":
        return f"b{side}", f"bank_s{side}{'ABCD'.index(kind)}", C2_UNIT
    return "vss", "vss", None


@dataclass
class Array:
    box: Rect
    tracks: list        # (side, net, met2 track)
    rails: list         # (side, net, met5 rail)
    boundary: float     # x between the C3 and the C2 columns


def capacitor_array(cv, x, y):
    columns = [DUMMY] + [C2_UNIT] * len(ARRAY[0]) + [DUMMY]
    rows = [DUMMY] + [C2_UNIT] * len(ARRAY) + [DUMMY]
    lefts, left = [], x + PLATE
    for width in columns:
        lefts.append(left)
        left += width + 2 * PLATE + GAP
    bottoms, bottom = [], y + TAB
    for height in rows:
        bottoms.append(bottom)
        bottom += height + PLATE + GAP + TAB
    boundary = lefts[1 + C3_COLUMNS] - PLATE - GAP / 2
    right = lefts[-1] + DUMMY + PLATE
    top = bottoms[-1] + DUMMY + PLATE
    tracks, rails = [], []

    for row, (slot_bottom, slot_height) in enumerate(zip(bottoms, rows)):
        letters = "." * len(columns) if row in (0, len(rows) - 1) else "." + ARRAY[len(rows) - 2 - row] + "."
        units = []
        for column, (slot_left, slot_width) in enumerate(zip(lefts, columns)):
            top_net, bottom_net, size = unit(letters[column])
            width = height = size
            if size is None:
                width, height = slot_width, slot_height
            capm = Rect(snap(slot_left + (slot_width - width) / 2), slot_bottom, snap(slot_left + (slot_width + width) / 2),
                        slot_bottom + height)
            side = "left" if column <= C3_COLUMNS else "right"
            units.append((side, capm, top_net, bottom_net, size is None))

        # TRACKS
        nets = {"left": [], "right": []}
        for side, capm, top_net, bottom_net, dummy in units:
            if bottom_net not in nets[side]:
                nets[side].append(bottom_net)
        track_of = {}
        for side, names in nets.items():
            x0, x1 = (x - 0.5, boundary - 0.3) if side == "left" else (boundary + 0.3, right + 0.5)
            for k, net in enumerate(sorted(names)):
                low = slot_bottom - TAB + 0.3 + k * TRACK[1]
                track_of[side, net] = cv.rect(MET2, Rect(x0, snap(low), x1, snap(low + TRACK[0])))
                tracks.append((side, net, track_of[side, net]))
            if names and low + TRACK[0] > slot_bottom - 0.3:
                raise ValueError(f"row {row} has too many bottom-plate nets for its tab")

        # UNITS
        for side, capm, top_net, bottom_net, dummy in units:
            cv.rect(CAPM, capm)
            plate = cv.rect(MET3, Rect(capm.x0 - PLATE, capm.y0 - TAB, capm.x1 + PLATE, capm.y1 + PLATE))
            track = track_of[side, bottom_net]
            cv.via(Rect(capm.cx - 1.0, track.y0, capm.cx + 1.0, track.y1), MET2, MET3, ex=0.085, ey=0.15)
            band = RAILS[top_net[1] == "n"]
            landing = Rect(capm.cx - 1.6, slot_bottom + band[0], capm.cx + 1.6, slot_bottom + band[1])
            if dummy:
                top_plate = cv.rect(MET4, capm.grow(-0.2))
                cv.cuts(VIA3, capm.grow(-0.34), 0.2, 0.6)
                short = Rect(capm.x0 + 0.2, plate.y0 + 0.3, capm.x1 - 0.2, capm.y0 - 0.4)
                cv.rect(MET4, Rect(short.x0, short.y0, short.x1, top_plate.y0 + 1.0))
                cv.cuts(VIA3, short.grow(-0.1), 0.2, 0.6)
                continue
            # The top plate's met4 keeps clear of both rails, but for a neck to its own rail's vias: a rail over the
            # other side's met4 couples p to n, and p and n units must keep the same met4 for the same parasitics.
            inner = capm.grow(-0.2)
            edges = [inner.y0] + [slot_bottom + edge for rail in RAILS for edge in (rail[0] - 1.4, rail[1] + 1.4)] + [inner.y1]
            pieces = [Rect(inner.x0, low, inner.x1, min(high, inner.y1)) for low, high in zip(edges[::2], edges[1::2])]
            for piece in pieces:
                if piece.h > 1.0:
                    cv.rect(MET4, piece)
                    # Magic cannot stack via4 on a MiM contact, so the top plate has no via3 under the rail's vias.
                    cv.cuts(VIA3, piece.grow(-0.14), 0.2, 0.6)
            neck = (slot_bottom + band[1], pieces[1].y0) if top_net[1] == "p" else (pieces[1].y1, slot_bottom + band[0])
            cv.rect(MET4, Rect(capm.cx - 0.5, neck[0], capm.cx + 0.5, neck[1]))
            cv.via(landing, MET4, MET5)

        # RAILS
        for side in ("left", "right"):
            needed = {top_net for unit_side, capm, top_net, bottom_net, dummy in units if unit_side == side and not dummy}
            for net in sorted(needed):
                band = RAILS[net[1] == "n"]
                x0, x1 = (x - 0.5, boundary - 1.0) if side == "left" else (boundary + 1.0, right + 0.5)
                rails.append((side, net, cv.rect(MET5, Rect(x0, slot_bottom + band[0], x1, slot_bottom + band[1]))))
    return Array(Rect(x, y, right, top), tracks, rails, boundary)


# PERIPHERY

RIGHT_LINES = ["vss", "bank_sp3", "bank_sn3", "bank_sp2", "bank_sn2", "bank_sp1", "bank_sn1", "bank_sp0", "bank_sn0"]
LEFT_LINES = ["vss", "sp", "sn"]
NODE_BUS = 3.2
BOTTOM = ["vss", "vdd", "vcm", "bypass"]   # horizontal met4 lines along the lower edge, top first


@dataclass
class Frame:
    lines: dict      # net: vertical met3 line beside the array
    nodes: dict      # net: (vertical bus, its layer)
    bottom: dict     # net: horizontal met4 line
    pin_x: float     # left edge


def frame(cv, arr, y_low, y_nodes, y_high):
    """Vertical lines beside the array from y_low, and node buses from y_nodes, up to y_high."""
    lines = {}
    for k, net in enumerate(RIGHT_LINES):
        lines["right", net] = vline(cv, MET3, arr.box.x1 + 1.8 + 1.1 * k, y_low, arr.box.y1 if net != "vss" else y_high)
    for k, net in enumerate(LEFT_LINES):
        lines["left", net] = vline(cv, MET3, arr.box.x0 - 1.8 - 1.1 * k, y_low, arr.box.y1 if net != "vss" else y_high)
    nodes = {
        "bn": (vline(cv, MET4, arr.box.x1 + 13.6, y_nodes, y_high, NODE_BUS), MET4),
        "bp": (vline(cv, MET5, arr.box.x1 + 20.4, y_nodes, y_high, NODE_BUS), MET5),
        "an": (vline(cv, MET4, arr.box.x0 - 6.4, y_nodes, y_high, NODE_BUS), MET4),
        "ap": (vline(cv, MET5, arr.box.x0 - 13.2, y_nodes, y_high, NODE_BUS), MET5),
    }
    for side, net, track in arr.tracks:
        tie(cv, track, MET2, lines[side, net], MET3)
    for side, net, rail in arr.rails:
        bus, layer = nodes[net]
        tie(cv, rail, MET5, bus, layer)
    return Frame(lines, nodes, {}, arr.box.x0 - 25)


def bottom_lines(cv, x0, x1, y):
    found = {}
    for k, net in enumerate(BOTTOM):
        found[net] = hline(cv, MET4, y - 1.6 * k, x0, x1, 1.0)
        cv.label(MET4, net, x0 + 0.5, found[net].cy)
    return found


def c2_switches(cv, fr, x, y_top):
    """Both rows of C2 bank switches hanging from y_top, their buses joined to the bottom-plate lines."""
    w, l, _ = C2_SWITCH
    rows = {}
    y = y_top
    taps = [tap(cv, Rect(x, y - 0.34, x + 7.0, y), "p")]
    for side in "pn":
        gates, diffs = [], ["vss"]
        for bit, where in ((3, "t"), (2, "b"), (1, "t"), (0, "b")):
            for k in range(2 ** bit):
                gates.append((f"c{bit}", where))
                diffs.append(f"bank_s{side}{bit}" if k % 2 == 0 else "vss")
        y -= 0.34 + 1.0 + w
        order = [f"bank_s{side}3", f"bank_s{side}2", "vss", f"bank_s{side}1", f"bank_s{side}0"]
        rows[side] = mos(cv, x, y, "nfet_01v8", w, l, gates, diffs, order)
        y -= 1.0
        taps.append(tap(cv, Rect(x, y - 0.34, x + 7.0, y), "p"))
        for net, bus in rows[side].buses.items():
            tie(cv, bus, MET2, fr.lines["right", net], MET3)
    for strip in taps:
        tie(cv, strip, MET1, fr.lines["right", "vss"], MET3)
    return rows, y - 0.34


def switch_row(cv, fr, x, y, side, risers):
    """The bypass switch pair of one side: nfet (enable) and pfet (bypass) on one set of buses."""
    node, switched = f"n{side}", f"s{side}"
    w, l, nf = BYPASS_N
    diffs = [node if k % 2 == 0 else switched for k in range(nf + 1)]
    nfet = mos(cv, x, y, "nfet_01v8_lvt", w / nf, l, [("enable", "t")] * nf, diffs, [node, switched])
    w, l, nf = BYPASS_P
    diffs = [node if k % 2 == 0 else switched for k in range(nf + 1)]
    pfet = mos(cv, nfet.x1 + 3.5, y, "pfet_01v8_lvt", w / nf, l, [("bypass", "b")] * nf, diffs, [node, switched])
    cv.rect(MET2, nfet.buses[node].join(pfet.buses[node]))
    cv.rect(MET2, nfet.buses[switched].join(pfet.buses[switched]))
    tie(cv, nfet.buses[switched], MET2, fr.lines["left", switched], MET3)
    pin = hline(cv, MET2, nfet.buses[node].cy, fr.pin_x, nfet.x0, nfet.buses[node].h)
    cv.label(MET2, node, pin.x0 + 0.5, pin.cy)
    bar_tie(cv, nfet.bar("enable", "t"), risers["enable"], MET3)
    bar_tie(cv, pfet.bar("bypass", "b"), risers["bypass"], MET3)

    # TAPS
    for y_tap in (nfet.diff.y1 + 1.0, y - 1.34):
        strip = tap(cv, Rect(nfet.x0, y_tap, nfet.x1, y_tap + 0.34), "p")
        tie(cv, strip, MET1, fr.lines["left", "vss"], MET3)
        strip = tap(cv, Rect(pfet.x0, y_tap, pfet.x1, y_tap + 0.34), "n")
        tie(cv, strip, MET1, risers["vdd"], MET3)
    cv.rect(NWELL, Rect(pfet.x0 - 0.4, pfet.diff.y0 - 1.9, pfet.x1 + 0.4, pfet.diff.y1 + 1.9))
    return y - 1.34


def notch_controls(cv, fr, x, y_top, risers_x):
    """Clamps of nodes A and S, both bypass switch pairs and the control inverter, hanging from y_top."""
    names = ["enable", "bypass", "vcm", "vdd"]
    risers = {net: vline(cv, MET3, risers_x + 1.1 * k, fr.bottom["bypass"].y0 - 0.5, y_top) for k, net in enumerate(names)}
    for net in ("bypass", "vcm", "vdd"):
        cv.via(Rect(risers[net].x0, fr.bottom[net].y0, risers[net].x1, fr.bottom[net].y1), MET3, MET4)

    # CLAMPS OF A AND S
    w, l, nf = CLAMP
    nodes = ["ap", "an", "sp", "sn"]
    diffs = ["vcm"] + [net for node in nodes for net in (node, "vcm")]
    y = y_top - 0.34
    strip = tap(cv, Rect(x, y, x + 4.0, y + 0.34), "p")
    tie(cv, strip, MET1, fr.lines["left", "vss"], MET3)
    y -= 1.0 + w
    clamps = mos(cv, x, y, "nfet_01v8_lvt", w / nf, l, [("bypass", "t")] * (nf * len(nodes)), diffs,
                 ["ap", "vcm", "an", "sp", "sn"])
    for node in ("ap", "an"):
        bus, layer = fr.nodes[node]
        tie(cv, clamps.buses[node], MET2, bus, layer)
    for node in ("sp", "sn"):
        tie(cv, clamps.buses[node], MET2, fr.lines["left", node], MET3)
    tie(cv, clamps.buses["vcm"], MET2, risers["vcm"], MET3)
    bar_tie(cv, clamps.bar("bypass", "t"), risers["bypass"], MET3)

    # BYPASS SWITCHES
    y -= 1.0 + 0.34
    strip = tap(cv, Rect(x, y, x + 4.0, y + 0.34), "p")
    tie(cv, strip, MET1, fr.lines["left", "vss"], MET3)
    for side in "pn":
        y -= 1.0 + BYPASS_N[0] / BYPASS_N[2] + 1.34
        y = switch_row(cv, fr, x, y, side, risers)

    # INVERTER
    y -= 1.0 + 0.34
    strip = tap(cv, Rect(x, y, x + 4.0, y + 0.34), "n")
    tie(cv, strip, MET1, risers["vdd"], MET3)
    w, l, nf = INVERTER_P
    pfet = mos(cv, x, y - 1.0 - w, "pfet_01v8", w, l, [("bypass", "b")], ["vdd", "enable"], ["enable", "vdd"])
    cv.rect(NWELL, Rect(x - 0.4, pfet.diff.y0 - 0.2, x + 4.4, strip.y1 + 0.4))
    w, l, nf = INVERTER_N
    y = pfet.diff.y0 - 1.8 - w
    nfet = mos(cv, x, y, "nfet_01v8", w, l, [("bypass", "t")], ["vss", "enable"], ["enable", "vss"], bus_space=0.14)
    strip = tap(cv, Rect(x, y - 1.34, x + 4.0, y - 1.0), "p")
    tie(cv, strip, MET1, fr.lines["left", "vss"], MET3)
    tie(cv, nfet.buses["vss"], MET2, fr.lines["left", "vss"], MET3)
    for row, net in ((nfet, "enable"), (pfet, "enable"), (pfet, "vdd")):
        tie(cv, row.buses[net], MET2, risers[net], MET3)
    bar_tie(cv, nfet.bar("bypass", "t"), risers["bypass"], MET3)
    bar_tie(cv, pfet.bar("bypass", "b"), risers["bypass"], MET3)
    return y - 1.34


# GM CELL

# Load rows (pfet, in common centroid): A xp1, B xp2, c xp3, d xp4, x dummy.
LOAD_ROWS = ["xcABBAABBAABBAABdx", "xdBAABBAABBAABBAcx"]
# Input pair rows (lvt nfet), one island a group: A xm1, B xm2, x dummy.
PAIR_ROWS = [["x", "AA", "BBBB", "AA", "x"], ["x", "BB", "AAAA", "BB", "x"]]
# Mirror rows (nfet), two fingers on one drain a letter: T xmt, D xmd, B xmb, P xmca, Q xmcb, X dummy.
MIRROR_ROWS = ["TTTTPBQTTTT", "TTTTDXDTTTT", "TTTTDBDTTTT", "TTTTQBPTTTT"]

# device: (drain, gate, source) in the gm_cell schematic
GM_NETS = {
    "xmd": ("ibias", "ibias", "vss"), "xmt": ("tail", "ibias", "vss"), "xmb": ("vbp", "ibias", "vss"),
    "xmca": ("ca", "ibias", "vss"), "xmcb": ("cb", "ibias", "vss"), "xpb": ("vbp", "vbp", "vdd"),
    "xm1": ("outn", "inp", "s1"), "xm2": ("outp", "inn", "s2"), "xp1": ("outn", "vbp", "vdd"), "xp2": ("outp", "vbp", "vdd"),
    "xp3": ("outn", "cmc", "vdd"), "xp4": ("outp", "cmc", "vdd"), "xpy": ("cmc", "cmc", "vdd"),
    "xm5": ("vdd", "outp", "ca"), "xm6": ("cmc", "vcm", "ca"), "xm7": ("vdd", "outn", "cb"), "xm8": ("cmc", "vcm", "cb"),
}
LEFT_CHANNEL = ["outp", "inp", "inn", "vcm", "vss", "vdd"]        # nearest the rows first
RIGHT_CHANNEL = [("outn", "tail"), ("cmc", "s1"), ("s2", "ibias"), ("vbp",), ("ca",), ("cb",)]


def chain(fingers):
    """Diffusion nets along a row of fingers given as (drain, source), turning each finger as its neighbour needs."""
    for first in (fingers[0], fingers[0][::-1]):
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


class Counter:
    """Fingers drawn for each gm_cell device, held against the size table."""

    def __init__(self):
        self.fingers = {}

    def add(self, name, w, l):
        total, length, count = GM[name]
        if abs(total / count - w) > 1e-6 or abs(length - l) > 1e-6:
            raise ValueError(f"{name} is drawn with {w} by {l} um fingers, and its schematic has {total / count} by {length}")
        self.fingers[name] = self.fingers.get(name, 0) + 1

    def check(self):
        for name, (total, length, count) in GM.items():
            if self.fingers.get(name, 0) != count:
                raise ValueError(f"{name} has {self.fingers.get(name, 0)} fingers drawn and {count} in its schematic")


def finger(name):
    w, l, nf = GM[name]
    return w / nf, l


def dummy_bars(cv, row):
    """Join each dummy's gate bar to one of its diffusion strips in met1: an inner one, or the outer one at a row's end."""
    for bar in row.bars:
        if bar.net not in ("vss", "vdd"):
            continue
        strip = bar.first + 1 if bar.last > bar.first or bar.last == len(row.gates) - 1 else bar.first
        centre, rect = row.strips[strip][0], bar.rect
        low, high = (rect.y0, row.diff.y0 + 0.3) if rect.y1 < row.diff.y0 else (row.diff.y1 - 0.3, rect.y1)
        cv.rect(MET1, Rect(centre - 0.13, low, centre + 0.13, high))
        cv.rect(MET1, Rect(min(rect.x0, centre - 0.13), rect.y0, max(rect.x1, centre + 0.13), rect.y1))


def islands(cv, x, y, kind, groups, buses, count, gap=0.6):
    """A row of islands from x; groups holds, for each island, its fingers as (device, gate side)."""
    rows, w, l = [], None, None
    for group in groups:
        fingers, gates = [], []
        for name, side in group:
            if name == "dummy":
                fingers.append(("vdd" if kind.startswith("pfet") else "vss",) * 2)
                gates.append((fingers[-1][0], side))
            else:
                fw, fl = finger(name)
                if w is not None and (abs(fw - w) > 1e-6 or abs(fl - l) > 1e-6):
                    raise ValueError(f"{name} does not share the finger size of its row")
                w, l = fw, fl
                count.add(name, fw, fl)
                drain, gate, source = GM_NETS[name]
                fingers.append((drain, source))
                gates.append((gate, side))
        rows.append((fingers, gates))
    placed, cursor = [], x
    for fingers, gates in rows:
        row = mos(cv, cursor, y, kind, w, l, gates, chain(fingers), buses)
        dummy_bars(cv, row)
        placed.append(row)
        cursor = row.x1 + gap
    for net in buses:
        cv.rect(MET2, placed[0].buses[net].join(placed[-1].buses[net]))
    whole = placed[0].diff.join(placed[-1].diff)
    cv.rect(PSDM if kind.startswith("pfet") else NSDM, whole.grow(0.125))
    if kind.endswith("lvt"):
        cv.rect(LVTN, whole.grow(0.18))
    return placed


def ties(cv, rows, left, right):
    """Every bus and gate bar of the rows to its channel line, left or right."""
    for row in rows:
        for net, bus in row.buses.items():
            if net in left:
                tie(cv, bus, MET2, left[net], MET3)
            elif net in right:
                tie(cv, bus, MET2, right[net], MET3)
        for bar in row.bars:
            line = left.get(bar.net) or right.get(bar.net)
            if line and bar.net not in ("vss", "vdd"):
                bar_tie(cv, bar.rect, line, MET3)


def gm_cell(cv, x, y_top, names, reach):
    """One Gm cell hanging from y_top with its left channel at x.

    names maps the gm_cell ports to the core's nets, and reach gives the height to which
    a port's channel line runs beyond the cell. Returns the channel lines and the cell's lower edge.
    """
    count = Counter()
    x_rows = x + 1.4 + 1.1 * len(LEFT_CHANNEL)
    width = 2 * SD + len(LOAD_ROWS[0]) * (finger("xp1")[1] + SD) - SD
    x_right = x_rows + width + 1.4
    spans = {}

    def mark(net, y):
        low, high = spans.get(net, (y, y))
        spans[net] = (min(low, y), max(high, y))

    taps = []
    y = y_top

    # LOADS
    load_w = finger("xp1")[0]
    y -= 0.34
    taps.append(("n", tap(cv, Rect(x_rows, y, x_rows + width, y + 0.34), "n")))
    nwell_top = y + 0.54
    y -= 1.0
    rows = []
    names_of = {"A": "xp1", "B": "xp2", "c": "xp3", "d": "xp4", "x": "dummy"}
    for pattern in LOAD_ROWS:
        y -= BAR[1] + load_w
        group = [(names_of[letter], "t" if letter in "AB" else "b") for letter in pattern]
        rows += islands(cv, x_rows, y, "pfet_01v8", [group], ["outp", "vdd", "outn"], count)
        y -= BAR[1] + 0.6
    y -= BAR[1] + load_w
    group = [("dummy", "b")] + [("xpy", "t")] * GM["xpy"][2] + [("xpb", "b")] * GM["xpb"][2]
    rows += islands(cv, x_rows, y, "pfet_01v8", [group, [("dummy", "b")]], ["cmc", "vdd", "vbp"], count)
    y -= BAR[1] + 1.0 + 0.34
    taps.append(("n", tap(cv, Rect(x_rows, y, x_rows + width, y + 0.34), "n")))
    cv.rect(NWELL, Rect(x_rows - 0.4, y - 0.4, x_rows + width + 0.4, nwell_top))
    y -= 0.4 + 1.0

    # CMFB
    y -= 0.34
    taps.append(("p", tap(cv, Rect(x_rows, y, x_rows + width, y + 0.34), "p")))
    y -= 1.0 + BAR[1] + finger("xm5")[0]
    group = [("xm5", "b"), ("xm6", "t"), ("xm8", "t"), ("xm7", "b")]
    rows += islands(cv, x_rows, y, "nfet_01v8_lvt", [group], ["vdd", "ca", "cmc", "cb"], count)
    y -= BAR[1] + 1.0 + 0.34
    taps.append(("p", tap(cv, Rect(x_rows, y, x_rows + width, y + 0.34), "p")))
    y -= 1.0

    # INPUT PAIR
    names_of = {"A": "xm1", "B": "xm2"}
    sides = [{"A": "t", "B": "b"}, {"A": "b", "B": "t"}]
    pair_w = finger("xm1")[0]
    for pattern, side in zip(PAIR_ROWS, sides):
        y -= BAR[1] + pair_w
        groups = [[("dummy", "b")] if group == "x" else [(names_of[letter], side[letter]) for letter in group] for group in pattern]
        rows += islands(cv, x_rows, y, "nfet_01v8_lvt", groups, ["outp", "s1", "s2", "outn", "vss"], count)
        y -= BAR[1] + 0.4
    y -= 0.6 + 0.34
    taps.append(("p", tap(cv, Rect(x_rows, y, x_rows + width, y + 0.34), "p")))

    # DEGENERATION
    # Both heads of one end leave at the same height, so the s1 and s2 ties use different halves of their heads.
    res_w, res_l = GM_RESISTOR
    y -= 1.5 + res_l + 2 * 2.08
    heads = {}
    for k, (upper, lower) in enumerate((("s1", "tail"), ("s2", "tail"))):
        low, high = resistor(cv, x_rows + width - 2 * res_w - 2.0 + k * (res_w + 2.0), y, res_w, res_l)
        part = Rect(high.x0, high.cy, high.x1, high.y1) if k == 0 else Rect(high.x0, high.y0, high.x1, high.cy)
        heads.setdefault(upper, []).append(part)
        heads.setdefault(lower, []).append(low)
    y -= 1.5 + 0.34
    taps.append(("p", tap(cv, Rect(x_rows, y, x_rows + width, y + 0.34), "p")))
    y -= 1.0

    # MIRROR
    names_of = {"T": "xmt", "D": "xmd", "B": "xmb", "P": "xmca", "Q": "xmcb"}
    mirror_w = finger("xmt")[0]
    for k, pattern in enumerate(MIRROR_ROWS):
        y -= BAR[1] + mirror_w
        group = [("dummy", "b")]
        for letter in pattern:
            group += [("dummy", "b")] * 2 if letter == "X" else [(names_of[letter], "t")] * 2
        group.append(("dummy", "b"))
        rows += islands(cv, x_rows, y, "nfet_01v8", [group], ["tail", "ibias", "vbp", "ca", "cb", "vss"], count)
        y -= BAR[1] + 0.6
        if k % 2:
            y -= 0.34
            taps.append(("p", tap(cv, Rect(x_rows, y, x_rows + width, y + 0.34), "p")))
            y -= 1.0
    count.check()
    y_bottom = y

    # CHANNELS
    left = {}
    for k, net in enumerate(LEFT_CHANNEL):
        low, high = min(y_bottom, reach.get(net, y_bottom)), max(y_top, reach.get(net, y_top))
        left[net] = vline(cv, MET3, x_rows - 1.4 - 1.1 * k, low, high)
    right = {}
    for row in rows:
        for net, bus in row.buses.items():
            mark(net, bus.cy)
        for bar in row.bars:
            mark(bar.net, bar.rect.cy)
    for net, found in heads.items():
        for head in found:
            mark(net, head.cy)
    mark("outn", reach["outn"])
    for k, shared in enumerate(RIGHT_CHANNEL):
        for net in shared:
            if net in spans:
                low, high = spans[net]
                right[net] = vline(cv, MET3, x_right + 1.1 * k, low - 0.6, high + 0.6)
    ties(cv, rows, left, right)
    for net, found in heads.items():
        for head in found:
            end = Rect(head.x1 - 0.6, head.cy - 0.3, head.x1, head.cy + 0.3)
            cv.via(end, MET1, MET2)
            tie(cv, end, MET2, right[net], MET3)
    for kind, strip in taps:
        tie(cv, strip, MET1, left["vss" if kind == "p" else "vdd"], MET3)
    cv.label(MET3, names["ibias"], right["ibias"].cx, right["ibias"].cy)
    return {**left, **right}, y_bottom


def main():
    cv = Canvas("notch_core")
    arr = capacitor_array(cv, 0, 0)
    fr = frame(cv, arr, -60, -40, arr.box.y1 + 9.0)
    fr.bottom = bottom = bottom_lines(cv, arr.box.x0 - 25, arr.box.x1 + 25, -50)
    for side in ("left", "right"):
        line = fr.lines[side, "vss"]
        cv.via(Rect(line.x0, bottom["vss"].y0, line.x1, bottom["vss"].y1), MET3, MET4)

    # GM CELLS
    gm_height = -gm_cell(Canvas("scratch"), 0, 0, {"ibias": "it1"}, {"outn": 0})[1]
    y_service = arr.box.y1 + 8.0
    y_gm = y_service + 4.0 + gm_height
    nodes = {"an": (y_gm + 3.0, MET4, 1.6), "bn": (y_gm + 5.6, MET4, 1.6), "ap": (y_gm + 9.0, MET5, 2.0), "bp": (y_gm + 12.6, MET5, 2.0)}
    service = {net: y_service - 2.0 * k for k, net in enumerate(("vss", "vdd", "vcm"))}
    cells = {
        "it1": (20.0, {"inp": "ap", "inn": "an", "outp": "bp", "outn": "bn", "ibias": "it1"}),
        "it2": (110.0, {"inp": "bn", "inn": "bp", "outp": "ap", "outn": "an", "ibias": "it2"}),
    }
    spans = {net: [] for net in nodes}
    for x_cell, names in cells.values():
        reach = {port: nodes[names[port]][0] for port in ("inp", "inn", "outp", "outn")} | service
        lines, _ = gm_cell(cv, x_cell, y_gm, names, reach)
        for port in ("inp", "inn", "outp", "outn"):
            y, layer, width = nodes[names[port]]
            line = lines[port]
            # The met3 part stays as narrow as the channel line, since the lines are closer than a met5 pad.
            cv.via(Rect(line.x0, y - 0.3, line.x1, y + 0.3), MET3, MET4)
            if layer == MET5:
                cv.via(Rect(line.cx - 0.8, y - 0.8, line.cx + 0.8, y + 0.8), MET4, MET5)
            spans[names[port]].append(line.cx)
        for net, y in service.items():
            cv.via(Rect(lines[net].x0, y - 0.6, lines[net].x1, y + 0.6), MET2, MET3)

    # NODE LINES
    for net, (y, layer, width) in nodes.items():
        bus, bus_layer = fr.nodes[net]
        far = max(spans[net]) + 1.0 if bus.cx < 0 else min(spans[net]) - 1.0
        line = hline(cv, layer, y, bus.cx, far, width)
        if bus_layer != layer:
            raise ValueError(f"{net} changes layer between its bus and its line")
        cv.rect(layer, Rect(bus.x0, bus.y0, bus.x1, line.y1))

    # SERVICE LINES
    x_service = arr.box.x0 - 19.0
    for net, y in service.items():
        hline(cv, MET2, y, x_service - 0.6, fr.lines["right", "vss"].x1, 1.2)
    for line in (fr.lines["left", "vss"], fr.lines["right", "vss"]):
        cv.via(Rect(line.x0, service["vss"] - 0.6, line.x1, service["vss"] + 0.6), MET2, MET3)
    for k, net in enumerate(("vdd", "vcm")):
        riser = vline(cv, MET3, x_service + 1.1 * k, fr.bottom[net].cy, service[net])
        cv.via(Rect(riser.x0, service[net] - 0.6, riser.x1, service[net] + 0.6), MET2, MET3)
        cv.via(Rect(riser.x0, fr.bottom[net].y0, riser.x1, fr.bottom[net].y1), MET3, MET4)

    # NOTCH CONTROLS
    notch_controls(cv, fr, 4.0, -2.0, 40.0)

    # C2 SWITCHES
    x_switch = arr.box.x1 - 12
    rows, y_end = c2_switches(cv, fr, x_switch, -2.0)
    # Bits 3 and 2 leave their rows to the left, bits 1 and 0 to the right, so that no two gate ties cross.
    places = {"c3": x_switch - 2.6, "c2": x_switch - 1.5, "c1": x_switch + 8.2, "c0": x_switch + 9.3}
    gate_lines = {net: vline(cv, MET3, x, bottom["bypass"].y0 - 2.0, -2.5) for net, x in places.items()}
    for row in rows.values():
        for bar in row.bars:
            bar_tie(cv, bar.rect, gate_lines[bar.net], MET3)
    for bit in range(4):
        line = gate_lines[f"c{bit}"]
        cv.label(MET3, f"c{bit}", line.cx, line.y0 + 0.3)

    # CLAMPS OF B
    w, l, nf = CLAMP
    y = y_end - 1.0 - w
    clamps = mos(cv, x_switch, y, "nfet_01v8_lvt", w / nf, l, [("bypass", "t")] * (2 * nf), ["vcm", "bp", "vcm", "bn", "vcm"],
                 ["bp", "vcm", "bn"])
    strip = tap(cv, Rect(x_switch, y - 1.34, x_switch + 7.0, y - 1.0), "p")
    tie(cv, strip, MET1, fr.lines["right", "vss"], MET3)
    for node in ("bp", "bn"):
        bus, layer = fr.nodes[node]
        tie(cv, clamps.buses[node], MET2, bus, layer)
    risers = {net: vline(cv, MET3, x_switch - 3.7 - 1.1 * k, bottom[net].cy, y_end) for k, net in enumerate(("vcm", "bypass"))}
    for net, line in risers.items():
        cv.via(Rect(line.x0, bottom[net].y0, line.x1, bottom[net].y1), MET3, MET4)
    tie(cv, clamps.buses["vcm"], MET2, risers["vcm"], MET3)
    bar_tie(cv, clamps.bar("bypass", "t"), risers["bypass"], MET3)
    os.makedirs(os.path.dirname(TARGET), exist_ok=True)
    cv.layout.write(TARGET)


if __name__ == "__main__":
    main()
