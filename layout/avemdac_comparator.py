# avemdac_comparator layout: run with klayout -zz -r layout/avemdac_comparator.py

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.join(os.getcwd(), "layout"))
from kit import (ACTIV, CONT, METAL1, METAL2, METAL3, METAL4, METAL5, NWELL, PSD, TOPMETAL1,
                 TOPVIA1, VIA1, VIA2, VIA3, VIA4, WIRE, Kit, read_schematic, snap)

SCHEMATIC = "design/avemdac_comparator.sp"
OUT = "build/gds/avemdac_comparator.gds"
PORTS, DEVICES = read_schematic(SCHEMATIC, "avemdac_comparator")

# routing in um
TRACK = 0.6
UNIT_GAP = 1.2
ROW_BASE = 1.6
SPINE = 0.8

# supply straps along the bottom edge, Metal5
VSS_STRAP = (0.6, 2.6)
VDD_STRAP = (3.2, 5.2)

# ladder of equal rppd units with a dummy at each end, taps at the top
LADDER_X0 = 2.0
LADDER_PITCH = 2.0

# latch axis and its rows from the bottom up: the centre device, then pairs from the axis
# outwards, left device first. A pair of one name is a common-centroid device split in two.
AXIS = 47.0
ROWS = [
    ("nmos", "XM0", [("XM13", "XM15"), ("XM21", "XM17"), ("XM22", "XM18")]),
    ("nmos", None, [("XM4", "XM4"), ("XM3", "XM3"), ("XM2", "XM2"), ("XM1", "XM1"),
                    ("dummy", "dummy")]),
    ("nmos", None, [("XM5", "XM6")]),
    ("pmos", None, [("XM7", "XM8"), ("XM9", "XM10"), ("XM11", "XM12"), ("XM14", "XM16"),
                    ("XM23", "XM19"), ("XM24", "XM20")]),
]
SPLIT = {"XM1": 2, "XM2": 2, "XM3": 2, "XM4": 2}

# Tracks of the channels below, between and above the rows, from the bottom up. A pair
# shares one track, the left net left of the axis and the right net right of it. The
# whole tracks of XL and XR lie between two supply tracks, and CLK has a supply track
# between it and the latch nodes, because its spine on the right would otherwise couple
# more to XR than to XL.
CHANNELS = [
    ["VSS"],
    ["Q", "QB", ("XL", "XR"), ("SETL", "SETR"), "VSS", "CLK", "TAIL", "VSS"],
    ["TAPHI", "TAPLO", "INN", "INP", "VSS", "DN", "DP", "VSS"],
    ["VSS", "XL", "XR", "VSS", ("DN", "DP"), ("SETL", "SETR"), ("QBSTACK", "QSTACK")],
    ["VDD", "XR", "XL", "VDD", "CLK", ("SETL", "SETR"), "Q", "QB", "VDD"],
]
MIRROR = {}
for left_net, right_net in (("XL", "XR"), ("DN", "DP"), ("SETL", "SETR"), ("Q", "QB"),
                            ("QBSTACK", "QSTACK")):
    MIRROR[left_net], MIRROR[right_net] = right_net, left_net

# the S/D terminal drawn above each device; the other goes below
PMOS_UP = {"XM20": "Q", "XM24": "QB"}

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
kit = Kit(layout)
top = layout.create_cell("avemdac_comparator")
box, square, stack = kit.box, kit.square, kit.stack


