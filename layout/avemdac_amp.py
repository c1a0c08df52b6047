# avemdac_amp layout: run with klayout -zz -r layout/avemdac_amp.py

import math
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.join(os.getcwd(), "layout"))
from kit import (ACTIV, CONT, GATPOLY, METAL1, METAL2, METAL3, METAL4, METAL5, NWELL, PSD,
                 TOPMETAL1, TOPVIA1, VIA1, VIA2, VIA3, VIA4, Kit, fmt, snap)

# device sizes (type, total w in um, l in um, fingers), as in design/
SIZES = {
    "ota.tail": ("pmos", 320, 1.0, 64),
    "ota.inp": ("pmos", 24, 0.3, 4),
    "ota.inn": ("pmos", 24, 0.3, 4),
    "ota.srcp": ("pmos", 160, 1.0, 32),
    "ota.srcn": ("pmos", 160, 1.0, 32),
    "ota.pcasp": ("pmos", 64, 0.5, 32),
    "ota.pcasn": ("pmos", 64, 0.5, 32),
    "ota.ncasp": ("nmos", 48, 1.0, 32),
    "ota.ncasn": ("nmos", 48, 1.0, 32),
    "ota.sinkp": ("nmos", 48, 1.0, 32),
    "ota.sinkn": ("nmos", 48, 1.0, 32),
    "ota.cmp": ("nmos", 48, 1.0, 32),
    "ota.cmn": ("nmos", 48, 1.0, 32),

    "bn.tail": ("pmos", 40, 1.0, 8),
    "bn.tailcas": ("pmos", 16, 0.5, 8),
    "bn.inp": ("pmos", 12, 0.3, 2),
    "bn.inn": ("pmos", 12, 0.3, 2),
    "bn.sinkp": ("nmos", 9, 1.0, 6),
    "bn.sinkn": ("nmos", 9, 1.0, 6),
    "bn.ncasp": ("nmos", 3, 1.0, 2),
    "bn.ncasn": ("nmos", 3, 1.0, 2),
    "bn.srcp": ("pmos", 5, 1.0, 1),
    "bn.srcn": ("pmos", 5, 1.0, 1),
    "bn.cmp": ("pmos", 5, 1.0, 1),
    "bn.cmn": ("pmos", 5, 1.0, 1),
    "bn.pcasp": ("pmos", 4, 0.5, 2),
    "bn.pcasn": ("pmos", 4, 0.5, 2),
    "bn.cmtaila": ("nmos", 1.5, 1.0, 1),
    "bn.cmtailb": ("nmos", 1.5, 1.0, 1),
    "bn.cmoutp": ("nmos", 2, 1.0, 1),
    "bn.cmrefa": ("nmos", 2, 1.0, 1),
    "bn.cmoutn": ("nmos", 2, 1.0, 1),
    "bn.cmrefb": ("nmos", 2, 1.0, 1),
    "bn.cmdiode": ("pmos", 5, 1.0, 1),
    "bn.cmdummy": ("pmos", 5, 1.0, 1),

    "bp.tail": ("nmos", 6, 1.0, 4),
    "bp.tailcas": ("nmos", 6, 1.0, 4),
    "bp.inp": ("nmos", 8, 0.5, 2),
    "bp.inn": ("nmos", 8, 0.5, 2),
    "bp.srcp": ("pmos", 20, 1.0, 4),
    "bp.srcn": ("pmos", 20, 1.0, 4),
    "bp.pcasp": ("pmos", 4, 0.5, 2),
    "bp.pcasn": ("pmos", 4, 0.5, 2),
    "bp.ncasp": ("nmos", 3, 1.0, 2),
    "bp.ncasn": ("nmos", 3, 1.0, 2),
    "bp.sinkp": ("nmos", 1.5, 1.0, 1),
    "bp.sinkn": ("nmos", 1.5, 1.0, 1),
    "bp.cmp": ("nmos", 1.5, 1.0, 1),
    "bp.cmn": ("nmos", 1.5, 1.0, 1),
    "bp.cmtaila": ("pmos", 5, 1.0, 1),
    "bp.cmtailb": ("pmos", 5, 1.0, 1),
    "bp.cmoutp": ("pmos", 4, 1.0, 1),
    "bp.cmrefa": ("pmos", 4, 1.0, 1),
    "bp.cmoutn": ("pmos", 4, 1.0, 1),
    "bp.cmrefb": ("pmos", 4, 1.0, 1),
    "bp.cmdiode": ("nmos", 1.5, 1.0, 1),
    "bp.cmdummy": ("nmos", 1.5, 1.0, 1),

    "cm.resetp": ("nmos", 2, 0.5, 1),
    "cm.resetn": ("nmos", 2, 0.5, 1),
    "cm.refvcmp": ("nmos", 1, 0.5, 1),
    "cm.refvcmn": ("nmos", 1, 0.5, 1),
    "cm.refvbnp": ("nmos", 0.15, 1.6, 1),
    "cm.refvbnn": ("nmos", 0.15, 1.6, 1),
    "cm.shoutnp": ("nmos", 1, 0.5, 1),
    "cm.shoutnn": ("nmos", 1, 0.5, 1),
    "cm.shoutpp": ("pmos", 5, 0.5, 1),
    "cm.shoutpn": ("pmos", 5, 0.5, 1),
    "cm.shcmp": ("nmos", 0.15, 1.0, 1),
    "cm.shcmn": ("nmos", 0.15, 1.0, 1),
    "cm.anchor1": ("nmos", 0.15, 10.0, 1),
    "cm.anchor2": ("nmos", 0.15, 10.0, 1),
    "cm.anchor3": ("nmos", 0.15, 10.0, 1),
    "cm.anchor4": ("nmos", 0.15, 10.0, 1),
}

