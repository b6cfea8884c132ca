import re
import sys
from collections import defaultdict
from itertools import count
from pathlib import Path

import klayout.db as db

# DEVICE TABLE
# name: (model, w, l, nf, nets), as in spice/ota.spice and spice/nested.spice without the leading X. A MOS
# lists d g s b, a resistor its two ends and body, a MIM its top and bottom plate. w is a MOS's total
# width, drawn as nf fingers of w/nf. A MIM's w and l are one unit's and nf counts its units, which the
# schematic repeats as XNAME1, XNAME2 and so on. Nets inside goaz_nested keep their own names.
DEVICES = {
    # INPUT PAIR AND START-UP
    "M1": ("nfet", 28, 0.35, 4, ("D1", "INP", "TAIL", "VSS")),
    "M2": ("nfet", 28, 0.35, 4, ("D2", "INN", "TAIL", "VSS")),
    "ML1": ("nfet", 42, 0.35, 6, ("D1", "CMT", "TAIL", "VSS")),
    "ML2": ("nfet", 42, 0.35, 6, ("D2", "CMT", "TAIL", "VSS")),

    # TAIL
    "MT": ("nfet", 4, 0.5, 2, ("TAIL", "CMT", "VSS", "VSS")),
    "MTF": ("nfet", 16, 0.5, 8, ("TAIL", "CMT", "VSSF1", "VSS")),
    "MTA": ("nfet", 2, 0.5, 1, ("TAIL", "GTA", "VSS", "VSS")),
    "MTAF": ("nfet", 8, 0.5, 4, ("TAIL", "GTA", "VSSF1", "VSS")),
    "MTB": ("nfet", 2, 0.5, 1, ("TAIL", "GTB", "VSS", "VSS")),
    "MTBF": ("nfet", 8, 0.5, 4, ("TAIL", "GTB", "VSSF1", "VSS")),
    "SW1": ("nfet", 8, 0.15, 2, ("VSSF1", "MODET", "VSS", "VSS")),

    # NMOS CASCODES
    "MC1": ("nfet", 4, 0.5, 2, ("X1", "VBNC", "D1", "VSS")),
    "MC1F": ("nfet", 16, 0.5, 8, ("X1", "VBNC", "D1F", "VSS")),
    "SC1": ("nfet", 8, 0.15, 2, ("D1F", "MODET", "D1", "VSS")),
    "MC2": ("nfet", 4, 0.5, 2, ("X2", "VBNC", "D2", "VSS")),
    "MC2F": ("nfet", 16, 0.5, 8, ("X2", "VBNC", "D2F", "VSS")),
    "SC2": ("nfet", 8, 0.15, 2, ("D2F", "MODET", "D2", "VSS")),

    # PMOS SOURCES AND CASCODES
    "MS1": ("pfet", 2, 0.5, 1, ("PC1A", "GP1L", "VDD", "VDD")),
    "MS1F": ("pfet", 8, 0.5, 4, ("PC1B", "GP1LF", "VDD", "VDD")),
    "MS2": ("pfet", 2, 0.5, 1, ("PC2A", "GP1R", "VDD", "VDD")),
    "MS2F": ("pfet", 8, 0.5, 4, ("PC2B", "GP1RF", "VDD", "VDD")),
    "MP1": ("pfet", 2, 0.5, 1, ("X1", "GPCL", "PC1A", "VDD")),
    "MP1F": ("pfet", 8, 0.5, 4, ("X1", "GPCL", "PC1B", "VDD")),
    "MP2": ("pfet", 2, 0.5, 1, ("X2", "GPCR", "PC2A", "VDD")),
    "MP2F": ("pfet", 8, 0.5, 4, ("X2", "GPCR", "PC2B", "VDD")),

    # SECOND STAGE
    "MN2L": ("nfet", 6, 0.5, 3, ("OUTP", "X1", "VSS", "VSS")),
    "MN2LF": ("nfet", 24, 0.5, 12, ("OUTP", "X1", "VSSF2", "VSS")),
    "MN2R": ("nfet", 6, 0.5, 3, ("OUTN", "X2", "VSS", "VSS")),
    "MN2RF": ("nfet", 24, 0.5, 12, ("OUTN", "X2", "VSSF2", "VSS")),
    "MNCL": ("nfet", 4, 0.5, 2, ("OUTP", "CMO", "VSS", "VSS")),
    "MNCLF": ("nfet", 16, 0.5, 8, ("OUTP", "CMO", "VSSF2", "VSS")),
    "MNCR": ("nfet", 4, 0.5, 2, ("OUTN", "CMO", "VSS", "VSS")),
    "MNCRF": ("nfet", 16, 0.5, 8, ("OUTN", "CMO", "VSSF2", "VSS")),
    "SW2": ("nfet", 60, 0.15, 12, ("VSSF2", "MODET", "VSS", "VSS")),
    "MP2L": ("pfet", 16, 0.5, 8, ("OUTP", "GP2L", "VDD", "VDD")),
    "MP2LF": ("pfet", 64, 0.5, 32, ("OUTP", "GP2LF", "VDD", "VDD")),
    "MP2R": ("pfet", 16, 0.5, 8, ("OUTN", "GP2R", "VDD", "VDD")),
    "MP2RF": ("pfet", 64, 0.5, 32, ("OUTN", "GP2RF", "VDD", "VDD")),

    # SLOW-MODE GATE SWITCHES
    "GP1L": ("nfet", 1, 0.15, 1, ("GP1LF", "MODET", "GP1L", "VSS")),
    "GU1L": ("pfet", 0.5, 0.5, 1, ("GP1LF", "MODET", "VDD", "VDD")),
    "GP1R": ("nfet", 1, 0.15, 1, ("GP1RF", "MODET", "GP1R", "VSS")),
    "GU1R": ("pfet", 0.5, 0.5, 1, ("GP1RF", "MODET", "VDD", "VDD")),
    "GP2L": ("nfet", 4, 0.15, 1, ("GP2LF", "MODET", "GP2L", "VSS")),
    "GU2L": ("pfet", 0.5, 0.5, 1, ("GP2LF", "MODET", "VDD", "VDD")),
    "GP2R": ("nfet", 4, 0.15, 1, ("GP2RF", "MODET", "GP2R", "VSS")),
    "GU2R": ("pfet", 0.5, 0.5, 1, ("GP2RF", "MODET", "VDD", "VDD")),

    # MILLER COMPENSATION AND LINK CAPACITORS
    "RZL": ("res", 1, 4.3, 1, ("X1", "ZL1", "VSS")),
    "RSL": ("res", 1, 23, 1, ("ZL1", "ZL2", "VSS")),
    "SNL": ("nfet", 40, 0.15, 10, ("ZL1", "MODET", "ZL2", "VSS")),
    "SPL": ("pfet", 4, 0.15, 1, ("ZL1", "MODEC", "ZL2", "VDD")),
    "CCL": ("mim", 5, 5, 15, ("ZL2", "OUTP")),
    "RZR": ("res", 1, 4.3, 1, ("X2", "ZR1", "VSS")),
    "RSR": ("res", 1, 23, 1, ("ZR1", "ZR2", "VSS")),
    "SNR": ("nfet", 40, 0.15, 10, ("ZR1", "MODET", "ZR2", "VSS")),
    "SPR": ("pfet", 4, 0.15, 1, ("ZR1", "MODEC", "ZR2", "VDD")),
    "CCR": ("mim", 5, 5, 15, ("ZR2", "OUTN")),
    "CAL": ("mim", 5, 5, 5, ("GP2L", "X1")),
    "CAR": ("mim", 5, 5, 5, ("GP2R", "X2")),

    # NMOS CASCODE BIAS
    "MF": ("nfet", 7, 0.35, 1, ("VDD", "VCM", "TR", "VSS")),
    "RD": ("res", 0.37, 54.6, 1, ("S2", "TR", "VSS")),
    "MCR": ("nfet", 4, 0.5, 2, ("VBNC", "VBNC", "S2", "VSS")),
    "CBN": ("mim", 5, 5, 2, ("VBNC", "VSS")),

    # NESTED BLOCK
    "CLA": ("mim", 5, 5, 2, ("INP", "GNA")),
    "CLB": ("mim", 5, 5, 2, ("INN", "GNB")),
    "CLC": ("mim", 5, 5, 1, ("INN", "GPA")),
    "CLD": ("mim", 5, 5, 1, ("INP", "GPB")),
    "MNA": ("nfet", 4, 0.5, 2, ("DPA", "GNA", "VSS", "VSS")),
    "MNAF": ("nfet", 16, 0.5, 8, ("DPA", "GNA", "VSSFN", "VSS")),
    "MDA": ("pfet", 2, 0.5, 1, ("DPA", "DPA", "VDD", "VDD")),
    "MDAF": ("pfet", 8, 0.5, 4, ("DPA", "DPA", "VDDFN", "VDD")),
    "MNB": ("nfet", 4, 0.5, 2, ("DPB", "GNB", "VSS", "VSS")),
    "MNBF": ("nfet", 16, 0.5, 8, ("DPB", "GNB", "VSSFN", "VSS")),
    "MDB": ("pfet", 2, 0.5, 1, ("DPB", "DPB", "VDD", "VDD")),
    "MDBF": ("pfet", 8, 0.5, 4, ("DPB", "DPB", "VDDFN", "VDD")),
    "MPA": ("pfet", 2, 0.5, 1, ("DNA", "GPA", "VDD", "VDD")),
    "MPAF": ("pfet", 8, 0.5, 4, ("DNA", "GPA", "VDDFN", "VDD")),
    "MEA": ("nfet", 4, 0.5, 2, ("DNA", "DNA", "VSS", "VSS")),
    "MEAF": ("nfet", 16, 0.5, 8, ("DNA", "DNA", "VSSFN", "VSS")),
    "MPB": ("pfet", 2, 0.5, 1, ("DNB", "GPB", "VDD", "VDD")),
    "MPBF": ("pfet", 8, 0.5, 4, ("DNB", "GPB", "VDDFN", "VDD")),
    "MEB": ("nfet", 4, 0.5, 2, ("DNB", "DNB", "VSS", "VSS")),
    "MEBF": ("nfet", 16, 0.5, 8, ("DNB", "DNB", "VSSFN", "VSS")),
    "SWN": ("nfet", 10, 0.15, 2, ("VSSFN", "MODET", "VSS", "VSS")),
    "SWP": ("pfet", 20, 0.15, 4, ("VDDFN", "MODEC", "VDD", "VDD")),
    "K1R": ("mim", 5, 5, 2, ("DPA", "GP1R")),
    "KCR": ("mim", 5, 5, 2, ("DPA", "GPCR")),
    "K2L": ("mim", 5, 5, 2, ("DPA", "GP2L")),
    "K1L": ("mim", 5, 5, 2, ("DPB", "GP1L")),
    "KCL": ("mim", 5, 5, 2, ("DPB", "GPCL")),
    "K2R": ("mim", 5, 5, 2, ("DPB", "GP2R")),
    "KTA": ("mim", 5, 5, 2, ("DNA", "GTA")),
    "KTB": ("mim", 5, 5, 2, ("DNB", "GTB")),
    "RGNA": ("nfet", 4, 0.15, 1, ("GNA", "PRT", "VBN", "VSS")),
    "RGNB": ("nfet", 4, 0.15, 1, ("GNB", "PRT", "VBN", "VSS")),
    "RGPA": ("nfet", 4, 0.15, 1, ("GPA", "PRT", "VBP", "VSS")),
    "RGPB": ("nfet", 4, 0.15, 1, ("GPB", "PRT", "VBP", "VSS")),
    "RGP1L": ("nfet", 4, 0.15, 1, ("GP1L", "PRT", "VBP", "VSS")),
    "RGP1R": ("nfet", 4, 0.15, 1, ("GP1R", "PRT", "VBP", "VSS")),
    "RGPCL": ("nfet", 4, 0.15, 1, ("GPCL", "PRT", "VBPC", "VSS")),
    "RGPCR": ("nfet", 4, 0.15, 1, ("GPCR", "PRT", "VBPC", "VSS")),
    "RGP2L": ("nfet", 4, 0.15, 1, ("GP2L", "PRT", "VBP", "VSS")),
    "RGP2R": ("nfet", 4, 0.15, 1, ("GP2R", "PRT", "VBP", "VSS")),
    "RGTA": ("nfet", 4, 0.15, 1, ("GTA", "PRT", "VBN", "VSS")),
    "RGTB": ("nfet", 4, 0.15, 1, ("GTB", "PRT", "VBN", "VSS")),
    "SGTA": ("nfet", 2, 0.15, 1, ("GTA", "MODEC", "VBN", "VSS")),
    "SGTB": ("nfet", 2, 0.15, 1, ("GTB", "MODEC", "VBN", "VSS")),
}
PORTS = "VDD VSS INP INN OUTP OUTN X1 X2 CMO CMT VCM VBN VBP VBPC VBNC TR PRT MODET MODEC".split()
PROBES = "TAIL D1 D2 PC1A PC1B PC2A PC2B GP1L GP1R GPCL GPCR GP2L GP2R GTA GTB GNA GNB GPA GPB".split()
SCHEMATIC = [Path(__file__).resolve().parent.parent / "spice" / name for name in ("ota.spice", "nested.spice")]

