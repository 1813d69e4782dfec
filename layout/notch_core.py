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
# w, l and fingers of every instance of cells/notch_core.spice and cells/c2_bank.spice; the Gm cell's are in GM below
INVERTER_N = (1, 0.15, 1)          # xminv
INVERTER_P = (2, 0.15, 1)          # xpinv
BYPASS_N = (220, 0.15, 44)         # xmswp, xmswn
BYPASS_P = (60, 0.35, 12)          # xpswp, xpswn
CLAMP = (6, 0.15, 2)               # xmcl*
C3_UNIT = 15.66                    # xc3p*, xc3n*, four a side
C2_UNIT = 15.66                    # xcp*_*, xcn*_*
C2_FIXED = 15.66                   # xcfp, xcfn
FIXED_PLATES = 1                   # plates the fixed part of C2 is drawn in
C2_SWITCHES = {0: (10, 0.15, 2), 1: (20, 0.15, 4), 2: (40, 0.15, 8), 3: (80, 0.15, 16)}   # xmp0 to xmp3, xmn0 to xmn3
DIVIDER = ((0.35, 75.4, 5), (0.35, 140, 10))   # xrcn1, xrcn2: w, l and the segments they are drawn in
DIVIDER_CAP = 15.66                # xccn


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


def mos(cv, x, y, kind, w, l, gates, diffs, buses=None, bus_space=0.16, slim=False):
    """One diffusion island with its lower left corner at (x, y).

    gates holds (net, side) for each finger, side "t" or "b" for the gate bar above or
    below; diffs holds the net of each diffusion strip. Every strip gets a met1 stripe,
    and the nets in buses (default all, top first) get met2 buses over the diffusion;
    slim buses are narrow and spread apart, for less capacitance where little current flows.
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
        if slim and len(order) > 1 and height > 0.36:
            height, bus_space = 0.36, (w - 0.2 - 0.36 * len(order)) / (len(order) - 1)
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
    "EDdDdDdDd",
    "edCdCcDcD",
    "eDcAbBaCd",
    "EdCbFfBcD",
    "EDcB..bCd",
    "edCaBbAcD",
    "eDcDcCdCd",
    "EdDdDdDdD",
]
C3_COLUMNS = 1
PLATE = 0.2         # met3 beyond capm
TAB = 8.3           # below each capm for the row's bottom-plate tracks
GAP = 1.2           # between bottom plates
DUMMY = 6.0         # width of the dummy ring
TRACK = (0.4, 0.9)  # width and pitch of the met2 tracks
RAIL = 2.0          # met5 top-plate rails, one in each gap between rows, p and n sides in turn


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


def track_order(net):
    """The p side's tracks first, then vss, then the n side's."""
    if net == "vss":
        return 1, net
    side = net[-2] if net[-1].isdigit() else net[-1]
    return (0 if side == "p" else 2), net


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
    # Gaps take the rails of the p and n sides in turn, outward from the middle gap, which takes both;
    # so that both sides have as many rails, with as many next to the dummy ring.
    centres = [(bottoms[k] + rows[k] + bottoms[k + 1]) / 2 for k in range(len(rows) - 1)]
    middle = len(centres) // 2
    gap_side = ["pn" if k == middle else "p" if (k % 2 == 0) == (k < middle) else "n" for k in range(len(centres))]
    rail_y = {}
    for k, sides in enumerate(gap_side):
        if len(sides) == 1:
            rail_y[k, sides] = centres[k]
        else:
            lower = "n" if "p" in gap_side[k - 1] else "p"
            rail_y[k, lower] = centres[k] - 1.8
            rail_y[k, "pn".replace(lower, "")] = centres[k] + 1.8
    needed = {}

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
            for k, net in enumerate(sorted(names, key=track_order)):
                # A track runs from its farthest unit to the array's edge only.
                reach = [capm.cx for unit_side, capm, top_net, bottom_net, dummy in units if (unit_side, bottom_net) == (side, net)]
                x0, x1 = (x - 0.5, max(reach) + 1.0) if side == "left" else (min(reach) - 1.0, right + 0.5)
                low = slot_bottom - TAB + 0.3 + k * TRACK[1]
                track_of[side, net] = cv.rect(MET2, Rect(x0, snap(low), x1, snap(low + TRACK[0])))
                tracks.append((side, net, track_of[side, net]))
            if names and low + TRACK[0] > slot_bottom - 0.3:
                raise ValueError(f"row {row} has too many bottom-plate nets for its tab")

        # UNITS
        for side, capm, top_net, bottom_net, dummy in units:
            cv.rect(CAPM, capm)
            # The bottom plate reaches its track by a narrow finger, which keeps the switched nodes' parasitics low.
            cv.rect(MET3, capm.grow(PLATE))
            track = track_of[side, bottom_net]
            finger_width, finger_end = (2.0, slot_bottom - TAB + 0.2) if dummy else (0.6, track.y0 - 0.1)
            plate_finger = cv.rect(MET3, Rect(capm.cx - finger_width / 2, finger_end, capm.cx + finger_width / 2, capm.y0))
            cv.via(Rect(plate_finger.x0, track.y0, plate_finger.x1, track.y1), MET2, MET3, ex=0.085, ey=0.1)
            # The top plate is contacted along one met4 stripe only: met4 over the rest of the capm would add
            # nothing but capacitance between the plates in the extraction.
            stripe = cv.rect(MET4, Rect(capm.x0 + 0.2, capm.cy - 1.0, capm.x1 - 0.2, capm.cy + 1.0))
            cv.cuts(VIA3, stripe.grow(-0.14), 0.2, 0.6)
            if dummy:
                short = Rect(plate_finger.x0, plate_finger.y0, plate_finger.x1, capm.y0 - 0.4)
                cv.rect(MET4, Rect(short.x0, short.y0, short.x1, stripe.y1))
                cv.cuts(VIA3, short.grow(-0.1), 0.2, 0.6)
                continue
            # A met4 neck, clear of the plate's finger, takes the stripe to its side's rail above or below.
            single = [k for k in (row - 1, row) if gap_side[k] == top_net[1]]
            gap = single[0] if single else next(k for k in (row - 1, row) if top_net[1] in gap_side[k])
            neck_x = capm.cx + 2.5
            y_rail = rail_y[gap, top_net[1]]
            reach_to = (stripe.y0, y_rail + RAIL / 2) if gap == row else (y_rail - RAIL / 2, stripe.y1)
            cv.rect(MET4, Rect(neck_x - 1.0, reach_to[0], neck_x + 1.0, reach_to[1]))
            cv.via(Rect(neck_x - 1.0, y_rail - RAIL / 2, neck_x + 1.0, y_rail + RAIL / 2), MET4, MET5)
            needed.setdefault((side, top_net), set()).add(gap)

    # RAILS
    for (side, net), found in sorted(needed.items()):
        x0, x1 = (x - 0.5, boundary - 1.0) if side == "left" else (boundary + 1.0, right + 0.5)
        for gap in sorted(found):
            y_rail = rail_y[gap, net[1]]
            rails.append((side, net, cv.rect(MET5, Rect(x0, y_rail - RAIL / 2, x1, y_rail + RAIL / 2))))
    return Array(Rect(x, y, right, top), tracks, rails, boundary)


# PERIPHERY

# The p and n sides' switched nodes keep apart, with vss between them: coupling from one side's to the
# other's acts across node B while the bits are off.
RIGHT_LINES = ["bank_sp3", "bank_sp2", "bank_sp1", "bank_sp0", "vss", "bank_sn0", "bank_sn1", "bank_sn2", "bank_sn3"]
LEFT_LINES = ["sp", "vss", "sn"]
NODE_BUS = 3.2
BOTTOM = ["vss", "vdd", "vcm", "bypass", "vcn"]   # horizontal met4 lines along the lower edge, top first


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
    rows = {}
    y = y_top
    taps = [y]
    for side in "pn":
        gates, diffs, widths = [], ["vss"], set()
        for bit, where in ((3, "t"), (2, "b"), (1, "t"), (0, "b")):
            w, l, nf = C2_SWITCHES[bit]
            widths.add(w / nf)
            for k in range(nf):
                gates.append((f"c{bit}", where))
                diffs.append(f"bank_s{side}{bit}" if k % 2 == 0 else "vss")
        if len(widths) > 1 or diffs[-1] != "vss":
            raise ValueError("the C2 switches need one finger width and an even finger count a bit")
        w = widths.pop()
        y -= 0.34 + 1.0 + w
        order = [f"bank_s{side}3", f"bank_s{side}2", "vss", f"bank_s{side}1", f"bank_s{side}0"]
        rows[side] = mos(cv, x, y, "nfet_01v8", w, l, gates, diffs, order)
        y -= 1.0
        taps.append(y)
        for net, bus in rows[side].buses.items():
            tie(cv, bus, MET2, fr.lines["right", net], MET3)
    for top in taps:
        strip = tap(cv, Rect(x, top - 0.34, rows["p"].x1, top), "p")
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

GM = {  # w, l, fingers of every gm_cell instance
    "xmd": (24, 1, 8), "xt1": (144, 1, 48), "xt2": (144, 1, 48), "xtr": (18, 1, 6), "xtk": (12, 1, 4),
    "xtc": (12, 1, 4), "xta": (18, 1, 6), "xtb": (18, 1, 6),
    "xm1": (80, 1, 16), "xm2": (80, 1, 16), "xn1": (40, 0.15, 8), "xn2": (40, 0.15, 8),
    "xr1": (8, 2, 1), "xr2": (8, 2, 1), "xmt": (8, 2, 1), "xpr": (8, 1, 4),
    "xmrp": (10, 1, 2), "xnrp": (5, 0.15, 1), "xpb": (12, 1, 6), "xpbc": (12, 1, 6), "xpc": (2, 2, 1),
    "xf1": (72, 1, 36), "xf2": (72, 1, 36), "xl1": (24, 1, 12), "xl2": (24, 1, 12), "xc1": (96, 1, 48), "xc2": (96, 1, 48),
    "xpy": (12, 1, 6), "xpyc": (12, 1, 6), "xpd": (12, 1, 6), "xpdc": (12, 1, 6),
    "xm5": (8, 1, 2), "xm6": (8, 1, 2), "xm7": (8, 1, 2), "xm8": (8, 1, 2),
    "xph1": (1, 8, 1), "xph2": (1, 8, 1), "xph3": (1, 8, 1),
}
GM_RESISTOR = (0.69, 53.05)         # xrg, drawn as four segments in series

# device: (drain, gate, source) in the gm_cell schematic
GM_NETS = {
    "xmd": ("ibias", "ibias", "vss"), "xt1": ("s1", "ibias", "vss"), "xt2": ("s2", "ibias", "vss"),
    "xtr": ("sr", "ibias", "vss"), "xtk": ("sm", "ibias", "vss"), "xtc": ("vbc", "ibias", "vss"),
    "xta": ("ca", "ibias", "vss"), "xtb": ("cb", "ibias", "vss"),
    "xm1": ("dn", "inp", "s1"), "xm2": ("dp", "inn", "s2"), "xn1": ("outn", "vcn", "dn"), "xn2": ("outp", "vcn", "dp"),
    "xr1": ("s1", "vg", "sm"), "xr2": ("s2", "vg", "sm"), "xmt": ("gt", "gt", "sm"), "xpr": ("vg", "vbp", "vdd"),
    "xmrp": ("dr", "vcm", "sr"), "xnrp": ("vbp", "vcn", "dr"), "xpb": ("pb", "vbp", "vdd"), "xpbc": ("vbp", "vbc", "pb"),
    "xpc": ("vbc", "vbc", "vdd"), "xf1": ("ln", "vbp", "vdd"), "xf2": ("lp", "vbp", "vdd"), "xl1": ("ln", "cmc", "vdd"),
    "xl2": ("lp", "cmc", "vdd"), "xc1": ("outn", "vbc", "ln"), "xc2": ("outp", "vbc", "lp"),
    "xpy": ("py", "cmc", "vdd"), "xpyc": ("cmc", "vbc", "py"), "xpd": ("pd", "cmd", "vdd"), "xpdc": ("cmd", "vbc", "pd"),
    "xm5": ("cmd", "outp", "ca"), "xm6": ("cmc", "vcm", "ca"), "xm7": ("cmd", "outn", "cb"), "xm8": ("cmc", "vcm", "cb"),
    "xph1": ("vbp", "vbp", "vdd"), "xph2": ("cmc", "cmc", "vdd"), "xph3": ("cmd", "cmd", "vdd"),
}
LVT_NFETS = {"xm1", "xm2", "xn1", "xn2", "xr1", "xr2", "xmt", "xmrp", "xnrp", "xm5", "xm6", "xm7", "xm8"}
PFETS = {"xpr", "xpb", "xpbc", "xpc", "xf1", "xf2", "xl1", "xl2", "xc1", "xc2", "xpy", "xpyc", "xpd", "xpdc", "xph1", "xph2", "xph3"}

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
    ("pfet_01v8_lvt", "bias", "xYYY|c|x", ["vdd", "py", "cmc", "vbc"]),
    ("pfet_01v8_lvt", "bias", "xZZZx", ["vdd", "pd", "cmd"]),
    ("pfet_01v8_lvt", "bias", "k|h|j", ["vdd"]),
    ("nfet_01v8_lvt", "nfet cascode", "x|A|BB|AA|BB|A|n|x", ["dn", "outn", "dp", "outp", "dr", "vbp", "vss"]),
    ("nfet_01v8_lvt", "pair", "x|A|BB|AA|BB|A|x", ["s1", "dn", "dp", "s2"]),
    ("nfet_01v8_lvt", "pair", "x|b|aa|bb|aa|b|r|x", ["s1", "dn", "sr", "dr", "dp", "s2"]),
    ("nfet_01v8_lvt", "degeneration", "x|d|m|x", ["s1", "gt", "sm", "s2"]),
    ("nfet_01v8_lvt", "cmfb", "x|e|x", ["cmd", "ca", "cmc", "cb"]),
    ("nfet_01v8", "mirror", "x111111K111111x", ["s1", "sm"]),
    ("nfet_01v8", "mirror", "x222222C222222x", ["vbc", "s2"]),
    ("nfet_01v8", "mirror", "xABRDDRABDDBRAx", ["ibias", "sr", "ca", "cb"]),
    ("nfet_01v8", "mirror", "x222222C222222x", ["vbc", "s2"]),
    ("nfet_01v8", "mirror", "x111111K111111x", ["s1", "sm"]),
]

# SINGLE ISLANDS
SINGLES = {
    "c": [("xpc", "t")], "n": [("xnrp", "t")], "r": [("xmrp", "t")] * 2,
    "k": [("xph1", "t")], "h": [("xph2", "b")], "j": [("xph3", "t")],
    "d": [("xr1", "t"), ("xr2", "t")], "m": [("xmt", "b")],
    "e": [("xm5", "b"), ("xm6", "t"), ("xm6", "t"), ("xm5", "b"), ("xm7", "b"), ("xm8", "t"), ("xm8", "t"), ("xm7", "b")],
}
# Nets whose channel line is on the left of the rows; all others are on the right.
LEFT_NETS = {"inp", "inn", "outp", "vcn", "vss", "vdd", "vbp", "vg", "ln", "dn", "s1"}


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
        for name, (_, _, count) in GM.items():
            if self.fingers.get(name, 0) != count:
                raise ValueError(f"{name} has {self.fingers.get(name, 0)} fingers drawn and {count} in its schematic")


def finger(name):
    w, l, nf = GM[name]
    return w / nf, l


def expand(kind, pattern):
    """Islands of (device, side) fingers from a row pattern."""
    islands = []
    for part in pattern.split("|"):
        fingers = []
        for letter in part:
            if letter == "x":
                fingers.append(("dummy", "t"))
            else:
                fingers += SINGLES[letter] if letter in SINGLES else UNITS[kind][letter]
        islands.append(fingers)
    return islands


def dummy_bars(cv, row, tap_strip):
    """Join each dummy's gate bar to one of its diffusion strips and to the tap strip above, in met1."""
    for bar in row.bars:
        if bar.net not in ("vss", "vdd"):
            continue
        if bar.first == 0 and bar.last == len(row.gates) - 1:
            strips = range(len(row.strips))    # a dummy island of its own, which no bus reaches
        else:
            strips = [bar.first + 1 if bar.last > bar.first or bar.last == len(row.gates) - 1 else bar.first]
        centres = [row.strips[strip][0] for strip in strips]
        cv.rect(MET1, Rect(min(centres) - 0.13, row.diff.y1 - 0.3, max(centres) + 0.13, tap_strip.y1))
        cv.rect(MET1, bar.rect.join(Rect(min(centres) - 0.13, bar.rect.y0, max(centres) + 0.13, bar.rect.y1)))


