# avemdac_capnet layout: run with klayout -zz -r layout/avemdac_capnet.py

import os
import re
import sys

import klayout.db as db

sys.path.insert(0, os.path.join(os.getcwd(), "layout"))
from kit import (ACTIV, CONT, GATPOLY, METAL1, METAL2, METAL3, METAL4, METAL5, MIM, NWELL, PSD,
                 TOPMETAL1, TOPMETAL2, TOPVIA1, TOPVIA2, VIA1, VIA2, VIA3, VIA4, VMIM, Kit, fmt, read_schematic,
                 snap)

SCHEMATIC = "design/avemdac_capnet.sp"
OUT = "build/gds/avemdac_capnet.gds"

PIN = {METAL3: (30, 2), METAL4: (50, 2), TOPMETAL2: (134, 2)}
TEXT = {METAL3: (30, 25), METAL4: (50, 25), TOPMETAL2: (134, 25)}

# routing in um
TRACK = 0.6
WIRE = 0.3
UNIT_GAP = 1.2
ROW_BASE = 1.6

# Capacitor arrays: Cs and Cf units with 1 um between bottom plates, and trim units at
# a pitch of 3.4 um, which keeps the TopMetal1 space between node T and the dummy ring.
AXIS_GAP = 3.0
MAIN_PLATE_GAP = 1.0
TRIM_PITCH = 3.4

# Trim groups of the 7 x 9 array, top row first. Every group is point-symmetric about
# the centre unit (group 0), so each group's centroid is the array's centre.
TRIM_MAP = [
    "355555553",
    "555555555",
    "244444444",
    "332101233",
    "444444442",
    "555555555",
    "355555553",
]

# Cs and Cf units, upper row first; the shortened Cf unit is marked f
MAIN_MAP = ["SFfS", "FSSF"]


PORTS, DEVICES = read_schematic(SCHEMATIC, "avemdac_capnet")


def n_side(name):
    return re.sub(r"p(\d*(_\d+)?)$", r"n\1", name)


layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("avemdac_capnet")


kit = Kit(layout)
layer, box, square, stack, shapes_of, piece = kit.layer, kit.box, kit.square, kit.stack, kit.shapes_of, kit.piece


def device_piece(name):
    device = DEVICES[name]
    kind = "pmos" if device["model"].endswith("pmos") else "nmos"
    return piece(kind, device["w"], device["l"], device["ng"])


# Which terminal of each device goes up: its net on the capacitor side
CAP_SIDE = {"bsp", "bfp", "tp", "XP"} | {"tbp%d" % g for g in range(6)}
CAP_SIDE |= {n_side(net) for net in CAP_SIDE} | {"XN"}


def terminals(name):
    drain, gate, source, _ = DEVICES[name]["nets"]
    if source in CAP_SIDE:
        drain, source = source, drain
    return drain, gate, source


def tap_strip(cell, x0, x1, y, ntype):
    box(cell, ACTIV, x0, y - 0.25, x1, y + 0.25)
    if not ntype:
        box(cell, PSD, x0 - 0.03, y - 0.28, x1 + 0.03, y + 0.28)
    box(cell, METAL1, x0 + 0.02, y - 0.2, x1 - 0.02, y + 0.2)
    x = x0 + 0.17
    while x + 0.17 <= x1:
        square(cell, CONT, x, y, 0.16)
        x += 0.5


def tap_column(cell, x, y0, y1):
    """A substrate tie 0.5 um wide from height y0 to y1, joining two strips."""
    box(cell, ACTIV, x - 0.25, y0, x + 0.25, y1)
    box(cell, PSD, x - 0.28, y0, x + 0.28, y1)
    box(cell, METAL1, x - 0.2, y0, x + 0.2, y1)
    yy = y0 + 0.5
    while yy + 0.5 <= y1:
        square(cell, CONT, x, yy, 0.16)
        yy += 0.5


# stubs waiting for tracks: channel name -> [(net, x, y)]
stubs = {}


def add_stub(channel, net, x, y):
    stubs.setdefault(channel, []).append((net, x, y))


def place(spec, x, y, mirror):
    trans = db.DCplxTrans(1, 180 if mirror else 0, mirror, x, y)
    top.insert(db.DCellInstArray(spec["cell"].cell_index(), trans))
    return trans