def device_piece(name, like=None):
    device = DEVICES[like or name]
    kind = "pmos" if device["model"].endswith("pmos") else "nmos"
    parts = SPLIT.get(like or name, 1)
    return kit.piece(kind, device["w"] / parts, device["l"], device["ng"] // parts)


def terminals(name):
    if name == "dummy":
        return "VSS", "VSS", "VSS"
    drain, gate, source, _ = DEVICES[name]["nets"]
    if DEVICES[name]["model"].endswith("pmos"):
        upper = PMOS_UP.get(name, source)
    else:
        upper = drain
    if name in ("XMcutn", "XMcutp"):
        upper = source
    lower = source if upper == drain else drain
    return upper, gate, lower


# M2 stubs to tracks, M3 tracks, M4 spines
stubs = []
tracks = []
spines = []
metal2 = []


def add_stub(channel, net, x, y):
    stubs.append((channel, net, snap(x), y))


def place(spec, x, y, mirror):
    trans = db.DCplxTrans(1, 180 if mirror else 0, mirror, x, y)
    top.insert(db.DCellInstArray(spec["cell"].cell_index(), trans))
    return trans


def tap_strip(x0, x1, y, ntype):
    box(top, ACTIV, x0, y - 0.25, x1, y + 0.25)
    if not ntype:
        box(top, PSD, x0 - 0.03, y - 0.28, x1 + 0.03, y + 0.28)
    box(top, METAL1, x0 + 0.02, y - 0.2, x1 - 0.02, y + 0.2)
    x = x0 + 0.17
    while x + 0.17 <= x1:
        square(top, CONT, x, y, 0.16)
        x += 0.5


def tap_stub(channel, net, x, y):
    square(top, VIA1, x, y, 0.19)
    square(top, METAL2, x, y, WIRE)
    add_stub(channel, net, x, y)


def put(name, spec, origin, base, mirror, above, below):
    trans = place(spec, origin, base, mirror)
    upper, gate, lower = terminals(name)
    for net, key, channel in ((upper, "upper", above), (gate, "gate", above), (lower, "lower", below)):
        point = trans * db.DPoint(*spec[key])
        add_stub(channel, net, point.x, point.y)


def build_row(index, y):
    """One latch row with its body tie, mirrored about the axis. Returns its top and its ends."""
    kind, centre, pairs = ROWS[index]
    well = kind == "pmos"
    base = y + (0.0 if well else ROW_BASE)
    gaps = []
    top_y = base
    active_top = 0
    x = AXIS - UNIT_GAP / 2
    if centre:
        spec = device_piece(centre)
        origin = snap(AXIS - (spec["active"].left + spec["active"].right) / 2)
        put(centre, spec, origin, base, False, index + 1, index)
        x = origin + spec["left"] - UNIT_GAP
        top_y = max(top_y, base + spec["top"])
        active_top = spec["active"].top
    for left_name, right_name in pairs:
        spec = device_piece(left_name, "XM1" if left_name == "dummy" else None)
        origin = snap(x - spec["right"])
        put(left_name, spec, origin, base, False, index + 1, index)
        put(right_name, spec, snap(2 * AXIS - origin), base, True, index + 1, index)
        gaps.append(x + UNIT_GAP / 2)
        x = origin + spec["left"] - UNIT_GAP
        top_y = max(top_y, base + spec["top"])
        active_top = max(active_top, spec["active"].top)
    left = x + UNIT_GAP - 1.0
    right = 2 * AXIS - left

    # body tie below an NMOS row, above the PMOS row, stubs in every other gap
    if well:
        tap_y = top_y + 0.6
        tap_strip(left, right, tap_y, True)
        box(top, NWELL, left - 0.4, base - 0.65, right + 0.4, tap_y + 0.65)
        rail, channel, top_y = "VDD", index + 1, tap_y + 0.25
    else:
        tap_y = y
        tap_strip(left, right, tap_y, False)
        rail, channel = "VSS", index
    for gap in gaps[::2]:
        for x_gap in (gap, 2 * AXIS - gap):
            tap_stub(channel, rail, x_gap, tap_y)
    return top_y, left, right


def channel_tracks(index, base):
    """Gives the channel's tracks their heights from base and returns its top."""
    for number, entry in enumerate(CHANNELS[index]):
        y = base + 0.6 + number * TRACK
        if isinstance(entry, tuple):
            tracks.append([index, entry[0], y, -1])
            tracks.append([index, entry[1], y, 1])
        else:
            tracks.append([index, entry, y, 0])
    return base + 0.6 + len(CHANNELS[index]) * TRACK


# latch rows and channels, inside a substrate ring
ring_bottom = VDD_STRAP[1] + 1.0
y = channel_tracks(0, ring_bottom + 0.5)
row_ends = []
for index in range(len(ROWS)):
    row_top, left, right = build_row(index, y + 0.6)
    row_ends.append((left, right))
    y = channel_tracks(index + 1, row_top + 0.4)
ring_top = y + 0.6
ring_left = snap(min(left for left, _ in row_ends) - 1.5)
ring_right = snap(2 * AXIS - ring_left)


def grid_contacts(x0, y0, x1, y1):
    along_x = x1 - x0 > y1 - y0
    start, stop = (x0, x1) if along_x else (y0, y1)
    position = start + 0.3
    while position + 0.3 <= stop:
        if along_x:
            square(top, CONT, position, (y0 + y1) / 2, 0.16)
        else:
            square(top, CONT, (x0 + x1) / 2, position, 0.16)
        position += 0.5


sides = ((ring_left, ring_bottom, ring_right, ring_bottom + 0.5),
         (ring_left, ring_top - 0.5, ring_right, ring_top),
         (ring_left, ring_bottom, ring_left + 0.5, ring_top),
         (ring_right - 0.5, ring_bottom, ring_right, ring_top))
for x0, y0, x1, y1 in sides:
    box(top, ACTIV, x0, y0, x1, y1)
    box(top, PSD, x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
    box(top, METAL1, x0, y0, x1, y1)
for x0, y0, x1, y1 in sides[:2]:
    grid_contacts(x0, y0, x1, y1)
for x0, y0, x1, y1 in sides[2:]:
    grid_contacts(x0, y0 + 0.5, x1, y1 - 0.5)
for x in (ring_left + 3.0, ring_right - 3.0):
    tap_stub(0, "VSS", x, ring_bottom + 0.25)

# power-down transmission gate under the ladder's VREFP end, its body ties straight down
# to the straps
straps = {"VSS": VSS_STRAP, "VDD": VDD_STRAP}


def strap_drop(net, x, y):
    square(top, VIA1, x, y, 0.19)
    strap_y = sum(straps[net]) / 2
    box(top, METAL2, x - WIRE / 2, strap_y - WIRE / 2, x + WIRE / 2, y + WIRE / 2)
    stack(top, x, strap_y, METAL2, METAL5)
    metal2.append((net, x, strap_y, y))


TG = len(CHANNELS)
TG_BELOW, TG_ABOVE = TG, TG + 1
CHANNELS += [["VREFP", "VREFN"], ["PDB", "PD", "LADDERTOP"]]
channel_tracks(TG_BELOW, VDD_STRAP[1])
tg_tap = VDD_STRAP[1] + 0.6 + 2 * TRACK + 0.8
tg_base = tg_tap + ROW_BASE
x = LADDER_X0
tg_top = tg_base
for name in ("XMcutn", "XMcutp"):
    spec = device_piece(name)
    origin = snap(x - spec["left"])
    put(name, spec, origin, tg_base, False, TG_ABOVE, TG_BELOW)
    well = name == "XMcutp"
    x0, x1 = origin + spec["left"] - 0.2, origin + spec["right"] + 0.6
    tap_strip(x0, x1, tg_tap, well)
    strap_drop("VDD" if well else "VSS", x1 - 0.3, tg_tap)
    if well:
        box(top, NWELL, x0 - 0.4, tg_tap - 0.65, x1 + 0.4, tg_base + spec["active"].top + 0.4)
    tg_top = max(tg_top, tg_base + spec["top"])
    x = x1 + 2.0
tg_right = x - 1.0
ladder_y = snap(channel_tracks(TG_ABOVE, tg_top + 0.1) + 0.9)

# ladder
rppd = DEVICES["XR1"]
unit = kit.pcell("rppd", {"w": "%gu" % rppd["w"], "l": "%gu" % rppd["l"], "b": 0})
units = ["dummy"] + ["XR%d" % k for k in range(1, 9)] + ["dummy"]
for number in range(len(units)):
    top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(LADDER_X0 + number * LADDER_PITCH, ladder_y)))
