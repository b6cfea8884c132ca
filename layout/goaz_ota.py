import sys
from collections import defaultdict

import klayout.db as db

# DEVICE TABLE
# name: (model, w, l, nets), as in spice/ota.spice and spice/nested.spice. A MOS lists d g s b, a resistor
# its two ends and body, a MIM its top and bottom plate. A MIM's w and l are one unit's, and the plan
# places as many units as the schematic repeats.
DEVICES = {
    "M1": ("nfet", 40, 0.5, ("D1", "INP", "TAIL", "VSS")),
    "M2": ("nfet", 40, 0.5, ("D2", "INN", "TAIL", "VSS")),
    "MT": ("nfet", 20, 0.5, ("TAIL", "CMT", "VSS", "VSS")),
    "MTA": ("nfet", 10, 0.5, ("TAIL", "GTA", "VSS", "VSS")),
    "MTB": ("nfet", 10, 0.5, ("TAIL", "GTB", "VSS", "VSS")),
    "MC1": ("nfet", 20, 0.5, ("X1", "VBNC", "D1", "VSS")),
    "MC2": ("nfet", 20, 0.5, ("X2", "VBNC", "D2", "VSS")),
    "MC3": ("pfet", 20, 0.5, ("X1", "GPCL", "PC1", "VDD")),
    "MC4": ("pfet", 20, 0.5, ("X2", "GPCR", "PC2", "VDD")),
    "MC5": ("pfet", 20, 0.5, ("PC1", "GP1L", "VDD", "VDD")),
    "MC6": ("pfet", 20, 0.5, ("PC2", "GP1R", "VDD", "VDD")),
    "MB1": ("nfet", 5, 0.5, ("VBNC", "VBNC", "NB", "VSS")),
    "MB2": ("nfet", 1, 20, ("NB", "VBNC", "NBS", "VSS")),
    "MB4": ("nfet", 1, 11, ("NBS", "VBNC", "VSS", "VSS")),
    "MB3": ("nfet", 1, 11, ("NBF", "VBNC", "VSS", "VSS")),
    "SB": ("nfet", 2, 0.15, ("NB", "MODET", "NBF", "VSS")),
    "MN2L": ("nfet", 120, 0.5, ("OUTP", "X1", "VSS", "VSS")),
    "MN2R": ("nfet", 120, 0.5, ("OUTN", "X2", "VSS", "VSS")),
    "MNCL": ("nfet", 30, 0.5, ("OUTP", "CMO", "VSS", "VSS")),
    "MNCR": ("nfet", 30, 0.5, ("OUTN", "CMO", "VSS", "VSS")),
    "MP2L": ("pfet", 150, 0.5, ("OUTP", "GP2L", "VDD", "VDD")),
    "MP2R": ("pfet", 150, 0.5, ("OUTN", "GP2R", "VDD", "VDD")),
    "RZL": ("res", 1, 4, ("X1", "ZL1", "VSS")),
    "RSL": ("res", 1, 15, ("ZL1", "ZL2", "VSS")),
    "SNL": ("nfet", 10, 0.15, ("ZL1", "MODET", "ZL2", "VSS")),
    "SPL": ("pfet", 10, 0.15, ("ZL1", "MODEC", "ZL2", "VDD")),
    "CCL": ("mim", 11, 11, ("ZL2", "OUTP")),
    "RZR": ("res", 1, 4, ("X2", "ZR1", "VSS")),
    "RSR": ("res", 1, 15, ("ZR1", "ZR2", "VSS")),
    "SNR": ("nfet", 10, 0.15, ("ZR1", "MODET", "ZR2", "VSS")),
    "SPR": ("pfet", 10, 0.15, ("ZR1", "MODEC", "ZR2", "VDD")),
    "CCR": ("mim", 11, 11, ("ZR2", "OUTN")),
    "CAL": ("mim", 8.5, 8.5, ("GP2L", "X1")),
    "CAR": ("mim", 8.5, 8.5, ("GP2R", "X2")),

    # NESTED BLOCK
    "CLA": ("mim", 8.5, 8.5, ("INP", "GNA")),
    "CLB": ("mim", 8.5, 8.5, ("INN", "GNB")),
    "CLC": ("mim", 8.5, 8.5, ("INN", "GPA")),
    "CLD": ("mim", 8.5, 8.5, ("INP", "GPB")),
    "MNA": ("nfet", 20, 0.5, ("DPA", "GNA", "VSS", "VSS")),
    "MDA": ("pfet", 20, 0.5, ("DPA", "DPA", "VDD", "VDD")),
    "MNB": ("nfet", 20, 0.5, ("DPB", "GNB", "VSS", "VSS")),
    "MDB": ("pfet", 20, 0.5, ("DPB", "DPB", "VDD", "VDD")),
    "MPA": ("pfet", 20, 0.5, ("DNA", "GPA", "VDD", "VDD")),
    "MEA": ("nfet", 20, 0.5, ("DNA", "DNA", "VSS", "VSS")),
    "MPB": ("pfet", 20, 0.5, ("DNB", "GPB", "VDD", "VDD")),
    "MEB": ("nfet", 20, 0.5, ("DNB", "DNB", "VSS", "VSS")),
    "K1R": ("mim", 11, 11, ("DPA", "GP1R")),
    "KCR": ("mim", 11, 11, ("DPA", "GPCR")),
    "K2L": ("mim", 11, 11, ("DPA", "GP2L")),
    "K1L": ("mim", 11, 11, ("DPB", "GP1L")),
    "KCL": ("mim", 11, 11, ("DPB", "GPCL")),
    "K2R": ("mim", 11, 11, ("DPB", "GP2R")),
    "KTA": ("mim", 8.5, 8.5, ("DNA", "GTA")),
    "KTB": ("mim", 8.5, 8.5, ("DNB", "GTB")),
    "RNA": ("nfet", 2, 0.15, ("GNA", "PRT", "VBN", "VSS")),
    "RNB": ("nfet", 2, 0.15, ("GNB", "PRT", "VBN", "VSS")),
    "RPA": ("nfet", 2, 0.15, ("GPA", "PRT", "VBP", "VSS")),
    "RPB": ("nfet", 2, 0.15, ("GPB", "PRT", "VBP", "VSS")),
    "R1L": ("nfet", 2, 0.15, ("GP1L", "PRT", "VBP", "VSS")),
    "R1R": ("nfet", 2, 0.15, ("GP1R", "PRT", "VBP", "VSS")),
    "RCL": ("nfet", 2, 0.15, ("GPCL", "PRT", "VBPC", "VSS")),
    "RCR": ("nfet", 2, 0.15, ("GPCR", "PRT", "VBPC", "VSS")),
    "R2L": ("nfet", 2, 0.15, ("GP2L", "PRT", "VBP", "VSS")),
    "R2R": ("nfet", 2, 0.15, ("GP2R", "PRT", "VBP", "VSS")),
    "RTA": ("nfet", 2, 0.15, ("GTA", "PRT", "VBN", "VSS")),
    "RTB": ("nfet", 2, 0.15, ("GTB", "PRT", "VBN", "VSS")),
}
PORTS = "VDD VSS INP INN OUTP OUTN X1 X2 CMO CMT VBN VBP VBPC VBNC PRT MODET MODEC".split()