def build_row(names, centre, y, well, above, below, starts):
    """One row of P-side devices from the axis outwards, mirrored for the N side, with
    the shared device centred on the axis. A device named in starts begins no nearer the
    axis than the x given there. Returns the row's top and its outer end."""
    specs = [device_piece(name) for name in names]
    centre_spec = device_piece(centre)
    base = y + ROW_BASE
    half = (centre_spec["active"].left + centre_spec["active"].right) / 2
    centre_x = snap(-half)
    gaps = []
    placed = [(centre, centre_spec, centre_x, False)]
    x = centre_x + centre_spec["left"] - UNIT_GAP
    for name, spec in zip(names, specs):
        x = min(x, starts.get(name, x))
        origin = snap(x - spec["right"])
        placed.append((name, spec, origin, False))
        placed.append((n_side(name), spec, -origin, True))
        gaps.append(x + UNIT_GAP / 2)
        x = origin + spec["left"] - UNIT_GAP
    extent = x + UNIT_GAP
    top_y = base
    for name, spec, origin, mirror in placed:
        trans = place(spec, origin, base, mirror)
        upper, gate, lower = terminals(name)
        for net, key, channel in ((upper, "upper", above), (gate, "gate", above), (lower, "lower", below)):
            point = trans * db.DPoint(*spec[key])
            add_stub(channel, net, point.x, point.y)
        top_y = max(top_y, base + spec["top"])

    # body ties along the bottom, stubs in every other gap
    rail = "VDD" if well else "VSS"
    tap_strip(top, extent - 1.0, -extent + 1.0, y, well)
    for gap in gaps[1::2]:
        for side in (1, -1):
            square(top, VIA1, side * gap, y, 0.19)
            square(top, METAL2, side * gap, y, WIRE)
            add_stub(below, rail, side * gap, y)
    if well:
        active_top = max(spec["active"].top for _, spec, _, _ in placed)
        box(top, NWELL, extent - 1.4, y - 0.65, -extent + 1.4, base + active_top + 0.4)
    else:
        # a substrate ring: the 20 um fingers of the input switches reach 21.4 um from the
        # bottom tie alone, past the 20 um of the latch-up rule LU.b
        ring_y = top_y + 0.6
        tap_strip(top, extent - 1.0, -extent + 1.0, ring_y, False)
        for x in (extent - 0.75, -extent + 0.75):
            tap_column(top, x, y, ring_y)
        top_y = ring_y + 0.25
    return top_y, extent - 1.0


# Tracks of each channel, from the row outwards. A pair shares one track, the P net
# left of the axis and the N net right of it; a single net has a track of its own.
P_GATES = ["P1DB", "P2DB", "SPB", "SNB", "SZB"] + ["%s%d" % (kind, g) for kind in ("TSB", "TAB", "TZB") for g in range(6)]
N_GATES = ["P1D", "P2D", "SP", "SN", "SZ"] + ["%s%d" % (kind, g) for kind in ("TS", "TA", "TZ") for g in range(6)]
# bsp and bfp run over the same stretch, so the trim plates go between them
PLATES = [("bfp", "bfn")] + [("tbp%d" % g, "tbn%d" % g) for g in range(6)] + [("bsp", "bsn")]
CHANNELS = {
    "B": ["VDD", ("INP", "INN"), "OUTP", "OUTN", "VCM", "VREFP", "VREFN"],
    "A": P_GATES + ["OUTP"] + PLATES,
    "D": ["VSS", ("INP", "INN"), "OUTP", "OUTN", "VCM", "VREFP", "VREFN", "VCMX"],
    "C": ["P1ED"] + N_GATES + ["OUTP"] + PLATES + [("tp", "tn")],
    "S": ["VCMX"],
    "G": ["P1ED"],
}
track_y = {}


def channel(name, base, direction):
    """Gives the channel's tracks their heights from base and returns the far edge."""
    for index, entry in enumerate(CHANNELS[name]):
        y = base + direction * (0.6 + index * TRACK)
        for net in entry if isinstance(entry, tuple) else (entry,):
            track_y[(name, net)] = y
    return base + direction * (1.2 + len(CHANNELS[name]) * TRACK)


def height(name):
    return 1.2 + len(CHANNELS[name]) * TRACK


def cmim(cell, x, y, w, l):
    device = layout.create_cell("cmim", "SG13_dev", {"w": fmt(w), "l": fmt(l)})
    cell.insert(db.CellInstArray(device.cell_index(), db.DTrans(x, y).to_itype(layout.dbu)))