ends = {"bottom": ladder_y - 0.28, "top": ladder_y + rppd["l"] + 0.28}


def unit_x(number):
    return LADDER_X0 + number * LADDER_PITCH + rppd["w"] / 2


# Each unit runs from its bottom to its top end in the schematic's order, so the nodes
# alternate between the two ends: LADDERTOP and VREFN at the bottom, the taps at the top.
nodes = {}
for number in range(1, 9):
    first, second = DEVICES[units[number]]["nets"][:2]
    bottom_net, top_net = (first, second) if number % 2 else (second, first)
    nodes.setdefault(("bottom", bottom_net), []).append(number)
    nodes.setdefault(("top", top_net), []).append(number)
ladder_stubs = {}
for (end, net), numbers in nodes.items():
    y_end = ends[end]
    x0, x1 = unit_x(min(numbers)) - 0.23, unit_x(max(numbers)) + 0.23
    box(top, METAL1, x0, y_end - 0.15, x1, y_end + 0.15)
    ladder_stubs[(end, net)] = (snap((x0 + x1) / 2), y_end)
for net in ("LADDERTOP", "VREFN"):
    x, y_end = ladder_stubs[("bottom", net)]
    tap_stub(TG_ABOVE if net == "LADDERTOP" else TG_BELOW, net, x, y_end)