# MIM capacitors (w = l in um)
CAPS = {
    "bn.ccompp": 4.4,
    "bn.ccompn": 4.4,
    "bp.ccompp": 4.4,
    "bp.ccompn": 4.4,
    "cm.csensep": 8.1,
    "cm.csensen": 8.1,
    "cm.crefp": 5.72,
    "cm.crefn": 5.72,
}

# drain, gate, source
TERMINALS = {
    "ota.tail": ("ota.TAIL", "VBP", "VDD"),
    "ota.inp": ("FOLDP", "XP", "ota.TAIL"),
    "ota.inn": ("FOLDN", "XN", "ota.TAIL"),
    "ota.srcp": ("TOPP", "VBP", "VDD"),
    "ota.srcn": ("TOPN", "VBP", "VDD"),
    "ota.pcasp": ("OUTP", "PGATEP", "TOPP"),
    "ota.pcasn": ("OUTN", "PGATEN", "TOPN"),
    "ota.ncasp": ("OUTP", "NGATEP", "FOLDP"),
    "ota.ncasn": ("OUTN", "NGATEN", "FOLDN"),
    "ota.sinkp": ("FOLDP", "VBN", "VSS"),
    "ota.sinkn": ("FOLDN", "VBN", "VSS"),
    "ota.cmp": ("FOLDP", "CMGATE", "VSS"),
    "ota.cmn": ("FOLDN", "CMGATE", "VSS"),

    "bn.tail": ("bn.TAILSRC", "VBP", "VDD"),
    "bn.tailcas": ("bn.TAIL", "VBPC", "bn.TAILSRC"),
    "bn.inp": ("bn.FOLDP", "FOLDP", "bn.TAIL"),
    "bn.inn": ("bn.FOLDN", "FOLDN", "bn.TAIL"),
    "bn.sinkp": ("bn.FOLDP", "VBN", "VSS"),
    "bn.sinkn": ("bn.FOLDN", "VBN", "VSS"),
    "bn.ncasp": ("BNOUTP", "VBNC", "bn.FOLDP"),
    "bn.ncasn": ("BNOUTN", "VBNC", "bn.FOLDN"),
    "bn.srcp": ("bn.TOPP", "VBP", "VDD"),
    "bn.srcn": ("bn.TOPN", "VBP", "VDD"),
    "bn.cmp": ("bn.TOPP", "BNCMGATE", "VDD"),
    "bn.cmn": ("bn.TOPN", "BNCMGATE", "VDD"),
    "bn.pcasp": ("BNOUTP", "VBPC", "bn.TOPP"),
    "bn.pcasn": ("BNOUTN", "VBPC", "bn.TOPN"),
    "bn.cmtaila": ("bn.CMTAILA", "VBN", "VSS"),
    "bn.cmtailb": ("bn.CMTAILB", "VBN", "VSS"),
    "bn.cmoutp": ("bn.CMDUMMY", "BNOUTP", "bn.CMTAILA"),
    "bn.cmrefa": ("BNCMOUT", "VBNC", "bn.CMTAILA"),
    "bn.cmoutn": ("bn.CMDUMMY", "BNOUTN", "bn.CMTAILB"),
    "bn.cmrefb": ("BNCMOUT", "VBNC", "bn.CMTAILB"),
    "bn.cmdiode": ("BNCMOUT", "BNCMOUT", "VDD"),
    "bn.cmdummy": ("bn.CMDUMMY", "bn.CMDUMMY", "VDD"),

    "bp.tail": ("bp.TAILSINK", "VBN", "VSS"),
    "bp.tailcas": ("bp.TAIL", "VBNC", "bp.TAILSINK"),
    "bp.inp": ("bp.FOLDP", "TOPP", "bp.TAIL"),
    "bp.inn": ("bp.FOLDN", "TOPN", "bp.TAIL"),
    "bp.srcp": ("bp.FOLDP", "VBP", "VDD"),
    "bp.srcn": ("bp.FOLDN", "VBP", "VDD"),
    "bp.pcasp": ("BPOUTP", "VBPC", "bp.FOLDP"),
    "bp.pcasn": ("BPOUTN", "VBPC", "bp.FOLDN"),
    "bp.ncasp": ("BPOUTP", "VBNC", "bp.BOTP"),
    "bp.ncasn": ("BPOUTN", "VBNC", "bp.BOTN"),
    "bp.sinkp": ("bp.BOTP", "VBN", "VSS"),
    "bp.sinkn": ("bp.BOTN", "VBN", "VSS"),
    "bp.cmp": ("bp.BOTP", "BPCMGATE", "VSS"),
    "bp.cmn": ("bp.BOTN", "BPCMGATE", "VSS"),
    "bp.cmtaila": ("bp.CMTAILA", "VBP", "VDD"),
    "bp.cmtailb": ("bp.CMTAILB", "VBP", "VDD"),
    "bp.cmoutp": ("bp.CMDUMMY", "BPOUTP", "bp.CMTAILA"),
    "bp.cmrefa": ("BPCMOUT", "VBPC", "bp.CMTAILA"),
    "bp.cmoutn": ("bp.CMDUMMY", "BPOUTN", "bp.CMTAILB"),
    "bp.cmrefb": ("BPCMOUT", "VBPC", "bp.CMTAILB"),
    "bp.cmdiode": ("BPCMOUT", "BPCMOUT", "VSS"),
    "bp.cmdummy": ("bp.CMDUMMY", "bp.CMDUMMY", "VSS"),

    "cm.resetp": ("OUTP", "P1D", "VCM"),
    "cm.resetn": ("OUTN", "P1D", "VCM"),
    "cm.refvcmp": ("cm.RTOPP", "P1D", "VCM"),
    "cm.refvcmn": ("cm.RTOPN", "P1D", "VCM"),
    "cm.refvbnp": ("cm.RBOTP", "P1D", "VBN"),
    "cm.refvbnn": ("cm.RBOTN", "P1D", "VBN"),
    "cm.shoutnp": ("cm.RTOPP", "P2D", "OUTP"),
    "cm.shoutnn": ("cm.RTOPN", "P2D", "OUTN"),
    "cm.shoutpp": ("cm.RTOPP", "P2DB", "OUTP"),
    "cm.shoutpn": ("cm.RTOPN", "P2DB", "OUTN"),
    "cm.shcmp": ("cm.RBOTP", "P2D", "CMOUT"),
    "cm.shcmn": ("cm.RBOTN", "P2D", "CMOUT"),
    "cm.anchor1": ("CMOUT", "VDD", "cm.ANCHOR1"),
    "cm.anchor2": ("cm.ANCHOR1", "VDD", "cm.ANCHOR2"),
    "cm.anchor3": ("cm.ANCHOR2", "VDD", "cm.ANCHOR3"),
    "cm.anchor4": ("cm.ANCHOR3", "VDD", "VBN"),
}