def diode_jogs(cv, row, buses):
    """Join a diode's drain strip to its own gate bar in met1, where no bus carries the drain."""
    for bar in row.bars:
        if bar.net in ("vss", "vdd") or bar.net in buses:
            continue
        for strip in (bar.first, bar.last + 1):
            centre, net = row.strips[strip]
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


def island_row(cv, x, y, kind, islands, buses, count, tap_strip, gap=0.6):
    """A row of islands from x. Every device of the row has the row's finger width; lengths may differ by island."""
    rail = "vdd" if kind.startswith("pfet") else "vss"
    width, default = finger(next(name for group in islands for name, _ in group if name != "dummy"))
    placed, cursor = [], x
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
            if kind != ("pfet_01v8_lvt" if name in PFETS else "nfet_01v8_lvt" if name in LVT_NFETS else "nfet_01v8"):
                raise ValueError(f"{name} is not a {kind}")
            length = fl
            count.add(name, fw, fl)
            drain, gate, source = GM_NETS[name]
            nets.append((drain, source))
            gates.append((gate, side))
        length = default if length is None else length
        row = mos(cv, cursor, y, kind, width, length, gates, chain(nets), buses, slim=True)
        dummy_bars(cv, row, tap_strip)
        diode_jogs(cv, row, buses)
        placed.append(row)
        cursor = row.x1 + gap
    for net in buses:
        cv.rect(MET2, placed[0].buses[net].join(placed[-1].buses[net]))
    whole = placed[0].diff.join(placed[-1].diff)
    cv.rect(PSDM if kind.startswith("pfet") else NSDM, whole.grow(0.125))
    if kind.endswith("lvt"):
        cv.rect(LVTN, whole.grow(0.18))
    return placed