# array columns from the axis outwards: Cs and Cf, then Cc, then the trim units
main_unit = DEVICES["XCsp_0"]["w"]
short = [device for name, device in DEVICES.items() if name.startswith("XCfp_") and device["l"] != main_unit][0]
main_pitch = main_unit + 1.2 + MAIN_PLATE_GAP
main_x0 = -AXIS_GAP - 0.6 - main_unit - 5 * main_pitch
trim_unit = DEVICES["XCup0_0"]["w"]
cc_size = DEVICES["XCcp"]["w"]
# Cc and the T strap next to it keep the TopMetal1 space to both dummy rings
cc_x = main_x0 - 0.6 - 5.5
trim_x0 = cc_x - 5.0 - 0.6 - trim_unit - 10 * TRIM_PITCH
columns, rows = len(TRIM_MAP[0]) + 2, len(TRIM_MAP) + 2

# rows and channels from the bottom up; the trim switches start under the trim array
# and the trim node reset under Cc
PMOS_ROW = ["XMpinsp", "XMpdacpp", "XMpdacnp", "XMpdaczp", "XMpinfp", "XMpflipp"]
NMOS_ROW = ["XMninsp", "XMndacpp", "XMndacnp", "XMndaczp", "XMninfp", "XMnflipp", "XMtresp"]
for group in (5, 4, 3, 2, 1, 0):
    PMOS_ROW += ["XMptsp%d" % group, "XMptap%d" % group, "XMptzp%d" % group]
    NMOS_ROW += ["XMntsp%d" % group, "XMntap%d" % group, "XMntzp%d" % group]
trim_right = trim_x0 + (columns - 1) * TRIM_PITCH + trim_unit
starts = {"XMptsp5": trim_right, "XMntsp5": trim_right, "XMtresp": cc_x}

channel("B", height("B"), -1)
y, pmos_left = build_row(PMOS_ROW, "XMprst", height("B") + 0.6, True, "A", "B", starts)
y = channel("A", y, 1) + 1.0 + height("D")
channel("D", y, -1)
y, nmos_left = build_row(NMOS_ROW, "XMnrst", y + 0.6, False, "C", "D", starts)
array_y = channel("C", y, 1) + 1.5

# M4 spines: (net, x, low end, high end); each takes a via at every track of its net in reach
spines = []


def spine(net, x, low, high):
    spines.append((net, x, low, high))


def both_spines(net, x, low, high):
    spine(net, x, low, high)
    spine(n_side(net) if net != "VSS" else net, -x, low, high)


# everything from here to the top strip is drawn for the P side into one cell, which is
# placed again mirrored for the N side
side = layout.create_cell("side")


def joins(cell, cells, centre, metal, width, gap, tv1):
    """Straps between neighbouring cells of a set, from centre to centre, with a TopVia1 in each gap."""
    for i, j in cells:
        for di, dj in ((1, 0), (0, 1)):
            if (i + di, j + dj) in cells:
                (x0, y0), (x1, y1) = centre(i, j), centre(i + di, j + dj)
                box(cell, metal, x0 - width / 2, y0 - width / 2, x1 + width / 2, y1 + width / 2)
                if tv1:
                    square(cell, TOPVIA1, (x0 + x1) / 2, (y0 + y1) / 2, 0.42)
                if gap:
                    box(cell, METAL5, x0 - gap / 2, y0 - gap / 2, x1 + gap / 2, y1 + gap / 2)


# Cs and Cf array
main_y0 = array_y + 0.6


def main_corner(i, j):
    return main_x0 + i * main_pitch, main_y0 + j * main_pitch


def main_centre(i, j):
    x, y = main_corner(i, j)
    return snap(x + main_unit / 2), snap(y + main_unit / 2)


# Dummy ring: MIM and plate as a unit's, but its top plate only a strap along the ring,
# which keeps the ring's TopMetal1 away from the summing node's
ring = {(i, j) for i in range(6) for j in range(4) if i in (0, 5) or j in (0, 3)}
for i, j in ring:
    x, y = main_corner(i, j)
    box(side, MIM, x, y, x + main_unit, y + main_unit)
    box(side, METAL5, x - 0.6, y - 0.6, x + main_unit + 0.6, y + main_unit + 0.6)
    cx, cy = main_centre(i, j)
    for di, dj in ((1, 0), (-1, 0), (0, 1), (0, -1)):
        if (i + di, j + dj) in ring:
            for k in range(3):
                square(side, VMIM, cx + 1.26 * k * di, cy + 1.26 * k * dj, 0.42)