# top plate, bottom plate
CAP_TERMINALS = {
    "bn.ccompp": ("BNOUTP", "VSS"),
    "bn.ccompn": ("BNOUTN", "VSS"),
    "bp.ccompp": ("BPOUTP", "VSS"),
    "bp.ccompn": ("BPOUTN", "VSS"),
    "cm.csensep": ("OUTP", "CMOUT"),
    "cm.csensen": ("OUTN", "CMOUT"),
    "cm.crefp": ("cm.RTOPP", "cm.RBOTP"),
    "cm.crefn": ("cm.RTOPN", "cm.RBOTN"),
}

# pieces that each device is cut into for interleaving
SPLIT = {
    "ota.tail": 4, "ota.inp": 2, "ota.inn": 2,
    "ota.srcp": 2, "ota.srcn": 2, "ota.pcasp": 2, "ota.pcasn": 2,
    "ota.ncasp": 2, "ota.ncasn": 2, "ota.sinkp": 2, "ota.sinkn": 2,
    "ota.cmp": 2, "ota.cmn": 2,
    "bn.inp": 2, "bn.inn": 2, "bp.inp": 2, "bp.inn": 2,
}

PORTS = ("VDD VSS XP XN OUTP OUTN VCM VBP VBPC VBN VBNC P1D P1DB P2D P2DB "
         "BNOUTP BNOUTN NGATEP NGATEN BPOUTP BPOUTN PGATEP PGATEN "
         "CMOUT CMGATE BNCMOUT BNCMGATE BPCMOUT BPCMGATE").split()

# inner nets that the benches probe
PROBES = ["FOLDP", "FOLDN", "TOPP", "TOPN"]