def serpentine(cv, x, y, w, lengths, pitch):
    """A poly resistor as segments in series, joined at alternate ends; returns the first and last free heads."""
    heads = [resistor(cv, x + k * pitch, y, w, length) for k, length in enumerate(lengths)]
    # One resistor implant over all segments, since separate ones would stand closer than their spacing.
    cv.rect(RPM, Rect(x - 0.3, y - 0.2, x + (len(lengths) - 1) * pitch + w + 0.3, y + max(lengths) + 2 * 2.08 + 0.2))
    for k in range(len(heads) - 1):
        end = 1 - k % 2
        cv.rect(MET1, heads[k][end].join(heads[k + 1][end]))
    return heads[0][0], heads[-1][1 - (len(heads) - 1) % 2]


def channel(spans, x0, step):
    """Pack nets into vertical lines: {net: x}, sharing a line where the spans keep clear of each other."""
    slots, found = [], {}
    for net, (low, high) in sorted(spans.items(), key=lambda item: item[1][0]):
        for k, last in enumerate(slots):
            if last < low - 1.5:
                slots[k] = high
                found[net] = x0 + k * step
                break
        else:
            slots.append(high)
            found[net] = x0 + (len(slots) - 1) * step
    return found


def split(length, parts):
    """Segment lengths on the 5 nm grid that add up to length exactly."""
    lengths = [snap(length / parts) for _ in range(parts - 1)]
    return lengths + [snap(length - sum(lengths))]