joins(side, ring, main_centre, TOPMETAL1, 2.0, main_unit + 1.2, True)

real = {}
for row, pattern in enumerate(MAIN_MAP):
    for k, kind in enumerate(pattern):
        real[(k + 1, 2 - row)] = kind
continuing = set()
for (i, j), kind in sorted(real.items()):
    x, y = main_corner(i, j)
    length = short["l"] if kind == "f" else main_unit
    y_mim = snap(y + (main_unit - length) / 2)
    cmim(side, x, y_mim, main_unit, length)

    # bottom plate down to channel C, one unit of each net on to channel A
    net = "bsp" if kind == "S" else "bfp"
    drop_x = x + (2.5 if j == 2 else 6.5)
    for k in range(3):
        square(side, VIA4, drop_x, y_mim - 0.3 + 0.5 * k, 0.19)
    low = "A" if net not in continuing else "C"
    continuing.add(net)
    both_spines(net, drop_x, track_y[(low, net)], y_mim + 0.9)
joins(side, set(real), main_centre, TOPMETAL1, 2.0, 0, False)

# ring to VSS at its corner next to the axis
vss_x, vss_y = main_centre(5, 0)
square(side, VIA4, vss_x, vss_y, 0.19)
both_spines("VSS", vss_x, track_y[("D", "VSS")], vss_y)

# trim array
trim_y0 = array_y + 0.6
groups = {}
for name, device in DEVICES.items():
    if name.startswith("XCup"):
        group = int(device["nets"][1][3:])
        groups[group] = groups.get(group, 0) + 1
assert all(sum(row.count(str(g)) for row in TRIM_MAP) == count for g, count in groups.items())


def trim_corner(i, j):
    return trim_x0 + i * TRIM_PITCH, trim_y0 + j * TRIM_PITCH


def trim_centre(i, j):
    x, y = trim_corner(i, j)
    return snap(x + trim_unit / 2), snap(y + trim_unit / 2)


trim_ring = {(i, j) for i in range(columns) for j in range(rows)
             if i in (0, columns - 1) or j in (0, rows - 1)}
for i, j in trim_ring:
    cmim(side, *trim_corner(i, j), trim_unit, trim_unit)
# the ring's top plates are narrower than TopMetal1's minimum, so its strap is wider than the units
joins(side, trim_ring, trim_centre, TOPMETAL1, trim_unit + 0.12, trim_unit + 1.2, True)
vss_x, vss_y = trim_centre(0, 0)
square(side, VIA4, vss_x, vss_y, 0.19)
both_spines("VSS", vss_x, track_y[("D", "VSS")], vss_y)

# Bottom plates: one plate per run of one group along a row, collected by Metal4 lanes
# that run down the columns, each lane given as (group, column, place in the column)
LANES = [(5, 4, -1), (4, 4, 0), (0, 4, 1), (3, 0, -1), (2, 0, 1), (3, 8, 1), (2, 8, -1),
         (2, 2, 0), (2, 6, 0), (1, 3, 0), (1, 5, 0)]
lane_x = {}
for group, column, place in LANES:
    x, _ = trim_centre(column + 1, 1)
    lane_x[(group, column)] = snap(x + 1.0 * place)
for r, pattern in enumerate(TRIM_MAP):
    j = rows - 2 - r
    c = 0
    while c < len(pattern):
        end = c
        while end + 1 < len(pattern) and pattern[end + 1] == pattern[c]:
            end += 1
        x0, y_mim = trim_corner(c + 1, j)
        x1, _ = trim_corner(end + 1, j)
        box(side, METAL5, x0 - 0.6, y_mim - 0.6, x1 + trim_unit + 0.6, y_mim + trim_unit + 0.6)
        for k in range(c, end + 1):
            cmim(side, *trim_corner(k + 1, j), trim_unit, trim_unit)
        served = [(g, col) for g, col in lane_x if g == int(pattern[c]) and c <= col <= end]
        assert served, "no lane under group %s at row %d" % (pattern[c], r)
        c = end + 1