# PLACEMENT PLAN
# Transistor rows from the bottom up, each a list of strips from left to right. A strip is
# (finger width, fingers) on one diffusion, "-" being a dummy and "M1*2" two fingers, or (None, name)
# for a resistor, "~RSR" drawing it end for end. Neighbouring diffusions share their body tap. A device
# may be split over several strips, and every finger must be w/nf wide. A cap array lists its columns
# from left to right, "CAL/CCL" being a column with CAL next to the transistors and CCL beyond it. The
# bottom array faces up and the top array faces down.
ROWS = [
    ("n", [(2, "MEB MEBF*8 MEB MNB MNBF*8 MNB"), (4, "RGNB RGTB"), (2, "SGTB"), (4, "RGPB"), (4, "RGPCL"), (1, "GP1L"),
           (4, "RGP1L"), (4, "RGP2L"), (5, "SWN*2"), (4, "RGP2R"), (4, "RGP1R"), (1, "GP1R"), (4, "RGPCR"),
           (4, "RGPA"), (2, "SGTA"), (4, "RGTA RGNA"), (2, "MNA MNAF*8 MNA MEA MEAF*8 MEA")]),
    ("p", [(0.5, "GU2L"), (4, "SPL"), (5, "SWP*2"), (0.5, "GU1L"), (2, "MDBF*4 MDB MPB MPBF*4"), (2, "MP1 MP1F*4"),
           (2, "- MS1F*2 MS2F*2 -"), (2, "- MS1 MS2 -"), (2, "- MS2F*2 MS1F*2 -"), (2, "MP2F*4 MP2"),
           (2, "MPAF*4 MPA MDA MDAF*4"), (0.5, "GU1R"), (5, "SWP*2"), (4, "SPR"), (0.5, "GU2R")]),
    ("n", [(2, "MT MTF*4 MTBF*4 MTB"), (4, "SC1*2"), (2, "MC1 MC1F*8 MC1"), (7, "MF"),
           (7, "- ML1*6 M1*2 M2*4 M1*2 ML2*6 -"), (4, "SW1*2"), (2, "MC2 MC2F*8 MC2"), (4, "SC2*2"),
           (2, "MTA MTAF*4 MTF*4 MT")]),
    ("n", [(4, "GP2L"), (4, "SNL*10"), (2, "MNCL MN2L*3 MNCL MN2LF*6 MNCLF*8 MN2LF*6"), (5, "SW2*12"),
           (2, "MN2RF*6 MNCRF*8 MN2RF*6 MNCR MN2R*3 MNCR"), (4, "SNR*10"), (4, "GP2R")]),
    ("n", [(None, "RD"), (2, "MCR*2")]),
    ("n", [(None, "RZL"), (None, "RSL"), (None, "~RSR"), (None, "~RZR")]),
    ("p", [(2, "MP2LF*16 MP2L*4"), (2, "MP2L*4 MP2LF*16"), (2, "MP2RF*16 MP2R*4"), (2, "MP2R*4 MP2RF*16")]),
]
CAPS_BOTTOM = "K1L/K1L KCL/KCL KTB/KTB CLB/CLB CLD K2R/K2R K2L/K2L CLC CLA/CLA KTA/KTA KCR/KCR K1R/K1R"
CAPS_TOP = "CAL/CCL/CCL/CCL*5 CBN/CBN CAR/CCR/CCR/CCR*5"