# PLACEMENT PLAN
# Transistor rows from the bottom up, each a list of strips from left to right. A strip is
# (finger width, fingers) on one diffusion, "-" being a dummy and "M1*2" two fingers, or (None, name)
# for a resistor. A cap array lists its columns from left to right, "K1L/KCL" being a column with K1L
# next to the transistors and KCL beyond it. The bottom array faces up and the top array faces down.
ROWS = [
    ("n", [(1, "MB3"), (5, "MEA*2 MNA*4 MEA*2"), (2, "R1L R2L"), (2, "RCL"), (2, "RNA RTA"), (2, "RPB RPA"), (2, "SB"),
           (2, "RTB RNB"), (2, "RCR"), (2, "R2R R1R"), (5, "MEB*2 MNB*4 MEB*2"), (1, "MB4")]),
    ("n", [(None, "RSL"), (None, "RZL"), (None, "RZR"), (None, "RSR")]),
    ("n", [(5, "MNCL*3 MN2L*24 MNCL*3"), (5, "SNL*2"), (5, "SNR*2"), (5, "MNCR*3 MN2R*24 MNCR*3")]),
    ("n", [(5, "MC1*4"), (5, "MTA MT*2 MTB*2 MT*2 MTA"), (5, "- M1*2 M2*4 M1*4 M2*4 M1*2 -"), (5, "MC2*4"), (5, "MB1"),
           (1, "MB2")]),
    ("p", [(10, "MP2L*15"), (10, "MDB MPB*2 MDB"), (10, "MC3*2"), (10, "SPL"), (5, "- MC5*2 MC6*4 MC5*2 -"),
           (10, "SPR"), (10, "MC4*2"), (10, "MPA MDA*2 MPA"), (10, "MP2R*15")]),
]
CAPS_BOTTOM = "K1L/KCL CAL/CAL CLA/CLD KTA/KTB CLB/CLC CAR/CAR K1R/KCR"
CAPS_TOP = "K2L/K2L CCL/CCL*2 CCR/CCR*2 K2R/K2R"

