# avemdac_bias layout: run with klayout -zz -r layout/avemdac_bias.py

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.join(os.getcwd(), "layout"))
from kit import (ACTIV, CONT, METAL1, METAL2, METAL3, METAL4, METAL5, NWELL, PSD, TOPMETAL1,
                 VIA2, VIA3, WIRE, Kit, fmt, read_schematic, snap)

SCHEMATIC = "design/avemdac_bias.sp"
OUT = "build/gds/avemdac_bias.gds"

# routing in um
TRACK = 0.6
SPINE = 0.8
UNIT_GAP = 0.6
SEGMENT_GAP = 3.0

PORTS, DEVICES = read_schematic(SCHEMATIC, "avemdac_bias")
BOTTOM_PORTS = ["VCMX", "IBIAS", "PD", "PDB", "VSS"]

# Pins toward the amplifier core, bottom to top, each beside a track of the rail that
# its power-down device pulls it to
BUS = ["VDD", "GPN", "VDD", "GPP", "VDD", "VSS", "GNN", "VSS", "GNP", "VSS", "CMC", "VSS",
       "VBNC", "VSS", "VBN", "VSS", "VDD", "VBPC", "VDD", "VBP", "VDD"]

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
kit = Kit(layout)
top = layout.create_cell("avemdac_bias")