# Rows from bottom to top: block, well net of each segment (None for NMOS),
# and the pieces. "dummy" takes the size of its neighbour and is shorted to
# the segment's rail, so LVS drops it.
ROWS = [
    ("ota", [(None, ["dummy", "ota.sinkp", "ota.sinkn", "ota.sinkn", "ota.sinkp", "dummy"])]),
    ("ota", [(None, ["dummy", "ota.cmp", "ota.cmn", "ota.cmn", "ota.cmp", "dummy"])]),
    ("ota", [(None, ["dummy", "ota.ncasp", "ota.ncasn", "ota.ncasn", "ota.ncasp", "dummy"])]),
    ("ota", [("VDD", ["dummy", "ota.pcasp", "ota.pcasn", "ota.pcasn", "ota.pcasp", "dummy"])]),
    ("ota", [("VDD", ["dummy", "ota.srcp", "ota.srcn", "ota.srcn", "ota.srcp", "dummy"])]),
    ("ota", [("VDD", ["dummy", "ota.tail", "ota.tail", "ota.tail", "ota.tail", "dummy"])]),
    ("input", [("ota.TAIL", ["dummy", "ota.inp", "ota.inn", "dummy"])]),
    ("input", [("ota.TAIL", ["dummy", "ota.inn", "ota.inp", "dummy"])]),
    ("bn", [(None, ["bn.cmtaila", "bn.cmoutp", "bn.cmrefa", "bn.ncasp", "bn.sinkp",
                    "bn.sinkn", "bn.ncasn", "bn.cmrefb", "bn.cmoutn", "bn.cmtailb"])]),
    ("bn", [("bn.TAIL", ["dummy", "bn.inp", "bn.inn", "bn.inn", "bn.inp", "dummy"])]),
    ("bn", [("VDD", ["bn.cmdiode", "bn.srcp", "bn.cmp", "bn.pcasp", "bn.tail",
                     "bn.tailcas", "bn.pcasn", "bn.cmn", "bn.srcn", "bn.cmdummy"])]),
    ("bp", [(None, ["dummy", "bp.inp", "bp.inn", "bp.inn", "bp.inp", "dummy"])]),
    ("bp", [(None, ["bp.cmdiode", "bp.sinkp", "bp.cmp", "bp.ncasp", "bp.tail",
                    "bp.tailcas", "bp.ncasn", "bp.cmn", "bp.sinkn", "bp.cmdummy"])]),
    ("bp", [("VDD", ["bp.cmtaila", "bp.srcp", "bp.pcasp", "bp.pcasn", "bp.srcn", "bp.cmtailb"])]),
    ("bp", [("bp.CMTAILA", ["bp.cmoutp", "bp.cmrefa"]), ("bp.CMTAILB", ["bp.cmrefb", "bp.cmoutn"])]),
    ("cmfb", [(None, ["cm.anchor1", "cm.anchor2", "cm.resetp", "cm.refvcmp", "cm.refvbnp",
                      "cm.shoutnp", "cm.shcmp", "cm.shcmn", "cm.shoutnn", "cm.refvbnn",
                      "cm.refvcmn", "cm.resetn", "cm.anchor3", "cm.anchor4"])]),
    ("cmfb", [("VDD", ["cm.shoutpp", "cm.shoutpn"])]),
]

CAP_ROW = ["bp.ccompp", "bn.ccompp", "cm.crefp", "cm.csensep",
           "cm.csensen", "cm.crefn", "bn.ccompn", "bp.ccompn"]

# blocks inside a substrate guard ring
GUARDED = ["input", "bn", "bp"]

OUT = "build/gds/avemdac_amp.gds"

PIN = {METAL3: (30, 2), METAL4: (50, 2)}
TEXT = {METAL3: (30, 25), METAL4: (50, 25)}

# routing pitches in um
TRACK = 0.7
SPINE = 0.8
WIRE = 0.3
UNIT_GAP = 1.2
SEGMENT_GAP = 3.0

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("avemdac_amp")


kit = Kit(layout)
layer, box, square, shapes_of = kit.layer, kit.box, kit.square, kit.shapes_of


def piece(kind, width, length, fingers):
    """A kit transistor from the shared helpers, its upper strips the drains and its lower ones the sources."""
    result = kit.piece(kind, width, length, fingers)
    result.setdefault("drain", result["upper"])
    result.setdefault("source", result["lower"])
    return result


def cap_cell(size):
    key = ("cmim", size)
    if key in kit.pieces:
        return kit.pieces[key]
    device = layout.create_cell("cmim", "SG13_dev", {"w": fmt(size), "l": fmt(size)})
    cell = layout.create_cell("cmim_%g" % size)
    cell.insert(db.CellInstArray(device.cell_index(), db.Trans()))

    # top plate out to the right, down to Metal4
    pad_x = size + 0.6 + 0.3 + 0.4
    pad_y = 0.9
    box(cell, TOPMETAL1, 0.31, pad_y - 0.82, pad_x + 0.82, pad_y + 0.82)
    square(cell, METAL5, pad_x, pad_y, 0.8)
    square(cell, TOPVIA1, pad_x, pad_y, 0.42)
    square(cell, VIA4, pad_x, pad_y, 0.19)
    square(cell, METAL4, pad_x, pad_y, WIRE)

    # bottom plate down to Metal4 below the MIM
    bottom_x, bottom_y = size / 2, -0.3
    square(cell, VIA4, bottom_x, bottom_y, 0.19)
    square(cell, METAL4, bottom_x, bottom_y, WIRE)

    result = {
        "cell": cell,
        "left": -0.6,
        "right": pad_x + 0.82,
        "top": size + 0.6,
        "toppin": (pad_x, pad_y),
        "bottompin": (bottom_x, bottom_y),
    }
    kit.pieces[key] = result
    return result