# RULES
GRID = 5                        # nm
SD = 0.29                       # contacted source or drain
TAP, TAP_GAP = 0.41, 0.4
BAR = (-0.58, -0.25)            # gate bar under the diffusion
STRIP_GAP = 0.7
HEAD, RES_MARGIN = 2.1, 0.6     # resistor head beyond the body
TRACK, PITCH = 0.37, 0.55       # met2 tracks
TRUNK, TRUNK_PITCH = 0.4, 0.8   # met3 trunks
MIM_SHARED, MIM_APART = 1.0, 1.6  # unit gaps with one bottom plate or two
MIM_CLEAR = 1.5                 # unrelated met3 from a capm edge
PATCH = 3.2                     # met4 and via3 on a top plate

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "polyres": (66, 13), "npc": (95, 20), "nsdm": (93, 44), "psdm": (94, 20), "rpm": (86, 20),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
}
TEXTS = {"met2": (69, 5), "met3": (70, 5)}
CUTS = {  # size, lower and upper enclosure (narrow side, wide side)
    "mcon": (0.17, (0, 0), (0.03, 0.06)),
    "via1": (0.15, (0.055, 0.085), (0.055, 0.085)),
    "via2": (0.2, (0.04, 0.085), (0.065, 0.065)),
    "via3": (0.2, (0.06, 0.09), (0.065, 0.065)),
}
STACK = ["li", "mcon", "met1", "via1", "met2", "via2", "met3", "via3", "met4"]


# DRAWING PRIMITIVES

def snap(value):
    return round(value * 200) / 200


def nm(value):
    result = round(value * 1000)
    if result % GRID:
        raise ValueError(f"{value} um is off the {GRID} nm grid")
    return result


class Canvas:
    def __init__(self, cell, trans=None):
        self.cell, self.trans = cell, trans or db.ICplxTrans()  # no cell: pins are collected, nothing drawn

    def at(self, x, y, mirror=False):
        return Canvas(self.cell, self.trans * db.ICplxTrans(1, 0, mirror, nm(x), nm(y)))

    def rect(self, layer, x1, y1, x2, y2):
        if self.cell:
            box = db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))
            self.cell.shapes(self.cell.layout().layer(*LAYERS[layer])).insert(box.transformed(self.trans))

    def text(self, layer, name, x, y):
        label = db.Text(name, db.Trans(nm(x), nm(y))).transformed(self.trans)
        self.cell.shapes(self.cell.layout().layer(*TEXTS[layer])).insert(label)


def fit(start, end, size, pitch):
    """Lower edges of as many cuts as fit between start and end, centred."""
    count = max(1, int((end - start - size) / pitch + 1e-6) + 1)
    first = snap((start + end - (count - 1) * pitch - size) / 2)
    return [round((first + n * pitch) * 1000) / 1000 for n in range(count)]


def cuts(cv, layer, x1, y1, x2, y2, size, pitch):
    for x in fit(x1, x2, size, pitch):
        for y in fit(y1, y2, size, pitch):
            cv.rect(layer, x, y, x + size, y + size)


def via(cv, x, y, lower, upper, wide="y"):
    """Cuts and landing pads centred on (x, y) from one layer of STACK up to another."""
    for cut in STACK[STACK.index(lower) + 1:STACK.index(upper):2]:
        size, below, above = CUTS[cut]
        half = size / 2
        cv.rect(cut, x - half, y - half, x + half, y + half)
        for layer, (narrow, broad) in ((STACK[STACK.index(cut) - 1], below), (STACK[STACK.index(cut) + 1], above)):
            ex, ey = (narrow, broad) if wide == "y" else (broad, narrow)
            cv.rect(layer, x - half - ex, y - half - ey, x + half + ex, y + half + ey)


def contact_column(cv, x, y1, y2):
    """Contacts on diffusion or tap from y1 to y2, up to a met1 strip whose lower end is returned."""
    licons = fit(y1 + 0.06, y2 - 0.06, 0.17, 0.34)
    for y in licons:
        cv.rect("licon", x - 0.085, y, x + 0.085, y + 0.17)
    bottom, top = licons[0] - 0.08, licons[-1] + 0.25
    cv.rect("li", x - 0.085, bottom, x + 0.085, top)
    mcons = fit(bottom, top, 0.17, 0.36)
    for y in mcons:
        cv.rect("mcon", x - 0.085, y, x + 0.085, y + 0.17)
    cv.rect("met1", x - 0.13, mcons[0] - 0.06, x + 0.13, mcons[-1] + 0.23)
    return mcons[0] - 0.06


# DEVICES