def gm_cell(cv, x, y_top, names, reach):
    """One Gm cell hanging from y_top, its rows starting at x and its channels on either side.

    names maps the gm_cell ports to the core's nets, and reach gives the height to which
    a port's channel line runs beyond the cell. Returns the channel lines and the cell's lower edge.
    """
    count = Counter()
    rows, taps, y = [], [], y_top
    x_rows = x
    nwell = None
    pending = []
    for kind, units, pattern, buses in ROWS:
        w = finger(next(name for group in expand(units, pattern) for name, _ in group if name != "dummy"))[0]
        well = "n" if kind.startswith("pfet") else "p"
        if well == "p" and nwell is None:
            nwell = y
            y -= 1.0
        # Taps are drawn once the rows' width is known; until then only their height counts.
        y -= 0.34
        strip = Rect(x_rows, y, x_rows + 1.0, y + 0.34)
        taps.append((well, strip))
        rail_down(cv, pending, strip)
        y -= 0.6 + BAR[1] + w
        placed = island_row(cv, x_rows, y, kind, expand(units, pattern), buses, count, strip)
        rows += placed
        pending = [] if ("vdd" if well == "n" else "vss") in buses else placed
        y -= BAR[1] + 0.6
    if pending:
        y -= 0.34
        strip = Rect(x_rows, y, x_rows + 1.0, y + 0.34)
        taps.append(("p", strip))
        rail_down(cv, pending, strip)
        y -= 0.6
    right_edge = max(row.x1 for row in rows)
    taps = [(well, tap(cv, Rect(x_rows, strip.y0, right_edge, strip.y1), well)) for well, strip in taps]
    cv.rect(NWELL, Rect(x_rows - 0.6, nwell + 0.3, right_edge + 0.6, y_top + 0.4))

    # DEGENERATION RESISTOR
    res_w, res_l = GM_RESISTOR
    lengths = split(res_l, 4)
    y -= 1.0 + max(lengths) + 2 * 2.08
    first, last = serpentine(cv, x_rows + 4.0, y, res_w, lengths, 1.8)
    heads = {"vg": first, "gt": last}
    y -= 1.0
    count.check()
    y_bottom = y

    # CHANNELS
    # A net gets a line where it shows in more than one place: buses, gate bars, resistor heads, taps, or outside.
    places = {}
    for row in rows:
        for net, bus in row.buses.items():
            places.setdefault(net, []).append(bus.cy)
        for bar in row.bars:
            if bar.net not in ("vss", "vdd"):
                places.setdefault(bar.net, []).append(bar.rect.cy)
    for net, head in heads.items():
        places.setdefault(net, []).append(head.cy)
    for well, strip in taps:
        places.setdefault("vss" if well == "p" else "vdd", []).append(strip.cy)
    for net, at in reach.items():
        places.setdefault(net, []).extend([at, at])
    spans = {net: (min(found), max(found)) for net, found in places.items() if len(found) > 1}
    left = channel({net: span for net, span in spans.items() if net in LEFT_NETS}, 0, 1.6)
    right = channel({net: span for net, span in spans.items() if net not in LEFT_NETS}, 0, 1.6)
    lines = {}
    for net, offset in left.items():
        lines[net] = vline(cv, MET3, x_rows - 1.4 - offset, spans[net][0] - 0.6, spans[net][1] + 0.6)
    for net, offset in right.items():
        lines[net] = vline(cv, MET3, right_edge + 1.4 + offset, spans[net][0] - 0.6, spans[net][1] + 0.6)

    # TIES
    for row in rows:
        for net, bus in row.buses.items():
            if net in lines:
                tie(cv, bus, MET2, lines[net], MET3)
        for bar in row.bars:
            if bar.net in lines and bar.net not in ("vss", "vdd"):
                bar_tie(cv, bar.rect, lines[bar.net], MET3)
    for net, head in heads.items():
        end = Rect(head.x0, head.cy - 0.3, head.x1, head.cy + 0.3) if head.w < 1.0 else Rect(head.x1 - 0.6, head.cy - 0.3, head.x1, head.cy + 0.3)
        cv.via(end, MET1, MET2, ex=0.055)
        tie(cv, end, MET2, lines[net], MET3)
    for well, strip in taps:
        tie(cv, strip, MET1, lines["vss" if well == "p" else "vdd"], MET3)
    cv.label(MET3, names["ibias"], lines["ibias"].cx, lines["ibias"].cy)
    return lines, y_bottom