# P and N halves of each differential net, routed as mirror images about x = 0;
# every other net is its own mirror image
PAIRS = [
    ("OUTP", "OUTN"), ("FOLDP", "FOLDN"), ("TOPP", "TOPN"), ("XP", "XN"),
    ("NGATEP", "NGATEN"), ("PGATEP", "PGATEN"), ("BNOUTP", "BNOUTN"), ("BPOUTP", "BPOUTN"),
    ("bn.FOLDP", "bn.FOLDN"), ("bn.TOPP", "bn.TOPN"), ("bp.FOLDP", "bp.FOLDN"),
    ("bp.BOTP", "bp.BOTN"), ("cm.RTOPP", "cm.RTOPN"), ("cm.RBOTP", "cm.RBOTN"),
    ("bn.CMTAILA", "bn.CMTAILB"), ("bp.CMTAILA", "bp.CMTAILB"),
    ("BNCMOUT", "bn.CMDUMMY"), ("BPCMOUT", "bp.CMDUMMY"),
]
MIRROR = {}
for left_net, right_net in PAIRS:
    MIRROR[left_net], MIRROR[right_net] = right_net, left_net
LEFT = {left_net for left_net, _ in PAIRS}
SUPPLIES = {"VDD", "VSS"}

# closest approach of a half track to the axis
AXIS = 0.4


def mirrored(net):
    return MIRROR.get(net, net)


def kind_of(net):
    if net in SUPPLIES:
        return "supply"
    return "signal" if net in MIRROR else "bias"


# terminals waiting for tracks: (net, x, y, layer of the stub)
class Channel:
    def __init__(self):
        self.stubs = []
        self.nets = []
        self.y = {}
        self.tracks = []
        self.halves = set()

    def add(self, net, x, y, metal=METAL2):
        self.stubs.append((net, x, y, metal))
        if net not in self.nets:
            self.nets.append(net)

    def xs(self, net):
        return [x for n, x, _, _ in self.stubs if n == net]


def stack(channel, base, facing_down):
    """Gives every net of the channel a track from base upwards and returns the height used.

    A pair whose P stubs all lie left of the axis and N stubs right of it shares one
    track, one half each. A pair with stubs on both sides gets two whole-width tracks,
    stacked with the other such pairs as shield, gap, P1 P2, gap, N2 N1, gap, shield,
    so that P and N see the same neighbours at the same distance. Shields next to the
    signal tracks would have added about 30 fF to each folding node, hence the gaps.
    Bias tracks are kept apart from the signal tracks by a supply track.
    """
    bias, supply, halves, crossing = [], [], [], []
    seen = set()
    for net in channel.nets:
        if net in seen:
            continue
        partner = mirrored(net)
        seen |= {net, partner}
        if partner == net:
            (supply if net in SUPPLIES else bias).append(net)
            continue
        left_net, right_net = (net, partner) if net in LEFT else (partner, net)
        present = [n for n in (left_net, right_net) if n in channel.nets]
        if (all(x < -AXIS for x in channel.xs(left_net))
                and all(x > AXIS for x in channel.xs(right_net))):
            channel.halves |= set(present)
            halves.append(present)
        else:
            crossing.append(present)

    shield = supply[0] if len(supply) == 1 else "VSS"
    order = [[net] for net in bias]
    if supply:
        order += [[net] for net in supply]
    elif bias and (halves or crossing):
        order.append([None])
    order += halves
    if crossing:
        if not order or order[-1][0] not in SUPPLIES | {None}:
            order.append([None])
        order += [[]] + [[pair[0]] for pair in crossing] + [[]]
        order += [[pair[-1]] for pair in reversed(crossing) if len(pair) == 2] + [[], [None]]
    if facing_down:
        order.reverse()

    for index, nets in enumerate(order):
        track_y = base + index * TRACK
        for net in nets:
            if net is None:
                channel.tracks.append((shield, track_y, True))
            else:
                channel.tracks.append((net, track_y, False))
                channel.y[net] = track_y
    return len(order) * TRACK


def place(cell, spec, x, y, mirror):
    trans = db.DCplxTrans(1, 180 if mirror else 0, mirror, x, y)
    cell.insert(db.DCellInstArray(spec["cell"].cell_index(), trans))
    return trans


def tap_strip(cell, x0, x1, y, ntype):
    box(cell, ACTIV, x0, y - 0.25, x1, y + 0.25)
    if not ntype:
        box(cell, PSD, x0 - 0.03, y - 0.28, x1 + 0.03, y + 0.28)
    box(cell, METAL1, x0 + 0.02, y - 0.2, x1 - 0.02, y + 0.2)
    x = x0 + 0.17
    while x + 0.17 <= x1:
        square(cell, CONT, x, y, 0.16)
        x += 0.5