def mos(cv, kind, width, fingers, body):
    """Fingers [(gate, left net, right net, length)] on one diffusion from y=0, with a body tap at x=0
    and another at the far end. Gates meet in bars under the diffusion. Returns the pins
    [(net, x, lower end of met1)] that leave upwards and those that leave downwards."""
    up, down = [], []
    implant, other = ("nsdm", "psdm") if kind == "n" else ("psdm", "nsdm")
    left = TAP + TAP_GAP
    edges, x = [], left + SD
    for *_, length in fingers:
        edges.append((x, x + length))
        x += length + SD
    right = x
    cv.rect("diff", left, 0, right, width)
    cv.rect(implant, left - TAP_GAP / 2, -0.125, right + TAP_GAP / 2, width + 0.125)

    # TAPS
    cv.rect(other, -0.125, -0.125, TAP + TAP_GAP / 2, width + 0.125)
    cv.rect(other, right + TAP_GAP / 2, -0.125, right + TAP_GAP + TAP + 0.125, width + 0.125)
    for start in (0, right + TAP_GAP):
        cv.rect("tap", start, 0, start + TAP, width)
        up.append((body, start + TAP / 2, contact_column(cv, start + TAP / 2, 0, width)))

    # SOURCES AND DRAINS
    nets = [fingers[0][1]] + [finger[2] for finger in fingers]
    for net, start in zip(nets, [left] + [end for _, end in edges]):
        up.append((net, start + SD / 2, contact_column(cv, start + SD / 2, 0, width)))

    # GATES
    for start, end in edges:
        cv.rect("poly", start, BAR[1], end, width + 0.13)
    groups = []
    for (gate, *_), (start, end) in zip(fingers, edges):
        if groups and groups[-1][0] == gate:
            groups[-1][2] = end
        else:
            groups.append([gate, start, end])
    bars = []
    for gate, start, end in groups:
        middle = snap((start + end) / 2)
        start, end = min(start, middle - 0.165), max(end, middle + 0.165)
        if bars and start - bars[-1] < 0.21:
            raise ValueError(f"the gate bar of {gate} comes too close to its neighbour's; put them on two diffusions")
        bars += [start, end]
        cv.rect("poly", start, BAR[0], end, BAR[1])
        cv.rect("li", start, BAR[0], end, BAR[1])
        cv.rect("met1", start, BAR[0], end, BAR[1])
        for x in fit(start + 0.08, end - 0.08, 0.17, 0.5):
            cv.rect("licon", x, BAR[0] + 0.085, x + 0.17, BAR[1] - 0.075)
            cv.rect("mcon", x, BAR[0] + 0.08, x + 0.17, BAR[1] - 0.08)
        down.append((gate, middle, BAR[0]))
    cv.rect("npc", min(bars) - 0.02, BAR[0] - 0.015, max(bars) + 0.02, BAR[1] + 0.025)
    return up, down


def resistor(cv, width, length, ends):
    """res_high_po lying along x from y=0, with both heads connecting upwards. Returns its pins."""
    start, end = RES_MARGIN, RES_MARGIN + 2 * HEAD + length
    cv.rect("poly", start, 0, end, width)
    cv.rect("polyres", start + HEAD, 0, end - HEAD, width)
    grow = max(0.2, (1.27 - width) / 2)
    cv.rect("rpm", start - 0.2, -grow, end + 0.2, width + grow)
    cv.rect("psdm", start - 0.11, -0.11, end + 0.11, width + 0.11)
    cv.rect("npc", start - 0.095, -0.095, end + 0.095, width + 0.095)
    pins = []
    for net, outer, inner in ((ends[0], start, start + HEAD), (ends[1], end, end - HEAD)):
        sign = 1 if inner > outer else -1
        cv.rect("licon", inner - sign * 2.0, width / 2 - 0.095, inner, width / 2 + 0.095)
        cv.rect("li", outer, 0, inner + sign * 0.08, width)
        low, high = sorted((outer + sign * 0.05, inner + sign * 0.03))
        cv.rect("met1", low, 0.05, high, width - 0.05)
        cuts(cv, "mcon", low + 0.06, 0.11, high - 0.06, width - 0.11, 0.17, 0.36)
        pins.append((net, snap((outer + inner) / 2), 0.05))
    return pins


# CAPACITOR ARRAYS