def drop(cv, head, line):
    """A resistor head or a pad down to a horizontal met4 line, by a met3 riser."""
    pad = Rect(head.cx - 0.3, head.cy - 0.3, head.cx + 0.3, head.cy + 0.3)
    cv.via(pad, MET1, MET3)
    riser = vline(cv, MET3, head.cx, line.cy, head.cy)
    cv.via(Rect(riser.x0, line.y0, riser.x1, line.y1), MET3, MET4)


def cascode_bias(cv, fr, x, y_top):
    """The cascode bias divider (vdd to vcn to vss) and its MIM, hanging from y_top."""
    (w1, l1, n1), (w2, l2, n2) = DIVIDER
    upper, lower = split(l1, n1), split(l2, n2)
    y = y_top - max(upper + lower) - 2 * 2.08
    ends = serpentine(cv, x, y, w1, upper, 1.0)
    drop(cv, ends[0], fr.bottom["vdd"])
    drop(cv, ends[1], fr.bottom["vcn"])
    ends = serpentine(cv, x + n1 * 1.0 + 2.0, y, w2, lower, 1.0)
    drop(cv, ends[0], fr.bottom["vcn"])
    drop(cv, ends[1], fr.bottom["vss"])

    # MIM
    left = x + (n1 + n2) * 1.0 + 6.0
    capm = cv.rect(CAPM, Rect(left, y_top - DIVIDER_CAP, left + DIVIDER_CAP, y_top))
    cv.rect(MET3, capm.grow(PLATE))
    cv.rect(MET4, capm.grow(-0.2))
    cv.cuts(VIA3, capm.grow(-0.34), 0.2, 0.6)
    drop(cv, Rect(capm.cx - 0.3, capm.y0 - PLATE - 0.6, capm.cx + 0.3, capm.y0 - PLATE), fr.bottom["vss"])
    cv.rect(MET3, Rect(capm.cx - 0.3, capm.y0 - PLATE - 0.6, capm.cx + 0.3, capm.y0))
    # The top plate leaves by met4 and meets met3 well clear of the capm, as Magic asks.
    exit = Rect(capm.x1 + 2.0, capm.y0 + 2.0, capm.x1 + 2.6, capm.y0 + 2.6)
    cv.rect(MET4, Rect(capm.x1 - 1.0, exit.y0, exit.x1, exit.y1))
    cv.via(exit, MET3, MET4)
    riser = vline(cv, MET3, exit.cx, fr.bottom["vcn"].cy, exit.y1)
    cv.via(Rect(riser.x0, fr.bottom["vcn"].y0, riser.x1, fr.bottom["vcn"].y1), MET3, MET4)


