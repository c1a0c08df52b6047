# avemdac_drive layout: run with klayout -zz -r layout/avemdac_drive.py

import os
import re
import sys

import klayout.db as db

sys.path.insert(0, os.path.join(os.getcwd(), "layout"))
from kit import (ACTIV, CONT, METAL1, METAL2, METAL3, METAL4, NWELL, PSD, VIA1, VIA2, VIA3, WIRE,
                 Kit, read_schematic, snap)

SCHEMATIC = "design/avemdac_drive.sp"
OUT = "build/gds/avemdac_drive.gds"

# routing in um
GAP = 1.0
TRACK = 0.6
COLUMN = 0.6
BYPASS = 1.15
RAIL = 2.0
RING = 1.2

# Gates from left to right. The drivers of the lines to the network stand in the order
# of the network's switch columns, so the lines leave the top edge in that order.
ORDER = ["XCLK"]
for bit in range(6):
    ORDER += ["XTZB%d" % bit, "XTZ%d" % bit, "XTA%dN" % bit, "XTA%d" % bit, "XTS%dN" % bit, "XTS%d" % bit]
ORDER += ["XP2A", "XP2C", "XP1EA", "XP1ET", "XP1C", "XDHB", "XDLB", "XBOTH", "XEITHER", "XSZN",
          "XSNN", "XP2T", "XSPN", "XP1A", "XP1T", "XSZ", "XSN", "XSP", "XPDB"]

# lines to the capacitor network, left to right as its switch columns take them
TOP = []
for bit in range(6):
    TOP += ["TZB%d" % bit, "TZ%d" % bit, "TAB%d" % bit, "TA%d" % bit, "TSB%d" % bit, "TS%d" % bit]