def mim_array(devices, text):
    """Places cap_mim_m3_1 units in columns from x=0, each column from y=0 outwards. Neighbouring
    units on one net share a plate. Returns the units [(x, y, w, l)], the plates
    [(layer, net, box, pin, units)] and the width. A plate on the units at y=0 gets a pin straight
    below them; another leaves through a met4 lane beside its column, towards the middle."""
    columns = [word.split("/") for word in expand(text)]
    grid = {}
    for c, column in enumerate(columns):
        y = 0.0
        for k, name in enumerate(column):
            _, w, l, (top, bottom) = devices[name]
            if k:
                y += MIM_SHARED if grid[c, k - 1][5] == bottom else MIM_APART
            grid[c, k] = [0.0, y, w, l, top, bottom]
            y += l

    # PLATES
    groups = {}
    for layer, index in (("met3", 5), ("met4", 4)):
        parent = {key: key for key in grid}

        def root(key):
            while parent[key] != key:
                key = parent[key]
            return key

        for (c, k), unit in grid.items():
            for other in ((c, k + 1), (c + 1, k)):
                near = grid.get(other)
                if near and near[index] == unit[index] and (other[0] == c or near[1:4] == unit[1:4]):
                    parent[root(other)] = root((c, k))
        for key in grid:
            groups.setdefault((layer, root(key)), []).append(key)
    for (layer, _), keys in groups.items():
        cs, ks = {c for c, _ in keys}, {k for _, k in keys}
        if len(keys) != len(cs) * len(ks) or max(cs) - min(cs) + 1 != len(cs) or max(ks) - min(ks) + 1 != len(ks):
            raise ValueError(f"the units {sorted(keys)} on one {layer} plate do not form a rectangle")

    # LANES
    # A bottom plate takes the slot next to its column, because its met3 tab must keep MIM_CLEAR
    # from the next column's capm.
    middle = (len(columns) - 1) / 2
    lanes = defaultdict(list)
    for (layer, _), keys in sorted(groups.items(), key=lambda item: item[0][0]):
        if min(k for _, k in keys) > 0:
            cs = [c for c, _ in keys]
            side = 1 if max(cs) <= middle else -1
            lanes[max(cs) if side > 0 else min(cs), side].append((layer, keys))

    def room(column, side):
        wires = lanes.get((column, side), [])
        return max((0.35 + n * 0.8 + (1.6 if layer == "met3" else 0.9) for n, (layer, _) in enumerate(wires)), default=0)

    def shared(first, second):
        return any(first in keys and second in keys for (layer, _), keys in groups.items() if layer == "met3")

    x = 0.0
    for c, column in enumerate(columns):
        if c:
            merged = len(column) == len(columns[c - 1]) and all(shared((c - 1, k), (c, k)) for k in range(len(column)))
            x += max(MIM_SHARED if merged else MIM_APART, room(c - 1, 1) + room(c, -1))
        for k in range(len(column)):
            grid[c, k][0] = x
        x += grid[c, 0][2]

    plates = []
    for (layer, _), keys in groups.items():
        cells = [tuple(grid[key][:4]) for key in sorted(keys)]
        box = (min(u[0] for u in cells), min(u[1] for u in cells), max(u[0] + u[2] for u in cells),
               max(u[1] + u[3] for u in cells))
        net = grid[keys[0]][5 if layer == "met3" else 4]
        if min(k for _, k in keys) == 0:
            pin = ("direct", sorted((u[0], u[0] + u[2]) for u, (_, k) in zip(cells, sorted(keys)) if k == 0))
        else:
            (_, side), wires = next((place, wires) for place, wires in lanes.items() if any(w[1] is keys for w in wires))
            slot = [w[1] is keys for w in wires].index(True)
            edge = box[2] if side > 0 else box[0]
            lowest = min(cells, key=lambda u: (u[1], -side * u[0]))
            attach = box[1] + 0.7 if layer == "met3" else snap(lowest[1] + lowest[3] / 2)
            pin = ("lane", snap(edge + side * (0.35 + slot * 0.8)), attach, edge)
        plates.append((layer, net, box, pin, cells))
    return [tuple(unit[:4]) for unit in grid.values()], plates, x