# spines: net, x, low end, high end and the channels whose tracks they join
dummy_spines = (LADDER_X0 - 1.0, LADDER_X0 + 9 * LADDER_PITCH + rppd["w"] + 1.0)
strap_low = VSS_STRAP[0] + 1.0
for number, spine_x in ((0, dummy_spines[0]), (9, dummy_spines[1])):
    for y_end in ends.values():
        box(top, METAL1, min(unit_x(number), spine_x) - 0.23, y_end - 0.15,
            max(unit_x(number), spine_x) + 0.23, y_end + 0.15)
        stack(top, spine_x, y_end, METAL1, METAL4)
    spines.append(("VSS", spine_x, strap_low, ends["top"], ()))

# tap tracks above the ladder, out to the tap spines beside the latch
TAPS = len(CHANNELS)
CHANNELS.append(["TAPHI", "TAPLO"])
block_top = channel_tracks(TAPS, ends["top"] + 0.2) + 0.4
for net in ("TAPHI", "TAPLO"):
    x, y_end = ladder_stubs[("top", net)]
    tap_stub(TAPS, net, x, y_end)
tap_spine = {"TAPHI": ring_left - 1.4, "TAPLO": ring_left - 2.2}


def track_y(channel, net):
    return [t[2] for t in tracks if t[0] == channel and t[1] == net]


# tap capacitors stacked beside the ladder's top, each top plate out to its tap spine on
# TopMetal1, each bottom plate out to the right to a VSS spine
cap = DEVICES["XCTH"]
cap_x = ring_left + 0.6
cap_top = block_top - 1.4
# 1.8 um between the MIMs leaves 0.6 um between their Metal5 bottom plates, which are
# wider than 10 um and face each other over their whole length (rule M5.f)
cap_rows = {"XCTL": cap_top - cap["l"], "XCTH": cap_top - 2 * cap["l"] - 1.8}
assert cap_rows["XCTH"] - 0.6 > ring_top + 1.0, "tap capacitors run into the latch"
cap_plate_x = snap(cap_x + cap["w"] + 1.2)
for name, cap_y in cap_rows.items():
    device = kit.pcell("cmim", {"w": "%gu" % cap["w"], "l": "%gu" % cap["l"]})
    top.insert(db.DCellInstArray(device.cell_index(), db.DTrans(cap_x, cap_y)))
    pad_x = tap_spine[DEVICES[name]["nets"][0]]
    pad_y = cap_y + cap["l"] / 2
    box(top, TOPMETAL1, pad_x - 0.95, pad_y - 0.95, cap_x + 0.5, pad_y + 0.95)
    square(top, TOPVIA1, pad_x, pad_y, 0.42)
    square(top, METAL5, pad_x, pad_y, 0.8)
    square(top, VIA4, pad_x, pad_y, 0.19)
    box(top, METAL5, cap_x + cap["w"], cap_y + 2.0, cap_plate_x + 0.4, cap_y + 4.0)
    square(top, VIA4, cap_plate_x, cap_y + 3.0, 0.19)