# Nets that face each other across the middle, routed as pairs
MIRROR = """X1/X2 D1/D2 D1F/D2F PC1A/PC2A PC1B/PC2B GP1L/GP1R GP1LF/GP1RF GPCL/GPCR GP2L/GP2R GP2LF/GP2RF OUTP/OUTN
    ZL1/ZR1 ZL2/ZR2 INP/INN GNA/GNB GPA/GPB DPA/DPB DNA/DNB GTA/GTB"""

# A gate restored only while PR is high takes up at DC whatever couples onto it, so a wire of the
# first-stage outputs or the op-amp outputs beside one changes the op-amp's gain. Their tracks keep at
# least one level between them, and their trunks keep APART_PITCH apart.
FLOATING = "GP1L GP1R GP1LF GP1RF GPCL GPCR GP2L GP2R GP2LF GP2RF GTA GTB GNA GNB GPA GPB"
SWINGING = "X1 X2 OUTP OUTN"

# RULES
GRID = 5                        # nm
SD = 0.29                       # contacted source or drain
TAP, TAP_GAP = 0.41, 0.4
BAR = (-0.58, -0.25)            # gate bar under the diffusion
STRIP_GAP = 0.7
HEAD, RES_MARGIN = 2.1, 0.6     # resistor head beyond the body
TRACK, PITCH = 0.37, 0.55       # met2 tracks
TRUNK, TRUNK_PITCH = 0.4, 0.8   # met3 trunks
APART_PITCH = 3.2               # trunks of a floating gate and a swinging net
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

