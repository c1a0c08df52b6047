# Shared drawing helpers for the ihp-sg13g2 kit: layers, boxes, via stacks, kit
# transistors with their terminals brought out, labels and schematic sizes

import re

import klayout.db as db

# layers (layer, datatype)
ACTIV, GATPOLY, CONT, METAL1, PSD, NWELL = (1, 0), (5, 0), (6, 0), (8, 0), (14, 0), (31, 0)
NSD = (7, 0)
VIA1, METAL2, VIA2, METAL3, VIA3, METAL4 = (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0)
VIA4, METAL5, TOPVIA1, TOPMETAL1, TOPVIA2, TOPMETAL2 = (66, 0), (67, 0), (125, 0), (126, 0), (133, 0), (134, 0)
MIM, VMIM = (36, 0), (129, 0)
PIN = {METAL1: (8, 2), METAL2: (10, 2), METAL3: (30, 2), METAL4: (50, 2), METAL5: (67, 2),
       TOPMETAL1: (126, 2), TOPMETAL2: (134, 2)}
TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25), METAL4: (50, 25), METAL5: (67, 25),
        TOPMETAL1: (126, 25), TOPMETAL2: (134, 25)}

# metal stack, the pad of each metal and the via to the next one up
METALS = [METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1, TOPMETAL2]
VIAS = [VIA1, VIA2, VIA3, VIA4, TOPVIA1, TOPVIA2]
PAD = {METAL1: 0.4, METAL2: 0.4, METAL3: 0.4, METAL4: 0.4, METAL5: 0.7, TOPMETAL1: 1.9, TOPMETAL2: 2.0}
VIA_SIZE = {VIA1: 0.19, VIA2: 0.19, VIA3: 0.19, VIA4: 0.19, TOPVIA1: 0.42, TOPVIA2: 0.9}
WIRE = 0.3


def read_schematic(path, name):
    """Ports of subcircuit name and its devices: nets, model, w, l (um) and ng."""
    text = open(path).read()
    body = re.search(r"^\.subckt %s\b(.*?)^\.ends" % re.escape(name), text, re.S | re.M).group(1)
    lines = []
    for line in body.splitlines():
        line = line.split("$")[0].rstrip()
        if line.startswith("+"):
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    ports = lines[0].split()
    devices = {}
    for line in lines[1:]:
        words = line.split()
        values = dict(word.split("=", 1) for word in words if "=" in word)
        sizes = {}
        for key in ("w", "l"):
            if key in values:
                sizes[key] = float(values[key].rstrip("u"))
        sizes["ng"] = int(values.get("ng", 1))
        sizes["params"] = values
        nets = [word for word in words[1:] if "=" not in word]
        devices[words[0]] = {"nets": nets[:-1], "model": nets[-1], **sizes}
    return ports, devices


def snap(value):
    return round(round(value / 0.005) * 0.005, 3)


def fmt(value):
    return "%gu" % value