def draw_mim(cv, units, plates, pins, reaches):
    """Draws a cap array with each plate's pin at its x, running to its reach below y=0."""
    for x, y, w, l in units:
        cv.rect("capm", x, y, x + w, y + l)
    island = -MIM_CLEAR - 0.4
    for (layer, _, (x1, y1, x2, y2), pin, cells), x, reach in zip(plates, pins, reaches):
        if layer == "met3":
            cv.rect("met3", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)
            if pin[0] == "direct":
                cv.rect("met3", x - TRUNK / 2, reach, x + TRUNK / 2, -0.2)
                continue
        else:
            # Draw met4 on a top plate only as a via3 patch in the middle of each unit, joined by
            # straps. The extraction counts met4 over the bottom plate's met3 as if the capm did not
            # shield it, which adds about 12 fF to an 11 um unit under a full met4 sheet.
            centres = []
            for ux, uy, w, l in cells:
                cx, cy = snap(ux + w / 2), snap(uy + l / 2)
                cv.rect("met4", cx - PATCH / 2, cy - PATCH / 2, cx + PATCH / 2, cy + PATCH / 2)
                cuts(cv, "via3", cx - PATCH / 2 + 0.1, cy - PATCH / 2 + 0.1, cx + PATCH / 2 - 0.1, cy + PATCH / 2 - 0.1,
                     0.2, 0.8)
                centres.append((cx, cy))
            for cx, cy in centres:
                for dx, dy in centres:
                    beyond = [(ex, ey) for ex, ey in centres if (ex, ey) not in ((cx, cy), (dx, dy))
                              and min(cx, dx) <= ex <= max(cx, dx) and min(cy, dy) <= ey <= max(cy, dy)]
                    if (dy == cy and dx > cx or dx == cx and dy > cy) and not beyond:
                        cv.rect("met4", cx - 0.2, cy - 0.2, dx + 0.2, dy + 0.2)
            if pin[0] == "direct":
                low = min(cy for _, cy in centres)
                cx = min((cx for cx, cy in centres if cy == low), key=lambda cx: abs(cx - x))
                edge = low - PATCH / 2
                cv.rect("met4", min(cx, x) - 0.2, edge, max(cx, x) + 0.2, edge + 0.4)
                cv.rect("met4", x - 0.2, island, x + 0.2, edge + 0.4)
        if pin[0] == "lane":
            _, _, attach, edge = pin
            side = 1 if x > edge else -1
            if layer == "met3":
                cv.rect("met3", edge + side * 0.2, attach - 0.2, x + side * 0.2, attach + 0.2)
                cv.rect("via3", x - 0.1, attach - 0.1, x + 0.1, attach + 0.1)
            else:
                cx = max((cx for cx, cy in centres if cy == attach), key=lambda cx: side * cx)
                cv.rect("met4", cx, attach - 0.2, x + side * 0.2, attach + 0.2)
            cv.rect("met4", x - 0.2, island, x + 0.2, attach + 0.2)
        cv.rect("via3", x - 0.1, island + 0.11, x + 0.1, island + 0.31)
        cv.rect("met3", x - TRUNK / 2, reach, x + TRUNK / 2, -MIM_CLEAR)


# STRIPS

def expand(text):
    names = []
    for word in text.split():
        name, _, count = word.partition("*")
        names += [name] * int(count or 1)
    return names


class Strip:
    """One diffusion of fingers or one resistor, drawn from its lower left corner."""

    def __init__(self, devices, kind, width, text):
        self.devices, self.kind = devices, kind
        if width is None:
            model, self.height, self.length, self.ends = devices[text]
            if model != "res":
                raise ValueError(f"{text} is a {model}, not a resistor")
            self.fingers = None
            self.footprint = 2 * RES_MARGIN + 2 * HEAD + self.length
        else:
            self.height = width
            self.fingers, self.body = self.orient(expand(text))
            self.footprint = 2 * (TAP + TAP_GAP) + SD * (len(self.fingers) + 1) + sum(f[3] for f in self.fingers)

    def orient(self, names):
        """Turns each finger so that neighbours share a source or drain, sources outermost where
        possible. A dummy takes the net beside it on all three terminals, so LVS drops it."""
        real = [name for name in names if name != "-"]
        for name in set(real):
            if self.devices[name][0] != self.kind + "fet":
                raise ValueError(f"{name} is a {self.devices[name][0]} in a row of kind {self.kind}")
        for flip in (True, False):
            regions = []
            for name in real:
                d, _, s, _ = self.devices[name][3]
                pair = (s, d) if flip else (d, s)
                if regions:
                    pair = next((p for p in (pair, pair[::-1]) if p[0] == regions[-1]), None)
                    if pair is None:
                        break
                    regions.append(pair[1])
                else:
                    regions = list(pair)
            else:
                break
        else:
            raise ValueError(f"the fingers {' '.join(names)} cannot share one diffusion")
        fingers, index = [], 0
        for name in names:
            length = self.devices[real[min(index, len(real) - 1)]][2]
            if name == "-":
                fingers.append((regions[index], regions[index], regions[index], length))
            else:
                fingers.append((self.devices[name][3][1], regions[index], regions[index + 1], length))
                index += 1
        bodies = {self.devices[name][3][3] for name in real}
        if len(bodies) != 1:
            raise ValueError(f"the fingers {' '.join(names)} have their bodies on {sorted(bodies)}")
        return fingers, bodies.pop()

    def draw(self, cv):
        if self.fingers is None:
            return resistor(cv, self.height, self.length, self.ends), []
        return mos(cv, self.kind, self.height, self.fingers, self.body)