TOP += ["P2DB", "P1ED", "P1DB", "SZB", "SNB", "P2D", "SPB", "P1D", "SZ", "SN", "SP"]
BOTTOM = ["P1", "P1E", "P2", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4", "TRIM5", "PD", "DH", "DL"]
ENDS = {"CLKC": "left", "PDB": "right"}


# gate subcircuits
def value(text, scope):
    """A SPICE value or brace expression in um, with the scope's parameters."""
    text = re.sub(r"(\d+(?:\.\d*)?)u\b", r"\1", text.strip().strip("{}"))
    return eval(text, {"__builtins__": {}}, dict(scope))


def read_gate(path, name):
    """Ports, parameter defaults and transistors of one gate subcircuit."""
    text = open(path).read()
    body = re.search(r"^\.subckt %s\b(.*?)^\.ends" % re.escape(name), text, re.S | re.M).group(1)
    lines = [re.sub(r"\s+(?=[^{]*})", "", line.split("$")[0]).strip() for line in body.splitlines()]
    lines = [line for line in lines if line and not line.startswith("*")]
    header = lines[0].split()
    ports = [word for word in header if "=" not in word]
    defaults = dict(word.split("=", 1) for word in header if "=" in word)
    devices = []
    for line in lines[1:]:
        words = line.split()
        values = dict(word.split("=", 1) for word in words if "=" in word)
        nets = [word for word in words[1:] if "=" not in word]
        devices.append((words[0], nets[:-1], nets[-1], values))
    return ports, defaults, devices


PORTS, INSTANCES = read_schematic(SCHEMATIC, "avemdac_drive")
GATES = {name: instance for name, instance in INSTANCES.items() if instance["model"].startswith("drive_")}
assert sorted(GATES) == sorted(ORDER), set(GATES) ^ set(ORDER)
assert sorted(TOP + BOTTOM + list(ENDS) + ["VDD", "VSS"]) == sorted(PORTS)


def flatten(name):
    """Transistors of one gate instance: (kind, w, l, ng, drain, gate, source)."""
    instance = GATES[name]
    ports, defaults, devices = read_gate(SCHEMATIC, instance["model"])
    scope = {key: value(text, {}) for key, text in defaults.items()}
    scope.update({key: value(text, {}) for key, text in instance["params"].items()})
    nets = dict(zip(ports, instance["nets"]))
    result = []
    for device, terminals, model, values in devices:
        drain, gate, source, _ = [nets.get(net, "%s_%s" % (name, net)) for net in terminals]
        kind = "pmos" if model.endswith("pmos") else "nmos"
        width = round(value(values["w"], scope), 4)
        length = round(value(values["l"], scope), 4)
        fingers = int(round(value(values.get("ng", "1"), scope)))
        result.append((kind, width, length, fingers, drain, gate, source))
    return result


layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("avemdac_drive")
kit = Kit(layout)

# devices of each gate side by side, PMOS above NMOS
rows = {"nmos": [], "pmos": []}
x = RING + 2.0
for name in ORDER:
    devices = flatten(name)
    ends = []
    for kind in ("nmos", "pmos"):
        cursor = x
        for _, width, length, fingers, drain, gate, source in (d for d in devices if d[0] == kind):
            spec = kit.piece(kind, width, length, fingers)
            origin = snap(cursor - spec["left"])
            rail = "VSS" if kind == "nmos" else "VDD"
            upper, lower = (source, drain) if drain == rail else (drain, source)
            rows[kind].append((spec, origin, upper, gate, lower, name))
            cursor = origin + spec["right"] + GAP
        ends.append(cursor)
    x = max(ends)
width = snap(x - GAP + 2.0 + RING)

# heights: VSS rail, NMOS row, channel, PMOS row, VDD rail, ring
nmos_y = RAIL + 1.2
nmos_top = nmos_y + max(spec["top"] for spec, *_ in rows["nmos"]) + 0.15
pmos_depth = max(spec["top"] for spec, *_ in rows["pmos"]) + 0.6 + 0.2

# stubs: (net, x, y, metal) reaching the channel from a row
stubs = []
vss_drops, vdd_drops = [], []


def nmos_row():
    for spec, origin, upper, gate, lower, _ in rows["nmos"]:
        trans = db.DTrans(origin, nmos_y)
        top.insert(db.DCellInstArray(spec["cell"].cell_index(), trans))
        for net, key in ((gate, "gate"), (upper, "upper")):
            point = trans * db.DPoint(*spec[key])
            stubs.append((net, point.x, point.y, METAL2))
        point = trans * db.DPoint(*spec["lower"])
        if lower == "VSS":
            vss_drops.append((point.x, point.y))
        else:
            # a lower terminal off the rail climbs the gap left of its device
            bypass = snap(origin - BYPASS)
            kit.box(top, METAL2, bypass - WIRE / 2, point.y - WIRE / 2, point.x, point.y + WIRE / 2)
            stubs.append((lower, bypass, point.y, METAL2))


def pmos_row(pmos_y):
    # mirrored, so that gates and drains face the channel
    for spec, origin, upper, gate, lower, _ in rows["pmos"]:
        trans = db.DTrans(db.DTrans.M0, db.DVector(origin, pmos_y))
        top.insert(db.DCellInstArray(spec["cell"].cell_index(), trans))
        for net, key in ((gate, "gate"), (upper, "upper")):
            point = trans * db.DPoint(*spec[key])
            kit.stack(top, point.x, point.y, METAL2, METAL4)
            stubs.append((net, point.x, point.y, METAL4))
        point = trans * db.DPoint(*spec["lower"])
        if lower == "VDD":
            vdd_drops.append((point.x, point.y))
        else:
            # the bypass ends below its device, where it changes to Metal4
            bypass = snap(origin - BYPASS)
            foot = snap(pmos_y - spec["top"] - 0.6)
            kit.box(top, METAL2, bypass - WIRE / 2, point.y - WIRE / 2, point.x, point.y + WIRE / 2)
            kit.box(top, METAL2, bypass - WIRE / 2, foot, bypass + WIRE / 2, point.y + WIRE / 2)
            kit.stack(top, bypass, foot, METAL2, METAL4)
            stubs.append((lower, bypass, foot, METAL4))


def pmos_points():
    """Nets and x of the PMOS stubs, known before the row has its height."""
    points = []
    for spec, origin, upper, gate, lower, _ in rows["pmos"]:
        points += [(gate, snap(origin + spec["gate"][0])), (upper, snap(origin + spec["upper"][0]))]
        if lower != "VDD":
            points.append((lower, snap(origin - BYPASS)))
    return points


nmos_row()

# Metal4 columns from the channel to the top and bottom edges, clear of the PMOS stubs
taken = [stub_x for _, stub_x in pmos_points()]


def free_column(start):
    column = snap(start)
    while any(abs(column - other) < COLUMN - 0.001 for other in taken):
        column = snap(column + 0.05)
    taken.append(column)
    return column


outputs = {}
for spec, origin, upper, gate, lower, name in rows["nmos"]:
    outputs.setdefault(upper, origin + spec["upper"][0])
columns = {}
previous = 0.0
for net in TOP:
    columns[net] = ("top", free_column(max(outputs[net], previous + COLUMN)))
    previous = columns[net][1]
for net in BOTTOM:
    columns[net] = ("bottom", free_column(min(stub_x for name, stub_x, _, _ in stubs if name == net)))

# tracks of the channel, packed from the left; CLKC and PDB run out to the ends
spans = {}
points = [(net, net_x) for net, net_x, _, _ in stubs] + pmos_points()
points += [(net, column_x) for net, (_, column_x) in columns.items()]
for net, net_x in points:
    low, high = spans.get(net, (net_x, net_x))
    spans[net] = (min(low, net_x), max(high, net_x))
spans = {net: (snap(low - 0.2), snap(high + 0.2)) for net, (low, high) in spans.items()}
spans["CLKC"] = (0.0, spans["CLKC"][1])
spans["PDB"] = (spans["PDB"][0], width)
track_of = {}
ends = []
for net in sorted(spans, key=lambda name: spans[name][0]):
    low, high = spans[net]
    index = next((i for i, end in enumerate(ends) if end + 0.4 < low), len(ends))
    if index == len(ends):
        ends.append(high)
    else:
        ends[index] = high
    track_of[net] = index
channel_y = nmos_top + 0.6
track_y = {net: snap(channel_y + index * TRACK) for net, index in track_of.items()}
pmos_y = snap(channel_y + (len(ends) - 1) * TRACK + 1.5 + pmos_depth)
pmos_row(pmos_y)

for net, (low, high) in spans.items():
    y = track_y[net]
    kit.box(top, METAL3, low, y - WIRE / 2, high, y + WIRE / 2)
for net, stub_x, stub_y, metal in stubs:
    y = track_y[net]
    kit.box(top, metal, stub_x - WIRE / 2, min(y, stub_y) - WIRE / 2, stub_x + WIRE / 2, max(y, stub_y) + WIRE / 2)
    kit.square(top, VIA2 if metal == METAL2 else VIA3, stub_x, y, 0.19)


# rails with their substrate and well ties, and the guard ring
def contacts(x0, x1, y):
    position = x0 + 0.25
    while position + 0.25 <= x1:
        kit.square(top, CONT, position, y, 0.16)
        position += 0.5


def vias(x0, x1, y):
    position = x0 + 0.5
    while position + 0.5 <= x1:
        kit.square(top, VIA1, position, y, 0.19)
        position += 1.0


vdd_y = pmos_y + 1.2
well_top = vdd_y + RAIL + 0.4
height = snap(well_top + 1.2 + RING)

ring = [(0, 0, width, RING), (0, height - RING, width, height), (0, 0, RING, height), (width - RING, 0, width, height)]
for x0, y0, x1, y1 in ring:
    kit.box(top, METAL1, x0, y0, x1, y1)
    ax0, ay0, ax1, ay1 = x0 + 0.3, y0 + 0.3, x1 - 0.3, y1 - 0.3
    kit.box(top, ACTIV, ax0, ay0, ax1, ay1)
    kit.box(top, PSD, ax0 - 0.03, ay0 - 0.03, ax1 + 0.03, ay1 + 0.03)
    if x1 - x0 > y1 - y0:
        contacts(ax0 + 0.6, ax1 - 0.6, (y0 + y1) / 2)
    else:
        position = ay0 + 0.85
        while position + 0.85 <= ay1:
            kit.square(top, CONT, (x0 + x1) / 2, position, 0.16)
            position += 0.5

# VSS rail over the ring's lower side
kit.box(top, METAL1, 0, 0, width, RAIL)
kit.box(top, METAL2, RING, 0, width - RING, RAIL)
for y in (1.0, 1.6):
    vias(RING, width - RING, y)
for drop_x, drop_y in vss_drops:
    kit.box(top, METAL2, drop_x - WIRE / 2, RAIL - 0.2, drop_x + WIRE / 2, drop_y + WIRE / 2)

# VDD rail on an N-well tie strip above the PMOS row
left, right = RING + 1.0, width - RING - 1.0
kit.box(top, METAL1, left, vdd_y, right, vdd_y + RAIL)
kit.box(top, METAL2, left, vdd_y, right, vdd_y + RAIL)
kit.box(top, ACTIV, left + 0.3, vdd_y + 0.7, right - 0.3, vdd_y + 1.3)
contacts(left + 0.3, right - 0.3, vdd_y + 1.0)
for y in (vdd_y + 0.3, vdd_y + 1.7):
    vias(left, right, y)
for drop_x, drop_y in vdd_drops:
    kit.box(top, METAL2, drop_x - WIRE / 2, drop_y - WIRE / 2, drop_x + WIRE / 2, vdd_y + 0.2)

# A second tie strip runs under the PMOS row, because the PD device of XTS5N, 20 um in
# one finger, reaches beyond 20 um of the rail's tie (LU.a). It meets the rail at both
# ends of the well.
tie_y = snap(pmos_y - pmos_depth - 0.3)
kit.box(top, ACTIV, left + 0.3, tie_y - 0.25, right - 0.3, tie_y + 0.25)
kit.box(top, METAL1, left, tie_y - 0.2, right, tie_y + 0.2)
contacts(left + 0.3, right - 0.3, tie_y)
for x0 in (left, right - 0.6):
    kit.box(top, METAL1, x0, tie_y - 0.2, x0 + 0.6, vdd_y + 0.1)
kit.box(top, NWELL, left, tie_y - 0.6, right, well_top)

# columns and labels
for net, (edge, column_x) in columns.items():
    y = track_y[net]
    low, high = (y - WIRE / 2, height) if edge == "top" else (0.0, y + WIRE / 2)
    kit.box(top, METAL4, column_x - WIRE / 2, low, column_x + WIRE / 2, high)
    kit.square(top, VIA3, column_x, y, 0.19)
    kit.label(top, net, column_x, height - 0.15 if edge == "top" else 0.15, METAL4)
kit.label(top, "CLKC", 0.15, track_y["CLKC"], METAL3)
kit.label(top, "PDB", width - 0.15, track_y["PDB"], METAL3)
kit.label(top, "VSS", RING + 0.5, RAIL / 2, METAL2)
kit.label(top, "VDD", left + 0.5, vdd_y + RAIL / 2, METAL2)

print("tracks %d, top lines %s" % (len(ends), " ".join(TOP)))
kit.write(top, OUT)