class Kit:
    """Drawing helpers bound to one layout."""

    def __init__(self, layout):
        self.layout = layout
        self.pieces = {}

    def layer(self, spec):
        return self.layout.layer(*spec)

    def box(self, cell, spec, x0, y0, x1, y1):
        x0, y0, x1, y1 = (snap(value) for value in (x0, y0, x1, y1))
        cell.shapes(self.layer(spec)).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, cell, spec, x, y, size):
        x, y = snap(x), snap(y)
        self.box(cell, spec, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def stack(self, cell, x, y, low, high):
        """Pads and vias from metal low up to metal high at one point."""
        first, last = METALS.index(low), METALS.index(high)
        for metal in METALS[first:last + 1]:
            self.square(cell, metal, x, y, PAD[metal])
        for via in VIAS[first:last]:
            self.square(cell, via, x, y, VIA_SIZE[via])

    def shapes_of(self, cell, spec):
        region = db.Region(cell.begin_shapes_rec(self.layer(spec)))
        return sorted((poly.bbox().to_dtype(self.layout.dbu) for poly in region.merged().each()),
                      key=lambda b: b.left)

    def pcell(self, name, params):
        """A kit PCell (nmos, pmos, rppd, rhigh, cmim, ...) as a cell of this layout."""
        return self.layout.create_cell(name, "SG13_dev", params)

    def piece(self, kind, width, length, fingers):
        """A kit transistor with its gate joined above on a bar contacted at the left,
        the upper strips joined above that and the lower strips below, each brought to
        Metal2. Returns the cell and the points of its gate, upper and lower terminals."""
        key = (kind, width, length, fingers)
        if key in self.pieces:
            return self.pieces[key]
        device = self.pcell(kind, {"w": fmt(width), "l": fmt(length), "ng": fingers})
        cell = self.layout.create_cell("%s_w%g_l%g_ng%d" % (kind, width, length, fingers))
        cell.insert(db.CellInstArray(device.cell_index(), db.Trans()))
        active = db.Region(device.begin_shapes_rec(self.layer(ACTIV))).bbox().to_dtype(self.layout.dbu)
        strips = self.shapes_of(device, METAL1)
        gates = self.shapes_of(device, GATPOLY)
        height = active.top

        # gate bar and its contact on the left
        bar = (height + 0.10, height + 0.50)
        self.box(cell, GATPOLY, -0.75, bar[0], gates[-1].right, bar[1])
        gate_y = (bar[0] + bar[1]) / 2
        self.square(cell, CONT, -0.54, gate_y, 0.16)
        self.square(cell, METAL1, -0.54, gate_y, 0.36)
        self.square(cell, VIA1, -0.54, gate_y, 0.19)
        self.square(cell, METAL2, -0.54, gate_y, WIRE)

        uppers, lowers = strips[1::2], strips[0::2]
        upper_y = height + 0.85
        for strip in uppers:
            self.box(cell, METAL1, strip.left, strip.top - 0.01, strip.right, upper_y + 0.15)
        upper_x = uppers[len(uppers) // 2].center().x
        self.box(cell, METAL1, min(uppers[0].left, upper_x - 0.2), upper_y - 0.15,
                 max(uppers[-1].right, upper_x + 0.2), upper_y + 0.15)
        self.square(cell, VIA1, upper_x, upper_y, 0.19)
        self.square(cell, METAL2, upper_x, upper_y, WIRE)

        lower_y = -0.55
        for strip in lowers:
            self.box(cell, METAL1, strip.left, lower_y - 0.15, strip.right, strip.bottom + 0.01)
        lower_x = lowers[len(lowers) // 2].center().x
        self.box(cell, METAL1, min(lowers[0].left, lower_x - 0.2), lower_y - 0.15,
                 max(lowers[-1].right, lower_x + 0.2), lower_y + 0.15)
        self.square(cell, VIA1, lower_x, lower_y, 0.19)
        self.square(cell, METAL2, lower_x, lower_y, WIRE)

        result = {"cell": cell, "left": -0.75, "right": active.right, "top": upper_y + 0.15,
                  "active": active, "gate": (-0.54, gate_y), "upper": (upper_x, upper_y),
                  "lower": (lower_x, lower_y)}
        self.pieces[key] = result
        return result

    def label(self, cell, net, x, y, metal, pin=True):
        """A port label, with a pin shape when pin is set, on the given metal."""
        if pin:
            self.square(cell, PIN[metal], x, y, WIRE)
        cell.shapes(self.layer(TEXT[metal])).insert(db.DText(net, db.DTrans(db.DVector(snap(x), snap(y)))))

    def write(self, top, path):
        import os
        top.flatten(True)
        os.makedirs(os.path.dirname(path), exist_ok=True)
        options = db.SaveLayoutOptions()
        options.select_cell(top.cell_index())
        self.layout.write(path, options)
        box = top.dbbox()
        print("wrote %s, %.1f x %.1f um" % (path, box.width(), box.height()))