# ROUTING

def allocate(pins, channels, middles, arrays, top, extent):
    """Trunk positions: the capacitors' pins within their plates, then one trunk for every other
    net on more than one track. Returns None where the lane wires of the two arrays collide."""
    trunks = []
    for side, (_, plates, offset) in enumerate(arrays):
        for number, (_, net, _, pin, _) in enumerate(plates):
            if net not in channels:
                raise ValueError(f"{net} reaches no transistor or resistor")
            low, high = (min(channels[net]), top) if side else (-1, max(channels[net]))
            if pin[0] == "direct":
                spans = [(snap(offset + start + 0.5), snap(offset + end - 0.5)) for start, end in pin[1]]
                span = min(spans, key=lambda s: max(s[0] - middles[net], middles[net] - s[1], 0))
                wanted = min(max(middles[net], span[0]), span[1])
            else:
                wanted = snap(offset + pin[1])
                span = (wanted, wanted)
            trunks.append({"net": net, "x": wanted, "low": low, "high": high, "range": span, "cap": (side, number)})
    for net, used in channels.items():
        if len(used) > 1 and not any(trunk["net"] == net for trunk in trunks):
            trunks.append({"net": net, "x": middles[net], "low": min(used), "high": max(used),
                           "range": (-extent, extent), "cap": None})
    done = []
    for trunk in sorted(trunks, key=lambda t: (t["range"][0] < t["range"][1], t["cap"] is None, t["low"] - t["high"])):
        for step in range(int(4 * extent / 0.05)):
            x = snap(trunk["x"] + (step + 1) // 2 * 0.05 * (-1) ** step)
            if trunk["range"][0] <= x <= trunk["range"][1] and all(
                    abs(x - other["x"]) > TRUNK_PITCH - 1e-6 or other["high"] < trunk["low"] or other["low"] > trunk["high"]
                    for other in done):
                break
        else:
            if trunk["cap"] and trunk["range"][0] == trunk["range"][1]:
                return None
            raise ValueError(f"no room for a trunk of {trunk['net']}")
        trunk["x"] = x
        done.append(trunk)
    return trunks


def build(cell, devices, rows, caps, ports):
    """Draws the rows between the bottom and top cap arrays. Every pin drops onto a met2 track of its
    net along its row: up from sources, drains and taps, down from gates. Met3 trunks join a net's
    tracks across the rows, and a capacitor's pin is itself a trunk."""
    cv = Canvas(cell)

    # PLAN AGAINST THE TABLE
    drawn = defaultdict(float)
    for _, row in rows:
        for width, text in row:
            for name in expand(text):
                drawn[name] += width or devices[name][1]
    for name, (model, w, _, _) in devices.items():
        if model != "mim" and abs(drawn[name] - w) > 1e-6:
            raise ValueError(f"{name}: the plan draws w={drawn[name]:g} and the table has w={w:g}")

    # STRIPS ALONG THE ROWS
    placed = []
    for kind, row in rows:
        strips = [Strip(devices, kind, width, text) for width, text in row]
        span = sum(strip.footprint for strip in strips) + STRIP_GAP * (len(strips) - 1)
        x, here = snap(-span / 2), []
        for strip in strips:
            here.append((x, strip))
            x = snap(x + strip.footprint + STRIP_GAP)
        placed.append((kind, here, snap(-span / 2), x - STRIP_GAP))
    pins = []  # (channel, net, x, lower end of its met1 above the row base, row)
    for index, (_, here, _, _) in enumerate(placed):
        for x, strip in here:
            up, down = strip.draw(Canvas(None))
            pins += [(2 * index + 1, net, snap(x + px), py, index) for net, px, py in up]
            pins += [(2 * index, net, snap(x + px), py, index) for net, px, py in down]
    top = 2 * len(rows)
    arrays = []  # bottom, top
    for text in caps:
        units, plates, width = mim_array(devices, text) if text.strip() else ([], [], 0)
        arrays.append((units, plates, snap(-width / 2)))

    # TRUNKS
    channels = defaultdict(set)
    for channel, net, *_ in pins:
        channels[net].add(channel)
    middles = {}
    for net in channels:
        xs = sorted(x for _, n, x, _, _ in pins if n == net)
        middles[net] = xs[len(xs) // 2]
    extent = max([row[3] for row in placed] + [-array[2] for array in arrays]) + 2.0
    # A lane wire sits where its array puts it. Where one of the top array's lanes meets one of the
    # bottom array's, shift the top array by a trunk pitch and try again.
    for shift in (0, 0.8, -0.8, 1.6, -1.6, 2.4, -2.4):
        arrays[1] = arrays[1][:2] + (snap(arrays[1][2] + shift),)
        trunks = allocate(pins, channels, middles, arrays, top, extent)
        if trunks:
            break
        arrays[1] = arrays[1][:2] + (snap(arrays[1][2] - shift),)
    else:
        raise ValueError("no room for the trunks")

    # TRACKS
    tracks = {}  # (channel, net): (x1, x2, track)
    depth = defaultdict(int)
    for channel in range(top):
        xs = defaultdict(list)
        for c, net, x, _, _ in pins:
            if c == channel:
                xs[net].append(x)
        for trunk in trunks:
            if trunk["net"] in xs:
                xs[trunk["net"]].append(trunk["x"])
        ends = []
        for net, where in sorted(xs.items(), key=lambda item: min(item[1])):
            x1, x2 = snap(min(where) - 0.25), snap(max(where) + 0.25)
            index = next((n for n, end in enumerate(ends) if end + 0.3 <= x1), len(ends))
            ends[index:index + 1] = [x2]
            tracks[channel, net] = (x1, x2, index)
        depth[channel] = len(ends)

    # HEIGHTS AND WELLS
    bottom = max((y + l for _, y, _, l in arrays[0][0]), default=0)
    floor = bottom + MIM_CLEAR + 0.7 if arrays[0][0] else 0
    bases, level = [], {}
    for index, (kind, here, left, right) in enumerate(placed):
        height = max(strip.height for _, strip in here)
        gates, sides = depth[2 * index], depth[2 * index + 1]
        base = snap(floor + (1.0 + (gates - 1) * PITCH if gates else 0.6))
        bases.append(base)
        for n in range(gates):
            level[2 * index, n] = snap(base - 1.0 - n * PITCH)
        for n in range(sides):
            level[2 * index + 1, n] = snap(base + 0.35 + n * PITCH)
        if kind == "p":
            well = base - 0.2
            if index and placed[index - 1][0] == "p":
                well = bases[index - 1] + max(strip.height for _, strip in placed[index - 1][1]) + 0.2
            cv.rect("nwell", left - 0.3, well, right + 0.3, base + height + 0.2)
        floor = snap(max(base + height + 0.65, base + 0.35 + sides * PITCH))
    ceiling = snap(floor + MIM_CLEAR + 0.5)

    # DEVICES AND TRACKS
    for index, (_, here, _, _) in enumerate(placed):
        for x, strip in here:
            strip.draw(cv.at(x, bases[index]))
    for channel, net, x, end, row in pins:
        y = level[channel, tracks[channel, net][2]]
        cv.rect("met1", x - 0.13, min(y, bases[row] + end), x + 0.13, max(y, bases[row] + end))
        via(cv, x, y, "met1", "met2")
    heights = defaultdict(list)
    for (channel, net), (x1, x2, index) in tracks.items():
        y = level[channel, index]
        cv.rect("met2", x1, y - TRACK / 2, x2, y + TRACK / 2)
        heights[net].append(y)

    # TRUNKS AND CAPACITORS
    for trunk in trunks:
        ys = heights[trunk["net"]]
        for y in ys:
            via(cv, trunk["x"], y, "met2", "met3", wide="x")
        if trunk["cap"] is None:
            cv.rect("met3", trunk["x"] - TRUNK / 2, min(ys) - 0.3, trunk["x"] + TRUNK / 2, max(ys) + 0.3)
    for side, (units, plates, offset) in enumerate(arrays):
        mine = sorted((t for t in trunks if t["cap"] and t["cap"][0] == side), key=lambda t: t["cap"][1])
        xs = [t["x"] - offset for t in mine]
        if side:
            reaches = [min(heights[t["net"]]) - 0.3 - ceiling for t in mine]
            draw_mim(cv.at(offset, ceiling), units, plates, xs, reaches)
        else:
            reaches = [bottom - max(heights[t["net"]]) - 0.3 for t in mine]
            draw_mim(cv.at(offset, bottom, mirror=True), units, plates, xs, reaches)

    # PORT LABELS
    for net in ports:
        trunk = next((t for t in trunks if t["net"] == net), None)
        if trunk:
            cv.text("met3", net, trunk["x"], heights[net][0])
        else:
            channel = next(c for c, n in tracks if n == net)
            x1, _, index = tracks[channel, net]
            cv.text("met2", net, x1 + 0.15, level[channel, index])


def main(path):
    layout = db.Layout()
    layout.dbu = 0.001
    build(layout.create_cell("goaz_ota"), DEVICES, ROWS, (CAPS_BOTTOM, CAPS_TOP), PORTS)
    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