continuing = set()
for (group, column), x in sorted(lane_x.items()):
    contacts = [trim_centre(column + 1, rows - 2 - r)[1] for r, pattern in enumerate(TRIM_MAP)
                if pattern[column] == str(group)]
    for contact in contacts:
        square(side, VIA4, x, contact, 0.19)
    net = "tbp%d" % group
    low = "A" if net not in continuing else "C"
    continuing.add(net)
    both_spines(net, x, track_y[(low, net)], max(contacts))

# Node T: a TopMetal1 strap along each row, joined by one down the last column but one,
# and out to Cc on TopMetal2 along a row below the centre one
for r in range(len(TRIM_MAP)):
    x0, y0 = trim_corner(1, r + 1)
    x1, _ = trim_corner(columns - 2, r + 1)
    box(side, TOPMETAL1, x0 - 0.03, y0 - 0.03, x1 + trim_unit + 0.03, y0 + trim_unit + 0.03)
t_x, _ = trim_centre(columns - 3, 1)
_, t_bottom = trim_corner(1, 1)
_, t_top = trim_corner(1, rows - 2)
box(side, TOPMETAL1, t_x - 1.0, t_bottom - 0.03, t_x + 0.9, t_top + trim_unit + 0.03)
t_x = t_x - 0.05
_, t_y = trim_centre(1, rows // 2 - 2)
_, centre_y = trim_centre(1, rows // 2)

# Cc beside the trim ring, its bottom plate on T through TopMetal2 and a TopMetal1 pad
# under it
cc_y = snap(centre_y - cc_size / 2)
cmim(side, cc_x, cc_y, cc_size, cc_size)
pad_x = snap(cc_x + cc_size / 2)
box(side, METAL5, pad_x - 0.5, t_y - 0.5, pad_x + 0.5, cc_y)
for x in (t_x, pad_x):
    square(side, TOPVIA2, x, t_y, 0.9)
square(side, TOPMETAL1, pad_x, t_y, 1.9)
square(side, TOPVIA1, pad_x, t_y, 0.42)
box(side, TOPMETAL2, t_x - 1.0, t_y - 1.0, pad_x + 1.0, t_y + 1.0)
square(side, VIA4, pad_x, t_y - 0.35, 0.19)
both_spines("tp", pad_x, track_y[("C", "tp")], t_y - 0.35)

# Cc's top plate to the summing node over the Cs/Cf ring
bridge_x = main_corner(1, 1)[0] + 1.5
for x in (cc_x + cc_size / 2, bridge_x):
    square(side, TOPVIA2, x, centre_y, 0.9)
box(side, TOPMETAL2, cc_x + cc_size / 2 - 1.0, centre_y - 1.0, bridge_x + 1.0, centre_y + 1.0)

# top strip: the summing-node switch beside the riser of XP
riser_x, _ = main_centre(4, 2)
riser_y = main_corner(4, 2)[1] + main_unit - 1.5
square(side, TOPVIA2, riser_x, riser_y, 0.9)
strip_y = main_corner(0, 3)[1] + main_unit + 0.6 + 2.5
tap_y = channel("S", strip_y, 1) + 0.6
switch = device_piece("XMsump")
origin = snap(riser_x + 2.5 + switch["upper"][0])
trans = db.DCplxTrans(1, 180, True, origin, tap_y + ROW_BASE)
side.insert(db.DCellInstArray(switch["cell"].cell_index(), trans))
upper, gate, lower = [trans * db.DPoint(*switch[key]) for key in ("upper", "gate", "lower")]
box(side, METAL2, riser_x - 0.2, upper.y - WIRE / 2, upper.x, upper.y + WIRE / 2)
stack(side, riser_x, upper.y, METAL2, TOPMETAL2)
top_y = channel("G", tap_y + ROW_BASE + switch["top"], 1) + 1.5
for net, point, name in (("P1ED", gate, "G"), ("VCMX", lower, "S")):
    add_stub(name, net, point.x, point.y)
    add_stub(name, net, -point.x, point.y)
tap_x0, tap_x1 = origin - switch["active"].right - 1.0, origin + 1.2
tap_strip(side, tap_x0, tap_x1, tap_y, False)
stack(side, tap_x1 - 0.3, tap_y, METAL1, METAL4)
_, plate_y = main_centre(4, 3)
box(side, METAL4, tap_x1 - 0.5, plate_y - 0.2, tap_x1 - 0.1, tap_y)
square(side, VIA4, tap_x1 - 0.3, plate_y, 0.19)

# XP up to the top edge on TopMetal2 between VSS shields that land on the ring
box(side, TOPMETAL2, riser_x - 1.0, riser_y - 1.0, riser_x + 1.0, top_y)
for direction in (1, -1):
    box(side, TOPMETAL2, riser_x + direction * 5.0, plate_y - 1.0, riser_x + direction * 7.5, top_y)
    square(side, TOPVIA2, riser_x + direction * 6.25, plate_y, 0.9)

top.insert(db.DCellInstArray(side.cell_index(), db.DTrans()))
top.insert(db.DCellInstArray(side.cell_index(), db.DCplxTrans(1, 180, True, 0, 0)))

# spines along the axis and at the row ends
spine("OUTP", -1.6, track_y[("B", "OUTP")], track_y[("C", "OUTP")])
spine("OUTN", 1.6, track_y[("B", "OUTN")], track_y[("D", "OUTN")])
spine("P1ED", 0.0, track_y[("C", "P1ED")], track_y[("G", "P1ED")])
for x in (-0.8, 0.8):
    spine("VCMX", x, track_y[("D", "VCMX")], track_y[("S", "VCMX")])
end_x = snap(min(pmos_left, nmos_left, trim_x0 - 0.6) - 1.0)
for k, net in enumerate(("VCM", "VREFP", "VREFN", "INP")):
    x = end_x - k * 0.8
    spine(net, x, track_y[("B", net)], track_y[("D", net)])
    spine({"INP": "INN"}.get(net, net), -x, track_y[("B", net)], track_y[("D", net)])

# tracks, stubs and vias
spans = {}
for (name, net), ty in track_y.items():
    xs = [x for n, x, _ in stubs.get(name, []) if n == net]
    xs += [x for n, x, low, high in spines if n == net and low - 0.01 <= ty <= high + 0.01]
    if not xs:
        raise SystemExit("no terminal on track %s of channel %s" % (net, name))
    x0, x1 = min(xs) - 0.2, max(xs) + 0.2
    if x1 - x0 < 0.6:
        x1 = x0 + 0.6
    box(top, METAL3, x0, ty - WIRE / 2, x1, ty + WIRE / 2)
    spans[(name, net)] = (x0, x1, ty)
for (name, net), (x0, x1, ty) in spans.items():
    for other, (ox0, ox1, oy) in spans.items():
        if other != (name, net) and other[0] == name and abs(oy - ty) < 0.01:
            assert x1 < ox0 - 0.3 or ox1 < x0 - 0.3, "halves of %s and %s meet" % (net, other[1])
for name, entries in stubs.items():
    for net, x, sy in entries:
        ty = track_y[(name, net)]
        box(top, METAL2, x - WIRE / 2, min(sy, ty) - WIRE / 2, x + WIRE / 2, max(sy, ty) + WIRE / 2)
        square(top, VIA2, x, ty, 0.19)
for net, x, low, high in spines:
    box(top, METAL4, x - WIRE / 2, low - WIRE / 2, x + WIRE / 2, high + WIRE / 2)
    for (name, track_net), ty in track_y.items():
        if track_net == net and low - 0.01 <= ty <= high + 0.01:
            square(top, VIA3, x, ty, 0.19)


# labels
def label(net, x, yy, metal, pin):
    if pin:
        square(top, PIN[metal], x, yy, WIRE)
    top.shapes(layer(TEXT[metal])).insert(db.DText(net, db.DTrans(db.DVector(x, yy))))


for net in PORTS:
    if net in ("XP", "XN"):
        label(net, riser_x if net == "XP" else -riser_x, top_y - 1.0, TOPMETAL2, True)
        continue
    name = next(name for name in "ABCDSG" if (name, net) in spans)
    x0, x1, ty = spans[(name, net)]
    label(net, x0 + 0.15, ty, METAL3, True)
for net in ("bsp", "bfp", "bsn", "bfn"):
    x0, x1, ty = spans[("C", net)]
    label(net, (x0 + x1) / 2, ty, METAL3, False)

top.flatten(True)
os.makedirs(os.path.dirname(OUT), exist_ok=True)
options = db.SaveLayoutOptions()
options.select_cell(top.cell_index())
layout.write(OUT, options)
print("wrote %s, %.1f x %.1f um" % (OUT, top.dbbox().width(), top.dbbox().height()))