# devices: a cell and its terminals as (net, point, +1 up or -1 down)
def mos(name, parts=1, swap=False, rail=None):
    device = DEVICES[name]
    kind = "pmos" if device["model"].endswith("pmos") else "nmos"
    assert device["ng"] % parts == 0, name
    spec = kit.piece(kind, snap(device["w"] / parts), device["l"], device["ng"] // parts)
    drain, gate, source, _ = device["nets"]
    if swap:
        drain, source = source, drain
    if rail:
        drain = gate = source = rail
    return spec["cell"], [(drain, spec["upper"], 1), (gate, spec["gate"], 1), (source, spec["lower"], -1)]


resistors = {}


def resistor(name, flip=False, rail=None):
    """A kit resistor, upright, with Metal2 on both ends."""
    device = DEVICES[name]
    key = (device["model"], device["w"], device["l"])
    if key not in resistors:
        unit = kit.pcell(device["model"], {"w": fmt(device["w"]), "l": fmt(device["l"])})
        cell = layout.create_cell("%s_w%g_l%g" % key)
        cell.insert(db.DCellInstArray(unit.cell_index(), db.DTrans()))
        ends = [(0.25, -0.28), (0.25, device["l"] + 0.28)]
        for x, y in ends:
            kit.square(cell, METAL1, x, y, 0.4)
            kit.stack(cell, x, y, METAL1, METAL2)
        resistors[key] = (cell, ends)
    cell, ends = resistors[key]
    first, second = [rail, rail] if rail else device["nets"][:2]
    if flip:
        first, second = second, first
    return cell, [(first, ends[0], -1), (second, ends[1], 1)]


def capacitor_block(names, columns=2):
    """Equal MIM units in a grid on one bottom plate, their top plates strapped together."""
    device = DEVICES[names[0]]
    width, length = device["w"], device["l"]
    assert all((DEVICES[name]["w"], DEVICES[name]["l"], DEVICES[name]["nets"][:2]) ==
               (width, length, device["nets"][:2]) for name in names)
    cell = layout.create_cell("cmim_block")
    unit = kit.pcell("cmim", {"w": fmt(width), "l": fmt(length)})
    pitch = width + 2.2
    places = [(index % columns, index // columns) for index in range(len(names))]
    for i, j in places:
        cell.insert(db.DCellInstArray(unit.cell_index(), db.DCplxTrans(1, 0, False, i * pitch, j * pitch)))
        if (i + 1, j) in places:
            kit.box(cell, TOPMETAL1, i * pitch + width / 2, j * pitch + length / 2 - 1.0,
                    (i + 1) * pitch + width / 2, j * pitch + length / 2 + 1.0)
        if (i, j + 1) in places:
            kit.box(cell, TOPMETAL1, i * pitch + width / 2 - 1.0, j * pitch + length / 2,
                    i * pitch + width / 2 + 1.0, (j + 1) * pitch + length / 2)
    kit.box(cell, METAL5, -0.6, -0.6, max(i for i, _ in places) * pitch + width + 0.6,
            max(j for _, j in places) * pitch + length + 0.6)

    # top plate out under the block, bottom plate taken in the first gap
    top_x, top_y = width / 2, -1.9
    kit.box(cell, TOPMETAL1, top_x - 1.0, top_y - 1.0, top_x + 1.0, length / 2)
    kit.stack(cell, top_x, top_y, METAL2, TOPMETAL1)
    bottom_x, bottom_y = width + 1.1, 1.0
    kit.stack(cell, bottom_x, bottom_y, METAL2, METAL5)
    top_net, bottom_net = device["nets"][:2]
    return cell, [(top_net, (top_x, top_y), -1), (bottom_net, (bottom_x, bottom_y), -1)]


def interleave(pattern, units):
    """Units named by letter in the order of pattern."""
    return [units[letter] for letter in pattern]


# rows from the bottom up, each a list of (well, items)
bench = {"a": mos("XMinlow", 2), "b": mos("XMmirclow", 2), "c": mos("XMmirplow", 2),
         "i": mos("XMin", swap=True), "m": mos("XMmirc", swap=True), "p": mos("XMmirp", swap=True),
         "d": mos("XMinlow", 2, rail="VSS")}
sources = {"n": mos("XMpsrcn", 8, swap=True), "a": mos("XMpsrc", 2, swap=True),
           "c": mos("XMpsrcc", 2, swap=True), "d": mos("XMpsrc", 2, rail="VDD")}
cascodes = {"n": mos("XMpcasn", 8, swap=True), "a": mos("XMpcas", 2, swap=True),
            "c": mos("XMpcasc", 2, swap=True), "g": mos("XMpcdiode", 2, swap=True),
            "d": mos("XMpcas", 2, rail="VDD")}
divider = [resistor("XRcmx1", rail="VSS"), resistor("XRcmx1"), resistor("XRcmx2", flip=True),
           resistor("XRcmx3"), resistor("XRcmx4", flip=True), resistor("XRcmx1", rail="VSS")]

ROWS = [
    [(None, [capacitor_block(["XCcmx1", "XCcmx2", "XCcmx3", "XCcmx4"]), resistor("XRptop")]
      + divider + [mos("XMcmxcut", swap=True)])],
    [(None, interleave("dabcimpcbad", bench) + [mos("XMibshunt")])],
    [(None, [mos("XMnsink", 8, rail="VSS")] + [mos("XMnsink", 8)] * 8 + [mos("XMnsink", 8, rail="VSS")])],
    [(None, [mos("XMncas", 8, rail="VSS")] + [mos("XMncas", 8)] * 4 + [mos("XMncdiode")]
      + [mos("XMncas", 8)] * 4 + [mos("XMncas", 8, rail="VSS")])],
    [(None, [mos(name) for name in ("XMvbnoff", "XMvbncoff", "XMcmcoff", "XMgnpoff", "XMgnnoff")]),
     ("VDD", [mos(name) for name in ("XMvbpoff", "XMvbpcoff", "XMgppoff", "XMgpnoff")])],
    "BUS",
    [("VDD", interleave("dnancngnngncnand", cascodes))],
    [("VDD", interleave("dnancnnnncnand", sources))],
]


def tap_strip(cell, x0, x1, y, ntype):
    kit.box(cell, ACTIV, x0, y - 0.25, x1, y + 0.25)
    if not ntype:
        kit.box(cell, PSD, x0 - 0.03, y - 0.28, x1 + 0.03, y + 0.28)
    kit.box(cell, METAL1, x0 + 0.02, y - 0.2, x1 - 0.02, y + 0.2)
    x = x0 + 0.17
    while x + 0.17 <= x1:
        kit.square(cell, CONT, x, y, 0.16)
        x += 0.5


def build_row(number, segments):
    """One row with its body tie at y = 0; returns the cell, its up and down stubs and its top."""
    cell = layout.create_cell("row%d" % number)
    base = max(1.6, max(1.0 - item.dbbox().bottom for _, items in segments for item, _ in items))
    up, down = [], []
    height = 0
    x = 0.0
    for well, items in segments:
        left = x
        for item, terminals in items:
            extent = item.dbbox()
            origin = snap(x - extent.left)
            cell.insert(db.DCellInstArray(item.cell_index(), db.DCplxTrans(1, 0, False, origin, base)))
            for net, (px, py), direction in terminals:
                (up if direction > 0 else down).append((net, snap(origin + px), snap(base + py)))
            height = max(height, base + extent.top)
            x += extent.width() + UNIT_GAP
        right = x - UNIT_GAP

        # body tie along the bottom, its stub at the left end
        tap_left, tap_right = left - 1.0, right + 0.2
        tap_strip(cell, tap_left, tap_right, 0, bool(well))
        kit.stack(cell, tap_left + 0.3, 0, METAL1, METAL2)
        down.append((well or "VSS", tap_left + 0.3, 0))
        if well:
            kit.box(cell, NWELL, tap_left - 0.4, -0.65, tap_right + 0.4, height + 0.2)
        x = right + SEGMENT_GAP
    return cell, up, down, height


# rows and their channels from the bottom up: each channel is {net: track y}
channels = []
stubs = []
bus_y = []
right_end = 0
y = 0.0
for number, row in enumerate(ROWS):
    if row == "BUS":
        bus_y = [y + 0.6 + index * TRACK for index in range(len(BUS))]
        y = bus_y[-1] + 1.2
        continue
    cell, up, down, height = build_row(number, row)
    right_end = max(right_end, cell.dbbox().right)
    below = sorted({net for net, _, _ in down})
    tracks = {net: y + 0.6 + index * TRACK for index, net in enumerate(below)}
    channels.append(tracks)
    row_y = y + len(below) * TRACK + 0.9
    top.insert(db.DCellInstArray(cell.cell_index(), db.DCplxTrans(1, 0, False, 0, row_y)))
    stubs += [(net, x, sy + row_y, tracks[net]) for net, x, sy in down]
    above = sorted({net for net, _, _ in up})
    tracks = {net: row_y + height + 0.6 + index * TRACK for index, net in enumerate(above)}
    channels.append(tracks)
    stubs += [(net, x, sy + row_y, tracks[net]) for net, x, sy in up]
    y = row_y + height + len(above) * TRACK + 1.2

# edges and the Metal4 spine column beside the rows
bottom, upper = -1.6, snap(y + 0.4)
reach = {}
for tracks in channels:
    for net, ty in tracks.items():
        reach.setdefault(net, []).append(ty)
for net, ty in zip(BUS, bus_y):
    reach.setdefault(net, []).append(ty)
# Port spines go in a column beside the rows; a spine that joins two channels of an
# inner net crosses the rows, whose wiring stays below Metal3.
ported = [net for net in sorted(reach) if net in PORTS]
inner = [net for net in sorted(reach) if net not in PORTS and len(reach[net]) > 1]
spine_x = {net: snap(right_end + 1.5 + index * SPINE) for index, net in enumerate(ported)}
spine_x.update({net: snap(2.0 + index * SPINE) for index, net in enumerate(inner)})
right = snap(right_end + 1.5 + len(ported) * SPINE + 0.8)
left = -3.5

# stubs, tracks and spines
for net, x, sy, ty in stubs:
    kit.box(top, METAL2, x - WIRE / 2, min(sy, ty) - WIRE / 2, x + WIRE / 2, max(sy, ty) + WIRE / 2)
    kit.square(top, VIA2, x, ty, 0.19)
for tracks in channels:
    for net, ty in tracks.items():
        xs = [x for n, x, _, t in stubs if n == net and abs(t - ty) < 0.001]
        if net in spine_x:
            xs.append(spine_x[net])
        x0, x1 = min(xs) - 0.2, max(xs) + 0.2
        kit.box(top, METAL3, x0, ty - WIRE / 2, max(x1, x0 + 0.6), ty + WIRE / 2)
for net, ty in zip(BUS, bus_y):
    kit.box(top, METAL3, spine_x[net] - 0.2, ty - WIRE / 2, right, ty + WIRE / 2)
for net, x in spine_x.items():
    low = bottom if net in BOTTOM_PORTS else min(reach[net]) - WIRE / 2
    high = upper if net == "VDD" else max(reach[net]) + WIRE / 2
    kit.box(top, METAL4, x - WIRE / 2, low, x + WIRE / 2, high)
    for ty in reach[net]:
        kit.square(top, VIA3, x, ty, 0.19)


# substrate guard ring round the block, on VSS at the foot of its spine
def ring(x0, y0, x1, y1):
    for bx0, by0, bx1, by1 in ((x0, y0, x1, y0 + 0.5), (x0, y1 - 0.5, x1, y1),
                               (x0, y0, x0 + 0.5, y1), (x1 - 0.5, y0, x1, y1)):
        kit.box(top, ACTIV, bx0, by0, bx1, by1)
        kit.box(top, PSD, bx0 - 0.03, by0 - 0.03, bx1 + 0.03, by1 + 0.03)
        kit.box(top, METAL1, bx0, by0, bx1, by1)
        along_x = bx1 - bx0 > by1 - by0
        start, stop = (bx0, bx1) if along_x else (by0 + 0.5, by1 - 0.5)
        position = start + 0.35
        while position + 0.35 <= stop:
            if along_x:
                kit.square(top, CONT, position, (by0 + by1) / 2, 0.16)
            else:
                kit.square(top, CONT, (bx0 + bx1) / 2, position, 0.16)
            position += 0.5


ring(left, bottom, right, upper)
kit.stack(top, spine_x["VSS"], bottom + 0.25, METAL1, METAL4)

# labels
for net in PORTS:
    if net in BOTTOM_PORTS:
        kit.label(top, net, spine_x[net], bottom + 0.15, METAL4)
    elif net == "VDD":
        kit.label(top, net, spine_x[net], upper - 0.15, METAL4)
    else:
        kit.label(top, net, right - 0.15, bus_y[BUS.index(net)], METAL3)

kit.write(top, OUT)