def main():
    cv = Canvas("notch_core")
    arr = capacitor_array(cv, 0, 0)
    fr = frame(cv, arr, -62, -40, arr.box.y1 + 11.0)
    fr.bottom = bottom = bottom_lines(cv, arr.box.x0 - 25, arr.box.x1 + 25, -50)
    for side in ("left", "right"):
        line = fr.lines[side, "vss"]
        cv.via(Rect(line.x0, bottom["vss"].y0, line.x1, bottom["vss"].y1), MET3, MET4)

    # GM CELLS
    # A first drawing on a scratch canvas gives the cell's size.
    trial, bottom_edge = gm_cell(Canvas("scratch"), 0, 0, {"ibias": "it1"}, {"outn": 0})
    gm_width = max(line.x1 for line in trial.values()) - min(line.x0 for line in trial.values())
    offset = -min(line.x0 for line in trial.values())
    y_service = arr.box.y1 + 10.0
    y_gm = y_service + 4.0 - bottom_edge
    nodes = {"an": (y_gm + 3.0, MET4, 1.6), "bn": (y_gm + 5.6, MET4, 1.6), "ap": (y_gm + 9.0, MET5, 2.0), "bp": (y_gm + 12.6, MET5, 2.0)}
    service = {net: y_service - 2.0 * k for k, net in enumerate(("vss", "vdd", "vcm", "vcn"))}
    cells = {
        "it1": (offset, {"inp": "ap", "inn": "an", "outp": "bp", "outn": "bn", "ibias": "it1"}),
        "it2": (offset + gm_width + 6.0, {"inp": "bn", "inn": "bp", "outp": "ap", "outn": "an", "ibias": "it2"}),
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
    for k, net in enumerate(("vdd", "vcm", "vcn")):
        riser = vline(cv, MET3, x_service + 1.1 * k, fr.bottom[net].cy, service[net])
        cv.via(Rect(riser.x0, service[net] - 0.6, riser.x1, service[net] + 0.6), MET2, MET3)
        cv.via(Rect(riser.x0, fr.bottom[net].y0, riser.x1, fr.bottom[net].y1), MET3, MET4)

    # NOTCH CONTROLS
    notch_controls(cv, fr, 4.0, -2.0, 40.0)

    # CASCODE BIAS
    cascode_bias(cv, fr, 60.0, -4.0)

    # C2 SWITCHES
    x_switch = arr.box.x1 - 26
    rows, y_end = c2_switches(cv, fr, x_switch, -2.0)
    # Bits 3 and 2 leave their rows to the left, bits 1 and 0 to the right, so that no two gate ties cross.
    row_end = rows["p"].x1
    places = {"c3": x_switch - 2.6, "c2": x_switch - 1.5, "c1": row_end + 1.2, "c0": row_end + 2.3}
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
    strip = tap(cv, Rect(x_switch, y - 1.34, clamps.x1, y - 1.0), "p")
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