spines.append(("VSS", cap_plate_x, strap_low, cap_rows["XCTL"] + 3.0, ()))
for net, x in tap_spine.items():
    spines.append((net, x, track_y(2, net)[0], track_y(TAPS, net)[0], (2, TAPS)))

# port spines: CLK outside the ring on the right, PD and PDB beside the transmission gate
PIN_LOW = 0.15
clk_x = ring_right + 1.0
spines.append(("CLK", clk_x, PIN_LOW, max(track_y(4, "CLK")), (1, 4)))
for k, net in enumerate(("PDB", "PD")):
    spines.append((net, snap(tg_right + k * SPINE), PIN_LOW, track_y(TG_ABOVE, net)[0], (TG_ABOVE,)))


# spines inside the ring, mirrored about the axis
LATCH = tuple(range(TG))


def reach(net):
    ys = [t[2] for t in tracks if t[1] == net and t[0] in LATCH]
    return min(ys), max(ys)


def free(x, low, high):
    for _, other, lower, upper, _ in spines:
        if low < upper + 0.6 and high > lower - 0.6 and abs(x - other) < SPINE - 0.001:
            return False
    return ring_left + 0.6 < x < ring_right - 0.6


for net, bottom in (("SETL", None), ("XL", None), ("DN", None), ("Q", PIN_LOW),
                    ("VSS", strap_low), ("VDD", VDD_STRAP[0] + 1.0)):
    partner = MIRROR.get(net, net)
    low, high = reach(net)
    low, high = min(low, reach(partner)[0]), max(high, reach(partner)[1])
    if bottom is not None:
        low = bottom
    xs = [x for channel, n, x, _ in stubs if n == net and channel in LATCH]
    side = -1 if sum(xs) / len(xs) < AXIS else 1
    if net in ("VSS", "VDD"):
        wanted = ring_right - AXIS - 1.0
    else:
        wanted = abs(sum(xs) / len(xs) - AXIS)
    for step in sorted(range(1, 60), key=lambda step: abs(step * SPINE / 2 - wanted)):
        d = step * SPINE / 2
        if free(AXIS - d, low, high) and free(AXIS + d, low, high):
            break
    spines.append((net, snap(AXIS + side * d), low, high, LATCH))
    spines.append((partner, snap(AXIS - side * d), low, high, LATCH))

# Tracks: each spans its stubs and the spines that join it. The whole tracks of a pair
# take the span of both, so that DN and DP, and XL and XR, have equal lengths.
pins_left = {"INP": 2, "INN": 2, "VREFP": TG_BELOW, "VREFN": TG_BELOW}
PAIRED = {"DN": "DP", "DP": "DN", "XL": "XR", "XR": "XL", "INP": "INN", "INN": "INP",
          "TAPHI": "TAPLO", "TAPLO": "TAPHI"}


def reaches(channel, net, ty):
    xs = [x for c, n, x, _ in stubs if c == channel and n == net]
    xs += [x for n, x, low, high, joined in spines
           if n == net and channel in joined and low - 0.01 <= ty <= high + 0.01]
    return xs