def mos(cv, kind, width, fingers, body, taps=None):
    """Fingers [(gate, left net, right net, length)] on one diffusion from y=0, with a body tap at x=0
    and another at the far end. taps gives the height of each tap, None for a left tap that the strip
    before has drawn, and whether the right one is shared. Gates meet in bars under the diffusion.
    Returns the pins [(net, x, lower end of met1)] that leave upwards and those that leave downwards."""
    up, down = [], []
    implant, other = ("nsdm", "psdm") if kind == "n" else ("psdm", "nsdm")
    first, last, shared = taps or (width, width, False)
    left = TAP + TAP_GAP
    edges, x = [], left + SD
    for *_, length in fingers:
        edges.append((x, x + length))
        x += length + SD
    right = x
    cv.rect("diff", left, 0, right, width)
    cv.rect(implant, left - TAP_GAP / 2, -0.125, right + TAP_GAP / 2, width + 0.125)

    # TAPS
    if first is not None:
        cv.rect(other, -0.125, -0.125, TAP + TAP_GAP / 2, first + 0.125)
        cv.rect("tap", 0, 0, TAP, first)
        up.append((body, TAP / 2, contact_column(cv, TAP / 2, 0, first)))
    start = right + TAP_GAP
    cv.rect(other, right + TAP_GAP / 2, -0.125, start + TAP + (TAP_GAP / 2 if shared else 0.125), last + 0.125)
    cv.rect("tap", start, 0, start + TAP, last)
    up.append((body, start + TAP / 2, contact_column(cv, start + TAP / 2, 0, last)))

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
    [(layer, net, met3 shapes, pin, units)] and the width. A plate on the units at y=0 gets a pin straight
    below them; another leaves through a met4 lane beside its column, towards the middle."""
    columns = [word.split("/") for word in expand(text)]
    grid = {}
    for c, column in enumerate(columns):
        y = 0.0
        for k, name in enumerate(column):
            _, w, l, _, (top, bottom) = devices[name]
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

    # A plate need not be a rectangle. Its met3 is each unit's with the gaps between neighbours filled.
    plates = []
    for (layer, _), keys in groups.items():
        cells = [tuple(grid[key][:4]) for key in sorted(keys)]
        box = (min(u[0] for u in cells), min(u[1] for u in cells), max(u[0] + u[2] for u in cells),
               max(u[1] + u[3] for u in cells))
        shapes = []
        for c, k in keys:
            right, up, across = (c + 1, k), (c, k + 1), (c + 1, k + 1)
            for block in ([(c, k)], [(c, k), up], [(c, k), right], [(c, k), right, up, across]):
                if all(key in keys for key in block):
                    units = [grid[key] for key in block]
                    shapes.append((min(u[0] for u in units), min(u[1] for u in units), max(u[0] + u[2] for u in units),
                                   max(u[1] + u[3] for u in units)))
        net = grid[keys[0]][5 if layer == "met3" else 4]
        if min(k for _, k in keys) == 0:
            pin = ("direct", sorted((u[0], u[0] + u[2]) for u, (_, k) in zip(cells, sorted(keys)) if k == 0))
        else:
            (_, side), wires = next((place, wires) for place, wires in lanes.items() if any(w[1] is keys for w in wires))
            slot = [w[1] is keys for w in wires].index(True)
            edge = box[2] if side > 0 else box[0]
            lowest = min((u for u in cells if (u[0] + u[2] if side > 0 else u[0]) == edge), key=lambda u: u[1])
            attach = lowest[1] + 0.7 if layer == "met3" else snap(lowest[1] + lowest[3] / 2)
            pin = ("lane", snap(edge + side * (0.35 + slot * 0.8)), attach, edge)
        plates.append((layer, net, shapes, pin, cells))
    return [tuple(unit[:4]) for unit in grid.values()], plates, x


def draw_mim(cv, units, plates, pins, reaches):
    """Draws a cap array with each plate's pin at its x, running to its reach below y=0."""
    for x, y, w, l in units:
        cv.rect("capm", x, y, x + w, y + l)
    island = -MIM_CLEAR - 0.4
    for (layer, _, shapes, pin, cells), x, reach in zip(plates, pins, reaches):
        if layer == "met3":
            for x1, y1, x2, y2 in shapes:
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
        self.devices, self.kind, self.taps = devices, kind, None
        if width is None:
            name = text.lstrip("~")
            model, self.height, self.length, _, nets = devices[name]
            if model != "res":
                raise ValueError(f"{name} is a {model}, not a resistor")
            self.ends = nets[:2] if name == text else nets[1::-1]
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
                d, _, s, _ = self.devices[name][4]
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
                fingers.append((self.devices[name][4][1], regions[index], regions[index + 1], length))
                index += 1
        bodies = {self.devices[name][4][3] for name in real}
        if len(bodies) != 1:
            raise ValueError(f"the fingers {' '.join(names)} have their bodies on {sorted(bodies)}")
        return fingers, bodies.pop()

    def draw(self, cv):
        if self.fingers is None:
            return resistor(cv, self.height, self.length, self.ends), []
        return mos(cv, self.kind, self.height, self.fingers, self.body, self.taps)