def build_row(cell, segments):
    """Draws one row with its bottom tap at y = 0 and returns its stubs."""
    placed = []
    for well, names in segments:
        kind = "pmos" if well else "nmos"
        specs = []
        for index, name in enumerate(names):
            if name == "dummy":
                neighbour = names[index + 1] if index == 0 else names[index - 1]
                _, width, length, fingers = SIZES[neighbour]
                finger = width / fingers
                specs.append((name, piece(kind, finger * 2, length, 2)))
            else:
                _, width, length, fingers = SIZES[name]
                parts = SPLIT.get(name, 1)
                specs.append((name, piece(kind, width / parts, length, fingers // parts)))
        placed.append((well, specs))

    # widths, centred on the mirror axis
    total = 0
    for number, (well, specs) in enumerate(placed):
        total += sum(spec["right"] - spec["left"] for _, spec in specs)
        total += UNIT_GAP * (len(specs) - 1)
        if number:
            total += SEGMENT_GAP
    x = snap(-total / 2)
    base = 1.6
    up, down = [], []
    top_y = 0
    for number, (well, specs) in enumerate(placed):
        rail = well if well else "VSS"
        segment_left = x
        for index, (name, spec) in enumerate(specs):
            width = spec["right"] - spec["left"]
            mirror = x + width / 2 > 0.001
            origin = x + spec["right"] if mirror else x - spec["left"]
            trans = place(cell, spec, snap(origin), base, mirror)
            nets = (rail, rail, rail) if name == "dummy" else TERMINALS[name]
            for net, key in zip(nets, ("drain", "gate", "source")):
                point = trans * db.DPoint(*spec[key])
                (down if key == "source" else up).append((net, point.x, point.y))
            top_y = max(top_y, base + spec["top"])
            x += width + UNIT_GAP
        segment_right = x - UNIT_GAP

        # body tie along the bottom, its stub at the left end
        tap_left, tap_right = segment_left - 1.0, segment_right + 0.2
        tap_strip(cell, tap_left, tap_right, 0, bool(well))
        square(cell, VIA1, tap_left + 0.3, 0, 0.19)
        square(cell, METAL2, tap_left + 0.3, 0, WIRE)
        down.append((rail, tap_left + 0.3, 0))
        if well:
            box(cell, NWELL, tap_left - 0.4, -0.65, tap_right + 0.4, base + max(
                spec["active"].top for _, spec in specs) + 0.4)
        x += SEGMENT_GAP
    return up, down, top_y


def shifted(stubs, dy):
    return [(net, x, y + dy) for net, x, y in stubs]


# rows are drawn at y = 0 and moved into place
channels = []
extent = [0, 0]
bands = {}
first_down = {}
rows_of = {}
keepout = {}
keepout_stubs = []
y = 0.0
previous_up = []
ordered = [block for block, _ in ROWS]

for number, (block, segments) in enumerate(ROWS):
    row = layout.create_cell("row%d" % number)
    up, down, height = build_row(row, segments)
    bbox = row.dbbox()
    extent = [min(extent[0], bbox.left), max(extent[1], bbox.right)]

    # the previous row's up stubs, a guard-ring band where a guarded block
    # starts or ends, then this row's down stubs
    channel = Channel()
    for net, x, stub_y in previous_up:
        channel.add(net, x, stub_y)
    y += 0.9 + stack(channel, y + 0.9, False)
    boundary = number > 0 and ordered[number - 1] != block
    if (number == 0 and block in GUARDED) or (boundary and (block in GUARDED or ordered[number - 1] in GUARDED)):
        bands[number] = y + 0.8
        y += 1.6
    down_channel = Channel()
    if block in GUARDED and block not in first_down:
        first_down[block] = down_channel
        down_channel.nets.append("VSS")
    for net, x, stub_y in down:
        down_channel.add(net, x, stub_y)
    y += 0.3 + stack(down_channel, y + 0.3, True) + 1.55
    top.insert(db.DCellInstArray(row.cell_index(), db.DCplxTrans(0, y)))
    down_channel.stubs = [(net, x, stub_y + y, metal) for net, x, stub_y, metal in down_channel.stubs]
    channels += [channel, down_channel]
    rows_of.setdefault(block, []).append(bbox)
    if any(name.endswith(".inp") for _, names in segments for name in names):
        keepout.setdefault(block, []).append(
            (bbox.left - 0.5, y + bbox.bottom, bbox.right + 0.5, y + bbox.top))
    previous_up = shifted(up, y)
    y += height

# no spine over an input pair, nor between the two rows of the main one
keepout = [(min(k[0] for k in boxes), min(k[1] for k in boxes),
            max(k[2] for k in boxes), max(k[3] for k in boxes)) for boxes in keepout.values()]

# last row's up channel, the caps' channel, then the caps
channel = Channel()
for net, x, stub_y in previous_up:
    channel.add(net, x, stub_y)
y += 0.9 + stack(channel, y + 0.9, False) + 0.5
channels.append(channel)

cap_specs = [(name, cap_cell(CAPS[name])) for name in CAP_ROW]
total = sum(spec["right"] - spec["left"] for _, spec in cap_specs) + 1.7 * (len(cap_specs) - 1)
cap_channel = Channel()
x = snap(-total / 2)
placements = []
for name, spec in cap_specs:
    width = spec["right"] - spec["left"]
    mirror = x + width / 2 > 0.001
    origin = snap(x + spec["right"] if mirror else x - spec["left"])
    placements.append((name, spec, origin, mirror))
    trans = db.DCplxTrans(1, 180 if mirror else 0, mirror, origin, 0)
    for net, key in zip(CAP_TERMINALS[name], ("toppin", "bottompin")):
        point = trans * db.DPoint(*spec[key])
        cap_channel.add(net, point.x, point.y, METAL4)
    x += width + 1.7
y += 0.3 + stack(cap_channel, y + 0.3, True) + 1.5
cap_channel.stubs = [(net, stub_x, stub_y + y, metal) for net, stub_x, stub_y, metal in cap_channel.stubs]
for net, stub_x, stub_y, _ in cap_channel.stubs:
    keepout_stubs.append((stub_x, cap_channel.y[net], stub_y))
for name, spec, origin, mirror in placements:
    place(top, spec, origin, y, mirror)
channels.append(cap_channel)
extent = [min(extent[0], -total / 2 - 1), max(extent[1], total / 2 + 1)]


# guard rings
def grid_contacts(x0, x1, y0, y1):
    """Contacts on a 0.5 um grid along the side, so that rings sharing a side agree."""
    along_x = x1 - x0 > y1 - y0
    start, stop = (x0, x1) if along_x else (y0, y1)
    position = (math.floor((start + 0.2) / 0.5) + 1) * 0.5
    while position + 0.2 <= stop:
        if along_x:
            square(top, CONT, position, (y0 + y1) / 2, 0.16)
        else:
            square(top, CONT, (x0 + x1) / 2, position, 0.16)
        position += 0.5


def ring(x0, y0, x1, y1):
    for bx0, by0, bx1, by1 in ((x0, y0, x1, y0 + 0.5), (x0, y1 - 0.5, x1, y1),
                               (x0, y0, x0 + 0.5, y1), (x1 - 0.5, y0, x1, y1)):
        box(top, ACTIV, bx0, by0, bx1, by1)
        box(top, PSD, bx0 - 0.03, by0 - 0.03, bx1 + 0.03, by1 + 0.03)
        box(top, METAL1, bx0, by0, bx1, by1)
    for bx0, by0, bx1, by1 in ((x0, y0, x1, y0 + 0.5), (x0, y1 - 0.5, x1, y1)):
        grid_contacts(bx0, bx1, by0, by1)
    for bx0, by0, bx1, by1 in ((x0, y0 + 0.5, x0 + 0.5, y1 - 0.5), (x1 - 0.5, y0 + 0.5, x1, y1 - 0.5)):
        grid_contacts(bx0, bx1, by0, by1)


for block in GUARDED:
    first = ordered.index(block)
    last = len(ordered) - 1 - ordered[::-1].index(block)
    left = snap(min(bbox.left for bbox in rows_of[block]) - 1.5)
    right = snap(max(bbox.right for bbox in rows_of[block]) + 1.5)
    bottom, upper = bands[first] - 0.25, bands[last + 1] + 0.25
    ring(left, bottom, right, upper)
    stub_x = left + 0.25
    square(top, VIA1, stub_x, bands[first], 0.19)
    square(top, METAL2, stub_x, bands[first], WIRE)
    first_down[block].stubs.append(("VSS", stub_x, bands[first], METAL2))

# tracks, stubs and vias
# Each net that spans channels gets a Metal4 spine, placed as a mirror pair: the P net
# at -x and its N net at +x, and a net of its own mirror image either on the axis or
# on both sides. Rows hold nothing above Metal2, so a spine may cross them, but none
# crosses the input pairs or another spine, and a signal spine keeps one free pitch
# from every other spine.
reach = {}
for channel in channels:
    for net, track_y, _ in channel.tracks:
        low, high, points = reach.get(net, (track_y, track_y, []))
        reach[net] = (min(low, track_y), max(high, track_y), points + channel.xs(net))

mirrored_keepout = keepout + [(-x1, y0, -x0, y1) for x0, y0, x1, y1 in keepout]
taken = [(side * x, low - 1.0, high + 1.0, "supply")
         for x, low, high in keepout_stubs for side in (1, -1)]


def spine_free(x, low, high, kind):
    for other, lower, upper, other_kind in taken:
        if low < upper + 0.5 and high > lower - 0.5:
            apart = 2 * SPINE if "signal" in (kind, other_kind) else SPINE
            if abs(x - other) < apart - 0.001:
                return False
    return not any(x0 < x < x1 and low < y1 and high > y0 for x0, y0, x1, y1 in mirrored_keepout)


def extension(net, x):
    """Track length that a spine at x adds to the net's tracks."""
    added = 0
    for channel in channels:
        if net not in channel.y:
            continue
        if net in channel.halves:
            xs = channel.xs(net) + [-value for value in channel.xs(mirrored(net))]
            added += max(0, min(xs) - x, x - max(xs))
        else:
            reach_x = max([abs(value) for value in channel.xs(net) + channel.xs(mirrored(net))] + [0])
            added += 2 * max(0, abs(x) - reach_x)
    return added


spines = {}
groups = []
for net in reach:
    partner = mirrored(net)
    if partner != net and partner in reach and net not in LEFT:
        continue
    nets = [n for n in (net, partner) if n in reach] if partner != net else [net]
    low = min(reach[n][0] for n in nets)
    high = max(reach[n][1] for n in nets)
    if any(reach[n][0] < reach[n][1] for n in nets):
        groups.append((nets, low, high))

# signal spines first, longest first, so that they sit next to their stubs
for nets, low, high in sorted(groups, key=lambda group: (kind_of(group[0][0]) != "signal",
                                                         group[1] - group[2])):
    net = nets[0]
    kind = kind_of(net)
    options = []
    if net not in MIRROR:
        options.append((extension(net, 0), [0.0]))
    for step in range(1, 400):
        x = -step * SPINE / 2
        cost = sum(extension(n, x if n in LEFT or n not in MIRROR else -x) for n in nets)
        if net not in MIRROR:
            cost += high - low
        options.append((cost + 0.001 * step, [x, -x]))
    for _, xs in sorted(options, key=lambda option: option[0]):
        if all(spine_free(x, low, high, kind) for x in xs):
            break
    if net in MIRROR:
        spine_x = xs[0]
        for n in nets:
            spines[n] = [spine_x if n in LEFT else -spine_x]
    else:
        spines[net] = xs
    for x in xs:
        taken.append((x, low, high, kind))
left_x = extent[0] - 1.5


def track_span(channel, net):
    """Left and right end of the net's track in the channel."""
    partner = mirrored(net)
    if net in channel.halves:
        xs = channel.xs(net) + [-value for value in channel.xs(partner)] + spines.get(net, [])
        x0, x1 = min(xs) - 0.2, max(xs) + 0.2
        if x1 - x0 < 0.6:
            if x1 < 0:
                x0 = x1 - 0.6
            else:
                x1 = x0 + 0.6
        return x0, x1
    xs = channel.xs(net) + channel.xs(partner) + spines.get(net, []) + spines.get(partner, [])
    reach_x = max([abs(value) for value in xs] + [0.1]) + 0.2
    return -reach_x, reach_x


# a shield covers the signal tracks of its channel
spans = {}
for channel in channels:
    width = max([abs(x) for net, _, shield in channel.tracks if not shield and net in MIRROR
                 for x in track_span(channel, net)] + [0])
    for net, track_y, shield in channel.tracks:
        if shield:
            reach_x = max([width] + [abs(x) + 0.2 for x in spines.get(net, [])])
            x0, x1 = -reach_x, reach_x
        else:
            x0, x1 = track_span(channel, net)
        box(top, METAL3, x0, track_y - WIRE / 2, x1, track_y + WIRE / 2)
        spans.setdefault(net, []).append((x0, x1, track_y))
        for x in spines.get(net, []):
            if x0 < x < x1:
                square(top, VIA3, x, track_y, 0.19)
    for net, x, sy, metal in channel.stubs:
        track_y = channel.y[net]
        box(top, metal, x - WIRE / 2, min(sy, track_y) - WIRE / 2, x + WIRE / 2, max(sy, track_y) + WIRE / 2)
        square(top, VIA2 if metal == METAL2 else VIA3, x, track_y, 0.19)

for net, xs in spines.items():
    ys = [span[2] for span in spans[net]]
    for x in xs:
        box(top, METAL4, x - WIRE / 2, min(ys) - WIRE / 2, x + WIRE / 2, max(ys) + WIRE / 2)


# labels
def label(net, pin):
    global left_x
    if net not in spans:
        # a port that the schematic leaves open gets a piece of its own
        x = left_x
        left_x -= SPINE
        box(top, METAL4, x - WIRE / 2, -1.0, x + WIRE / 2, 0)
        spines[net] = [x]
        spans[net] = [(x, x, -1.0), (x, x, 0)]
    if net in spines:
        ys = [span[2] for span in spans[net]]
        x, yy, metal = spines[net][0], (min(ys) + max(ys)) / 2, METAL4
    else:
        x0, x1, yy = spans[net][0]
        x, metal = (x0 + x1) / 2, METAL3
    spec = PIN[metal] if pin else TEXT[metal]
    if pin:
        square(top, spec, x, yy, WIRE)
    top.shapes(layer(spec)).insert(db.DText(net, db.DTrans(db.DVector(x, yy))))


for net in PORTS:
    label(net, True)
for net in PROBES:
    label(net, False)

top.flatten(True)
os.makedirs(os.path.dirname(OUT), exist_ok=True)
options = db.SaveLayoutOptions()
options.select_cell(top.cell_index())
layout.write(OUT, options)
print("wrote %s, %.1f x %.1f um" % (OUT, top.dbbox().width(), top.dbbox().height()))