spans = []
for channel, net, ty, side in tracks:
    xs = reaches(channel, net, ty)
    if not xs:
        raise SystemExit("no terminal on track %s of channel %d" % (net, channel))
    assert not side or all((x - AXIS) * side > 0 for x in xs), "half track of %s crosses the axis" % net
    partner = [t for t in tracks if t[0] == channel and t[1] == PAIRED.get(net) and not side and not t[3]]
    if partner and channel in LATCH:
        xs += reaches(channel, partner[0][1], partner[0][2])
    x0, x1 = min(xs) - 0.2, max(xs) + 0.2
    if pins_left.get(net) == channel:
        x0 = 0.0
    if x1 - x0 < 0.6:
        x1 = x0 + 0.6
    box(top, METAL3, x0, ty - WIRE / 2, x1, ty + WIRE / 2)
    spans.append((channel, net, x0, x1, ty))
for first in spans:
    for second in spans:
        if first is not second and abs(first[4] - second[4]) < 0.01:
            assert first[3] < second[2] - 0.3 or second[3] < first[2] - 0.3, \
                "tracks of %s and %s meet" % (first[1], second[1])

# stubs to the nearest track of their net
for channel, net, x, sy in stubs:
    candidates = track_y(channel, net)
    if not candidates:
        raise SystemExit("no track for %s in channel %d" % (net, channel))
    ty = min(candidates, key=lambda value: abs(value - sy))
    low, high = min(sy, ty), max(sy, ty)
    box(top, METAL2, x - WIRE / 2, low - WIRE / 2, x + WIRE / 2, high + WIRE / 2)
    square(top, VIA2, x, ty, 0.19)
    metal2.append((net, x, low, high))
for index, (net, x, low, high) in enumerate(metal2):
    for other, ox, olow, ohigh in metal2[index + 1:]:
        if other != net and abs(ox - x) < WIRE + 0.22 and low < ohigh + WIRE + 0.22 and high > olow - WIRE - 0.22:
            raise SystemExit("stubs of %s and %s meet at x = %.2f" % (net, other, x))

# spines with their vias to tracks and straps
for index, (net, x, low, high, joined) in enumerate(spines):
    for other, ox, olow, ohigh, _ in spines[index + 1:]:
        if other != net and abs(ox - x) < SPINE - 0.001 and low < ohigh + 0.6 and high > olow - 0.6:
            raise SystemExit("spines of %s and %s meet at x = %.2f" % (net, other, x))
    box(top, METAL4, x - WIRE / 2, low - WIRE / 2, x + WIRE / 2, high + WIRE / 2)
    for channel, track_net, ty, _ in tracks:
        if track_net == net and channel in joined and low - 0.01 <= ty <= high + 0.01:
            square(top, VIA3, x, ty, 0.19)
    if net in straps:
        square(top, VIA4, x, sum(straps[net]) / 2, 0.19)

# straps
right_edge = snap(max(ring_right, clk_x, cap_plate_x) + 1.0)
for net, (y0, y1) in straps.items():
    box(top, METAL5, 0.0, y0, right_edge, y1)
    kit.label(top, net, 1.0, (y0 + y1) / 2, METAL5)

# labels: the reference ends and inputs on the outer edge, the rest on the bottom edge
for net in ("INP", "INN", "VREFP", "VREFN"):
    kit.label(top, net, 0.2, track_y(pins_left[net], net)[0], METAL3)
for net in ("CLK", "PD", "PDB", "Q", "QB"):
    x = next(spine[1] for spine in spines if spine[0] == net and spine[2] == PIN_LOW)
    kit.label(top, net, x, PIN_LOW, METAL4)
for net in ("DN", "DP", "XL", "XR", "TAPHI", "TAPLO"):
    channel, _, x0, x1, ty = next(span for span in spans if span[1] == net)
    kit.label(top, net, snap((x0 + x1) / 2), ty, METAL3, pin=False)

kit.write(top, OUT)