# ROUTING

def allocate(pins, channels, middles, arrays, top, extent, mirror, apart):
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
    # One trunk of a net spans all its tracks, and the net's other capacitor pins stop at its nearest track.
    for net in {trunk["net"] for trunk in trunks}:
        mine = [trunk for trunk in trunks if trunk["net"] == net]
        main = min(mine, key=lambda t: (abs(min(max(middles[net], t["range"][0]), t["range"][1]) - middles[net]),
                                        t["cap"]))
        for trunk in mine:
            if trunk is not main:
                trunk["low"], trunk["high"] = (max(channels[net]), top) if trunk["cap"][0] else (-1, min(channels[net]))
    for net, used in channels.items():
        if len(used) > 1 and not any(trunk["net"] == net for trunk in trunks):
            trunks.append({"net": net, "x": middles[net], "low": min(used), "high": max(used),
                           "range": (-extent, extent), "cap": None})
    def free(trunk, x, placed):
        return trunk["range"][0] <= x <= trunk["range"][1] and all(
            abs(x - other["x"]) > (APART_PITCH if {trunk["net"], other["net"]} in apart else TRUNK_PITCH) - 1e-6
            or other["high"] < trunk["low"] or other["low"] > trunk["high"]
            for other in placed)

    def near(trunk, x):
        return snap(min(max(x, trunk["range"][0]), trunk["range"][1]))

    # A net and its mirror net take x and -x together where both are free.
    queue = sorted(trunks, key=lambda t: (t["range"][0] < t["range"][1], t["cap"] is None, t["low"] - t["high"]))
    done = []
    while queue:
        trunk = queue.pop(0)
        twins = [t for t in queue if t["net"] == mirror.get(trunk["net"]) and (t["cap"] or (None,))[0] ==
                 (trunk["cap"] or (None,))[0]]
        twin = min(twins, key=lambda t: abs(near(t, -trunk["x"]) + trunk["x"]), default=None)
        for partner in ([twin, None] if twin else [None]):
            for step in range(int(4 * extent / 0.05)):
                x = snap(trunk["x"] + (step + 1) // 2 * 0.05 * (-1) ** step)
                if not free(trunk, x, done):
                    continue
                if partner is None or free(partner, near(partner, -x), done + [dict(trunk, x=x)]):
                    break
            else:
                continue
            break
        else:
            if trunk["cap"] and trunk["range"][0] == trunk["range"][1]:
                return None
            raise ValueError(f"no room for a trunk of {trunk['net']}")
        trunk["x"] = x
        done.append(trunk)
        if partner:
            queue.remove(partner)
            partner["x"] = near(partner, -x)
            done.append(partner)
    return trunks


def build(cell, devices, rows, caps, mirror, apart, labels):
    """Draws the rows between the bottom and top cap arrays. Every pin drops onto a met2 track of its
    net along its row: up from sources, drains and taps, down from gates. Met3 trunks join a net's
    tracks across the rows, and a capacitor's pin is itself a trunk."""
    cv = Canvas(cell)

    # PLAN AGAINST THE TABLE
    fingers, units = defaultdict(list), defaultdict(int)
    for _, row in rows:
        for width, text in row:
            for name in expand(text):
                if name != "-":
                    fingers[name.lstrip("~")].append(width)
    for text in caps:
        for column in expand(text):
            for name in column.split("/"):
                units[name] += 1
    unknown = sorted((set(fingers) | set(units)) - set(devices))
    if unknown:
        raise ValueError(f"the plan places {', '.join(unknown)}, which the table lacks")
    for name, (model, w, _, nf, _) in devices.items():
        if model == "mim" and units[name] != nf:
            raise ValueError(f"{name}: the plan places {units[name]} units and the table has {nf}")
        if model == "res" and fingers[name] != [None]:
            raise ValueError(f"{name}: the plan draws it {len(fingers[name])} times, and a resistor is drawn once")
        widths = fingers[name]
        if model.endswith("fet") and (len(widths) != nf or any(abs(width - w / nf) > 1e-6 for width in widths)):
            drawn = ", ".join(f"{widths.count(width)} of {width:g} um" for width in sorted(set(widths)))
            raise ValueError(f"{name}: the plan draws fingers {drawn or 'none'} and the table has {nf} of "
                             f"{w / nf:g} um")

    # STRIPS ALONG THE ROWS
    placed = []
    for kind, row in rows:
        strips = [Strip(devices, kind, width, text) for width, text in row]
        x, here = 0.0, []
        for number, strip in enumerate(strips):
            before = strips[number - 1] if number else None
            after = strips[number + 1] if number + 1 < len(strips) else None
            joined = strip.fingers and before and before.fingers and before.body == strip.body
            if strip.fingers:
                shares = bool(after and after.fingers and after.body == strip.body)
                last = max(strip.height, after.height) if shares else strip.height
                strip.taps = (None if joined else strip.height, last, shares)
            if number:
                x = snap(x - TAP if joined else x + STRIP_GAP)
            here.append((x, strip))
            x = snap(x + strip.footprint)
        left = snap(-x / 2)
        placed.append((kind, [(snap(left + start), strip) for start, strip in here], left, snap(left + x)))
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
        trunks = allocate(pins, channels, middles, arrays, top, extent, mirror, apart)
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
            if trunk["net"] in xs and trunk["low"] <= channel <= trunk["high"]:
                xs[trunk["net"]].append(trunk["x"])
        # Mirrored nets take one track level between them, or two neighbouring levels where they overlap, so that
        # their wires see like neighbours.
        spans = {net: (snap(min(where) - 0.25), snap(max(where) + 0.25)) for net, where in xs.items()}
        levels = []

        def fits(net, span, index):
            for near in range(max(index - 2, 0), min(index + 3, len(levels))):
                for b1, b2, other in levels[near]:
                    if b2 + 0.3 > span[0] and span[1] + 0.3 > b1 and (near == index or {net, other} in apart):
                        return False
            return True

        for net in sorted(spans, key=lambda net: spans[net]):
            if (channel, net) in tracks:
                continue
            twin = mirror.get(net)
            if twin not in spans or twin == net:
                group = [(net, 0)]
            elif spans[twin][1] + 0.3 <= spans[net][0] or spans[net][1] + 0.3 <= spans[twin][0]:
                group = [(net, 0), (twin, 0)]
            else:
                group = [(net, 0), (twin, 1)]
            index = next(n for n in count() if all(fits(g, spans[g], n + step) for g, step in group))
            for member, step in group:
                while len(levels) <= index + step:
                    levels.append([])
                levels[index + step].append((*spans[member], member))
                tracks[channel, member] = (*spans[member], index + step)
        depth[channel] = len(levels)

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
        heights[net].append((channel, y))

    # TRUNKS AND CAPACITORS
    for trunk in trunks:
        trunk["ys"] = sorted(y for channel, y in heights[trunk["net"]] if trunk["low"] <= channel <= trunk["high"])
        for y in trunk["ys"]:
            via(cv, trunk["x"], y, "met2", "met3", wide="x")
        if trunk["cap"] is None:
            cv.rect("met3", trunk["x"] - TRUNK / 2, trunk["ys"][0] - 0.3, trunk["x"] + TRUNK / 2, trunk["ys"][-1] + 0.3)
    for side, (units, plates, offset) in enumerate(arrays):
        mine = sorted((t for t in trunks if t["cap"] and t["cap"][0] == side), key=lambda t: t["cap"][1])
        xs = [t["x"] - offset for t in mine]
        if side:
            reaches = [t["ys"][0] - 0.3 - ceiling for t in mine]
            draw_mim(cv.at(offset, ceiling), units, plates, xs, reaches)
        else:
            reaches = [bottom - t["ys"][-1] - 0.3 for t in mine]
            draw_mim(cv.at(offset, bottom, mirror=True), units, plates, xs, reaches)

    # LABELS
    for net in labels:
        trunk = next((t for t in trunks if t["net"] == net), None)
        if trunk:
            cv.text("met3", net, trunk["x"], trunk["ys"][0])
        else:
            channel = next(c for c, n in tracks if n == net)
            x1, _, index = tracks[channel, net]
            cv.text("met2", net, x1 + 0.15, level[channel, index])


# SCHEMATIC

def schematic(paths, top="goaz_ota"):
    """The devices of the top cell as the table lists them, read from its SPICE files."""
    circuits, body = {}, None
    for path in paths:
        for line in re.sub(r"\n\+", " ", path.read_text()).splitlines():
            words = line.split("$")[0].split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                body = circuits[words[1]] = (words[2:], [])
            elif words[0].lower() == ".ends":
                body = None
            elif body and words[0][0] in "xX":
                body[1].append(words)
    models = {"nfet_01v8": "nfet", "pfet_01v8": "pfet", "res_high_po": "res", "cap_mim_m3_1": "mim"}
    found = {}

    def walk(name, nets):
        for words in circuits[name][1]:
            model = next(word for word in reversed(words) if "=" not in word)
            ends = [nets.get(word, word) for word in words[1:words.index(model)]]
            if model in circuits:
                walk(model, dict(zip(circuits[model][0], ends)))
                continue
            values = dict(word.lower().split("=") for word in words if "=" in word)
            kind = models[model.removeprefix("sky130_fd_pr__")]
            device = words[0][1:]
            if kind == "mim":
                device = device.rstrip("0123456789")
                if device in found:
                    found[device][3] += 1
                    continue
            found[device] = [kind, float(values["w"]), float(values["l"]), int(values.get("nf", 1)), tuple(ends)]

    walk(top, {})
    return {name: tuple(entry) for name, entry in found.items()}


def check(devices, paths):
    """Stops on any difference between the table and the schematic, naming the schematic's entry."""
    wanted = schematic(paths)
    faults = [f"{name} is in the table but not in the schematic" for name in devices if name not in wanted]
    for name, entry in wanted.items():
        if name not in devices:
            faults.append(f"{name} is missing from the table; the schematic has {entry}")
        elif any(abs(a - b) > 1e-9 if isinstance(a, float) else a != b for a, b in zip(entry, devices[name])):
            faults.append(f"{name} differs; the schematic has {entry}")
    if faults:
        raise ValueError("the device table does not follow the schematic:\n  " + "\n  ".join(faults))


def main(path):
    check(DEVICES, SCHEMATIC)
    layout = db.Layout()
    layout.dbu = 0.001
    pairs = [word.split("/") for word in MIRROR.split()]
    mirror = {a: b for pair in pairs for a, b in (pair, pair[::-1])}
    apart = [{gate, net} for gate in FLOATING.split() for net in SWINGING.split()]
    build(layout.create_cell("goaz_ota"), DEVICES, ROWS, (CAPS_BOTTOM, CAPS_TOP), mirror, apart, PORTS + PROBES)
    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1])
