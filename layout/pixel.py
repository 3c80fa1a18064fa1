import os
import sys

import klayout.db as db

# LAYERS
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20),
    "via1": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20),
    "via3": (70, 44), "m4": (71, 20), "via4": (71, 44), "m5": (72, 20), "capm": (89, 44), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "hvi": (75, 20), "hvntm": (125, 20),
    "lvtn": (125, 44), "boundary": (235, 4),
}
PIN_LAYERS = {"m1": (68, 16), "m2": (69, 16), "m3": (70, 16), "m4": (71, 16), "m5": (72, 16)}
TEXT_LAYERS = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5), "m5": (72, 5)}

# Metal stack from li up: cut to the next layer, its size and space, and the
# enclosures below and above
STACK = ["li", "m1", "m2", "m3", "m4", "m5"]
CUTS = {
    "li": ("mcon", 0.17, 0.19, 0.0, 0.06),
    "m1": ("via1", 0.15, 0.17, 0.085, 0.085),
    "m2": ("via2", 0.20, 0.20, 0.085, 0.065),
    "m3": ("via3", 0.20, 0.20, 0.09, 0.065),
    "m4": ("via4", 0.80, 0.80, 0.19, 0.31),
}
WIDTH = {"li": 0.17, "m1": 0.14, "m2": 0.14, "m3": 0.3, "m4": 0.3, "m5": 1.6}
PAD = {"li": 0.25, "m1": 0.29, "m2": 0.32, "m3": 0.5, "m4": 0.5, "m5": 2.0}  # least square pad, area rules included

GRID = 0.005
CLOSE = {"nsdm": 0.38, "psdm": 0.38, "npc": 0.27, "hvntm": 0.7, "lvtn": 0.38, "hvi": 0.7}


def snap(value):
    return round(value / GRID) * GRID


class Canvas:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*spec) for key, spec in LAYERS.items()}
        self.regions = {key: db.Region() for key in LAYERS}
        self.pins, self.probes = [], []
        self.closed = False

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.regions[layer].insert(db.Box(round(x1 * 1000), round(y1 * 1000),
                                          round(x2 * 1000), round(y2 * 1000)))

    def centred(self, layer, x, y, width, height):
        self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def wire(self, layer, points, width=None):
        width = width or WIDTH[layer]
        half = width / 2
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            if x1 != x2 and y1 != y2:
                raise ValueError(f"{layer} wire bends off axis at {(x1, y1)} {(x2, y2)}")
            self.box(layer, min(x1, x2) - half, min(y1, y2) - half,
                     max(x1, x2) + half, max(y1, y2) + half)

    def via(self, x, y, lower, upper, columns=1, rows=1, li_pad=True):
        """Cuts and landing pads from layer lower up to layer upper at (x, y)."""
        start, stop = STACK.index(lower), STACK.index(upper)
        for level in range(start, stop):
            below, above = STACK[level], STACK[level + 1]
            cut, size, space, enc_below, enc_above = CUTS[below]
            pitch = size + space
            span_x = size + (columns - 1) * pitch
            span_y = size + (rows - 1) * pitch
            for i in range(columns):
                for j in range(rows):
                    self.centred(cut, x - span_x / 2 + size / 2 + i * pitch,
                                 y - span_y / 2 + size / 2 + j * pitch, size, size)
            for layer, enclosure in ((below, enc_below), (above, enc_above)):
                if layer == "li" and not li_pad:
                    continue
                if layer == "li":
                    # flat, so that it fits between li tracks 0.34 apart
                    self.centred(layer, x, y, max(span_x + 0.18, 0.35), span_y)
                    continue
                least = PAD[layer]
                self.centred(layer, x, y, max(span_x + 2 * enclosure, least),
                             max(span_y + 2 * enclosure, least))

    def label(self, layer, x, y, text, pin=False):
        put_label(self.layout, self.cell, layer, x, y, text, pin)
        if not pin:
            self.probes.append((layer, x, y, text))

    def pin(self, layer, x1, y1, x2, y2, text):
        put_pin(self.layout, self.cell, layer, x1, y1, x2, y2, text)
        self.pins.append((layer, x1, y1, x2, y2, text))

    def stamp(self, device):
        """Copies a device's shapes in at its place."""
        for layer, boxes in device.shapes.items():
            for box in boxes:
                self.box(layer, *box)

    def close(self):
        # Implants and markers of neighbouring devices are merged where their
        # gap is under the layer's spacing rule.
        if self.closed:
            return
        for key, gap in CLOSE.items():
            grow = round(gap * 500)
            self.regions[key] = self.regions[key].sized(grow).sized(-grow)

        # An implant within its spacing of the top or bottom edge is taken to
        # the edge, so that it meets its twin in the abutted row instead of
        # standing too close to it.
        top = round(CELL_HEIGHT * 1000)
        for key in ("nsdm", "psdm"):
            reach = round(CLOSE[key] * 1000)
            region = self.regions[key].merged()
            for polygon in region.each():
                box = polygon.bbox()
                if box.bottom < reach:
                    region.insert(db.Box(box.left, 0, box.right, box.bottom + 1))
                if box.top > top - reach:
                    region.insert(db.Box(box.left, box.top - 1, box.right, top))
            self.regions[key] = region.merged()
        self.closed = True

    def write(self, path):
        self.close()
        for key, region in self.regions.items():
            self.cell.shapes(self.index[key]).insert(region.merged())
        self.layout.write(path)

    def write_array(self, path, rows, columns):
        """Abutted copies of the cell at its pitch, with the pixel's own labels left out."""
        self.close()
        layout = db.Layout()
        layout.dbu = 0.001
        pixel = layout.create_cell(self.cell.name)
        for key, region in self.regions.items():
            pixel.shapes(layout.layer(*LAYERS[key])).insert(region.merged())
        top = layout.create_cell("array")
        for row in range(rows):
            for column in range(columns):
                offset = db.Point(round(column * CELL_WIDTH * 1000), round(row * CELL_HEIGHT * 1000))
                top.insert(db.CellInstArray(pixel.cell_index(), db.Trans(offset)))

        # ARRAY PORTS
        # Row lines take the row's index, column lines the column's, and
        # pixel ports and probes both.
        for layer, x1, y1, x2, y2, text in self.pins:
            for row, column, name in array_names(text, rows, columns):
                dx, dy = column * CELL_WIDTH, row * CELL_HEIGHT
                put_pin(layout, top, layer, x1 + dx, y1 + dy, x2 + dx, y2 + dy, name)
        for layer, x, y, text in self.probes:
            for row in range(rows):
                for column in range(columns):
                    put_label(layout, top, layer, x + column * CELL_WIDTH, y + row * CELL_HEIGHT,
                              f"{text}{row}{column}")
        layout.write(path)


ROW_NETS = ("SEL", "RST_N", "INJ")
COLUMN_NETS = ("COL", "VCAS", "VDIS", "VPW", "VQ", "VQB")
GLOBAL_NETS = ("VDD", "VSS")


def array_names(text, rows, columns):
    """Where a pixel port is labelled in the array, and under which name."""
    if text in GLOBAL_NETS:
        return [(0, 0, text)]
    if text in ROW_NETS:
        return [(row, 0, f"{text}{row}") for row in range(rows)]
    if text in COLUMN_NETS:
        return [(0, column, f"{text}{column}") for column in range(columns)]
    return [(row, column, f"{text}{row}{column}") for row in range(rows) for column in range(columns)]


def put_label(layout, cell, layer, x, y, text, pin=False):
    point = db.Trans(db.Point(round(x * 1000), round(y * 1000)))
    cell.shapes(layout.layer(*TEXT_LAYERS[layer])).insert(db.Text(text, point))
    if pin:
        cell.shapes(layout.layer(*PIN_LAYERS[layer])).insert(db.Text(text, point))


def put_pin(layout, cell, layer, x1, y1, x2, y2, text):
    box = db.Box(round(x1 * 1000), round(y1 * 1000), round(x2 * 1000), round(y2 * 1000))
    cell.shapes(layout.layer(*PIN_LAYERS[layer])).insert(box)
    put_label(layout, cell, layer, (x1 + x2) / 2, (y1 + y2) / 2, text, pin=True)


# DEVICES
KINDS = {
    "nfet_01v8": ("n", []),
    "nfet_01v8_lvt": ("n", ["lvtn"]),
    "pfet_01v8": ("p", []),
    "nfet_g5v0d10v5": ("n", ["hvi", "hvntm"]),
    "pfet_g5v0d10v5": ("p", ["hvi"]),
    "nfet_05v0_nvt": ("n", ["hvi", "hvntm", "lvtn"]),
}
SD = 0.29          # contacted source or drain length
PAD_AT = {"DDIS1": 0.6, "DDIS2": 19.4, "DPW1": 0.6, "DPW2": 0.6}  # dummy gate contacts beside a tied end
INTERNAL = {"busy_stack", "pulse_stack", "MID_STORE", "MID_VDD"}  # stack nodes, left uncontacted
ENDCAP = 0.13      # poly past diffusion
GATE_LICON = {"n": 0.19, "p": 0.235}  # diffusion edge to gate contact
IMPLANT = 0.125
MARKER = {"hvi": 0.185, "hvntm": 0.185, "lvtn": 0.18}


class Strip:
    """One diffusion strip holding a row of gates, with its channel along u.

    u runs along x, or along y when vertical is set. terminals alternates nets
    and gates: [net, (device, w, l, side), net, ...]. Every source and drain
    region is contacted. side puts the gate contact above (+1) or below (-1)
    the strip in v, or nowhere (0)."""

    def __init__(self, name, kind, terminals, x=0.0, y=0.0, vertical=False, stretch=None):
        self.name, self.kind, self.terminals = name, kind, terminals
        self.stretch = stretch or {}
        self.x, self.y, self.vertical = x, y, vertical
        self.polarity, self.markers = KINDS[kind]
        self.shapes = {}
        self.draw()

    def place(self, u, v):
        return (self.x + v, self.y + u) if self.vertical else (self.x + u, self.y + v)

    def add(self, layer, u1, v1, u2, v2):
        x1, y1 = self.place(u1, v1)
        x2, y2 = self.place(u2, v2)
        self.shapes.setdefault(layer, []).append((x1, y1, x2, y2))

    def draw(self):
        nets = self.terminals[0::2]
        gates = self.terminals[1::2]
        self.width = max(gate[1] for gate in gates)
        if any(gate[1] != self.width for gate in gates):
            raise ValueError(f"strip {self.name} mixes widths")
        self.regions, self.gates = [], []
        u = 0.0
        for index, net in enumerate(nets):
            left = gates[index - 1][1] if index > 0 else 0
            right = gates[index][1] if index < len(gates) else 0
            w = max(left, right)
            length = self.stretch.get(index, SD)
            self.add("diff", u, 0, u + length, w)
            if net not in INTERNAL:
                self.contacts(u + length / 2, w)
            self.regions.append((net, u + length / 2, w))
            u += length
            if index < len(gates):
                device, w, l, side = gates[index]
                self.add("diff", u, 0, u + l, w)
                self.gates.append((device, u + l / 2, w, l, side))
                u += l
        self.length = u

        implant = "nsdm" if self.polarity == "n" else "psdm"
        self.add(implant, -IMPLANT, -IMPLANT, u + IMPLANT, self.width + IMPLANT)
        for marker in self.markers:
            grow = MARKER[marker]
            if marker == "lvtn":
                self.add(marker, SD - grow, -grow, u - SD + grow, self.width + grow)
            else:
                self.add(marker, -grow, -grow, u + grow, self.width + grow)

        self.pads = {}
        for device, centre, w, l, side in self.gates:
            self.add("poly", centre - l / 2, -ENDCAP, centre + l / 2, w + ENDCAP)
            if not side:
                continue
            gap = GATE_LICON[self.polarity]
            v = w + gap + 0.085 if side > 0 else -gap - 0.085
            half = min(max(l / 2, 0.135), 0.5)
            if device in PAD_AT:
                centre = centre - l / 2 + PAD_AT[device]
            edge = w if side > 0 else 0
            self.add("poly", centre - half, v - 0.165, centre + half, v + 0.165)
            self.add("poly", centre - min(half, l / 2), edge, centre + min(half, l / 2), v)
            self.add("npc", centre - half - 0.05, v - 0.185, centre + half + 0.05, v + 0.185)
            self.add("licon", centre - 0.085, v - 0.085, centre + 0.085, v + 0.085)
            reach = max(half, 0.17)
            self.add("li", centre - reach, v - 0.085, centre + reach, v + 0.085)
            self.pads.setdefault(device, []).append(self.place(centre, v))

    def contacts(self, u, w):
        count = int((w - 0.16 - 0.17) / 0.34 + 1e-6) + 1
        first = w / 2 - (count - 1) * 0.17
        for k in range(count):
            v = first + k * 0.34
            self.add("licon", u - 0.085, v - 0.085, u + 0.085, v + 0.085)
        self.add("li", u - 0.085, 0, u + 0.085, w)

    # TERMINALS
    def at(self, net, v=None, which=0):
        """A point on the li strip of the which-th region on net; v from 0 to its width."""
        found = [region for region in self.regions if region[0] == net][which]
        return self.place(found[1], found[2] / 2 if v is None else v)

    def pad(self, device, which=0):
        return self.pads[device][which]

    def gate_centre(self, device, which=0):
        found = [gate for gate in self.gates if gate[0] == device][which]
        return self.place(found[1], 0)[1 if self.vertical else 0]

    def edge(self, v):
        """Global coordinate of the strip's v level (y, or x when vertical)."""
        return self.place(0, v)[0 if self.vertical else 1]

    def bbox_diff(self):
        x1, y1 = self.place(0, 0)
        x2, y2 = self.place(self.length, self.width)
        return min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)

    def bbox(self):
        xs = [c for boxes in self.shapes.values() for b in boxes for c in (b[0], b[2])]
        ys = [c for boxes in self.shapes.values() for b in boxes for c in (b[1], b[3])]
        return min(xs), min(ys), max(xs), max(ys)


class Tap:
    """A substrate or well tap strip from (x1, y1) to (x2, y2), contacted along its length."""

    def __init__(self, polarity, x1, y1, x2, y2, markers=()):
        self.shapes = {}
        self.box = (x1, y1, x2, y2)
        self.shapes["tap"] = [self.box]
        implant = "psdm" if polarity == "p" else "nsdm"
        self.shapes[implant] = [(x1 - IMPLANT, y1 - IMPLANT, x2 + IMPLANT, y2 + IMPLANT)]
        for marker in markers:
            grow = MARKER[marker]
            self.shapes[marker] = [(x1 - grow, y1 - grow, x2 + grow, y2 + grow)]
        along_x = (x2 - x1) >= (y2 - y1)
        span = (x2 - x1) if along_x else (y2 - y1)
        count = int((span - 0.24 - 0.17) / 0.34 + 1e-6) + 1
        centre_x, centre_y = (x1 + x2) / 2, (y1 + y2) / 2
        self.shapes["licon"] = []
        for k in range(count):
            offset = (k - (count - 1) / 2) * 0.34
            cx, cy = (centre_x + offset, centre_y) if along_x else (centre_x, centre_y + offset)
            cx, cy = snap(cx), snap(cy)
            self.shapes["licon"].append((cx - 0.085, cy - 0.085, cx + 0.085, cy + 0.085))
        if along_x:
            self.shapes["li"] = [(x1, centre_y - 0.085, x2, centre_y + 0.085)]
        else:
            self.shapes["li"] = [(centre_x - 0.085, y1, centre_x + 0.085, y2)]
        self.centre = (snap(centre_x), snap(centre_y))


# DEVICE TABLE
# One row a transistor or capacitor of cells/*.spice, with its pixel-level nets:
# name, kind, W, L, fingers, (drain, gate, source, body). A MIM is (top, bottom).
DEVICES = [
    # frontend
    ("XMq", "pfet_g5v0d10v5", 10, 0.5, 2, ("SPAD", "VQB", "VQ", "VQ")),
    ("XMcl", "nfet_05v0_nvt", 2, 0.9, 1, ("SPAD", "VDD", "DET", "VSS")),
    ("XMinj", "nfet_g5v0d10v5", 10, 0.5, 2, ("SPAD", "INJ", "VSS", "VSS")),
    # oneshot
    ("XMdet_p", "pfet_01v8", 4, 0.2, 2, ("hit", "DET", "VDD", "VDD")),
    ("XMdet_n", "nfet_g5v0d10v5", 0.84, 1, 1, ("hit", "DET", "VSS", "VSS")),
    ("XMrest", "pfet_01v8", 0.42, 1, 1, ("DET", "busy", "VDD", "VDD")),
    ("XMsh_p", "pfet_01v8", 0.42, 0.35, 1, ("hit_b", "hit", "VDD", "VDD")),
    ("XMsh_n", "nfet_01v8", 0.84, 0.15, 1, ("hit_b", "hit", "VSS", "VSS")),
    ("XMbusy_pa", "pfet_01v8", 0.84, 0.35, 1, ("busy", "hit_b", "VDD", "VDD")),
    ("XMbusy_pb", "pfet_01v8", 0.84, 0.35, 1, ("busy", "pulse_n", "VDD", "VDD")),
    ("XMbusy_na", "nfet_01v8", 0.84, 0.15, 1, ("busy", "hit_b", "busy_stack", "VSS")),
    ("XMbusy_nb", "nfet_01v8", 0.84, 0.15, 1, ("busy_stack", "pulse_n", "VSS", "VSS")),
    ("XMpn_pa", "pfet_01v8", 0.84, 0.35, 1, ("pulse_n", "timeout_b", "VDD", "VDD")),
    ("XMpn_pb", "pfet_01v8", 0.84, 0.35, 1, ("pulse_n", "busy", "VDD", "VDD")),
    ("XMpn_na", "nfet_01v8", 0.84, 0.15, 1, ("pulse_n", "busy", "pulse_stack", "VSS")),
    ("XMpn_nb", "nfet_01v8", 0.84, 0.15, 1, ("pulse_stack", "timeout_b", "VSS", "VSS")),
    ("XMpre", "pfet_01v8", 1, 0.35, 1, ("delay", "busy", "VDD", "VDD")),
    ("XMsw", "nfet_01v8", 0.84, 0.15, 1, ("delay", "busy", "starve", "VSS")),
    ("XMpw", "nfet_01v8", 3, 4, 1, ("starve", "VPW", "VSS", "VSS")),
    ("XMclear", "nfet_01v8", 0.42, 0.5, 1, ("starve", "timeout", "VSS", "VSS")),
    ("XMthr_p", "pfet_01v8", 0.42, 6, 1, ("timeout", "pulse_n", "VDD", "VDD")),
    ("XMthr_n", "nfet_01v8", 0.42, 4, 1, ("timeout", "delay", "VSS", "VSS")),
    ("XMtb_p", "pfet_01v8", 0.42, 0.35, 1, ("timeout_b", "timeout", "VDD", "VDD")),
    ("XMtb_n", "nfet_01v8", 0.84, 0.15, 1, ("timeout_b", "timeout", "VSS", "VSS")),
    ("XMq_p", "pfet_01v8", 1.26, 0.35, 1, ("pulse_q", "pulse_n", "VDD", "VDD")),
    ("XMq_n", "nfet_01v8", 0.42, 0.15, 1, ("pulse_q", "pulse_n", "VSS", "VSS")),
    ("XMob_p", "pfet_01v8", 1.26, 0.35, 1, ("PULSE_B", "pulse_q", "VDD", "VDD")),
    ("XMob_n", "nfet_01v8", 0.64, 0.15, 1, ("PULSE_B", "pulse_q", "VSS", "VSS")),
    ("XMtg_n", "nfet_01v8", 0.42, 0.15, 1, ("pulse_n", "VDD", "pulse_n_pass", "VSS")),
    ("XMtg_p", "pfet_01v8", 1.26, 0.15, 1, ("pulse_n", "VSS", "pulse_n_pass", "VDD")),
    ("XMo_p", "pfet_01v8", 1.26, 0.35, 1, ("PULSE", "pulse_n_pass", "VDD", "VDD")),
    ("XMo_n", "nfet_01v8", 0.64, 0.15, 1, ("PULSE", "pulse_n_pass", "VSS", "VSS")),
    ("XCd", "cap_mim_m3_1", 2.82, 2.82, 1, ("delay", "VSS")),
    # sink
    ("Xdis", "nfet_01v8", 0.6, 20, 1, ("TAIL", "VDIS", "VSS", "VSS")),
    ("Xcas_store", "nfet_g5v0d10v5", 0.84, 3, 1, ("STORE", "GATE_STORE", "TAIL", "VSS")),
    ("Xcas_vdd", "nfet_g5v0d10v5", 0.84, 3, 1, ("VDD", "GATE_VDD", "TAIL", "VSS")),
    ("Xup_store", "pfet_01v8", 0.42, 0.15, 1, ("GATE_STORE", "PULSE_B", "VCAS", "VCAS")),
    ("Xhold_store", "pfet_01v8", 0.42, 0.35, 1, ("GATE_STORE", "GATE_VDD", "VCAS", "VCAS")),
    ("Xlock_store", "nfet_01v8", 0.42, 0.15, 1, ("GATE_STORE", "GATE_VDD", "MID_STORE", "VSS")),
    ("Xdn_store", "nfet_01v8", 0.42, 0.15, 1, ("MID_STORE", "PULSE_B", "VSS", "VSS")),
    ("Xup_vdd", "pfet_01v8", 0.42, 0.15, 1, ("GATE_VDD", "PULSE", "VCAS", "VCAS")),
    ("Xhold_vdd", "pfet_01v8", 0.42, 0.35, 1, ("GATE_VDD", "GATE_STORE", "VCAS", "VCAS")),
    ("Xlock_vdd", "nfet_01v8", 0.42, 0.15, 1, ("GATE_VDD", "GATE_STORE", "MID_VDD", "VSS")),
    ("Xdn_vdd", "nfet_01v8", 0.42, 0.15, 1, ("MID_VDD", "PULSE", "VSS", "VSS")),
    # storage
    ("Xcs", "cap_mim_m3_1", 9.85, 9.85, 1, ("STORE", "VSS")),
    ("Xrst", "pfet_g5v0d10v5", 0.42, 1, 1, ("STORE", "RST_N", "VDD", "VDD")),
    # follower
    ("Xsf", "nfet_01v8_lvt", 3.5, 0.35, 1, ("VDD", "STORE", "FSOURCE", "VSS")),
    ("Xsel", "nfet_01v8_lvt", 16, 0.35, 2, ("FSOURCE", "SEL", "COL", "VSS")),
    # matching dummies, every terminal on VSS
    ("DCAS1", "nfet_g5v0d10v5", 0.84, 3, 1, ("VSS", "VSS", "VSS", "VSS")),
    ("DCAS2", "nfet_g5v0d10v5", 0.84, 3, 1, ("VSS", "VSS", "VSS", "VSS")),
    ("DDIS1", "nfet_01v8", 0.45, 20, 1, ("VSS", "VSS", "VSS", "VSS")),  # the kit's 0.42/20 bin fails at ss
    ("DDIS2", "nfet_01v8", 0.45, 20, 1, ("VSS", "VSS", "VSS", "VSS")),
    ("DPW1", "nfet_01v8", 0.42, 4, 1, ("VSS", "VSS", "VSS", "VSS")),
    ("DPW2", "nfet_01v8", 0.42, 4, 1, ("VSS", "VSS", "VSS", "VSS")),
]
TABLE = {row[0]: row for row in DEVICES}


def chain(devices, first=None, sides=None):
    """Strip terminals for devices in order, each turned so that shared nets meet."""
    sides = sides or {}
    terminals = []
    net = first
    for name in devices:
        _, kind, w, l, fingers, (drain, gate, source, _) = TABLE[name]
        ends = [source, drain]
        if net is None:
            net = source
        if net not in ends:
            raise ValueError(f"{name} does not continue net {net}")
        if not terminals:
            terminals.append(net)
        for _ in range(fingers):
            net = drain if net == source else source
            terminals += [(name, snap(w / fingers), l, sides.get(name, 1)), net]
    return kind, terminals


# FLOORPLAN
CELL_WIDTH = 22.0
CELL_HEIGHT = 21.0
N_ROW = 7.51       # one-shot n row, gates contacted above
P_ROW = 11.0       # one-shot p row, gates contacted below
THR_ROW = 12.75    # threshold load over the p row

# strip name: devices in order, x, y of the lower-left diffusion corner, channel
# along y, first net, gate contact sides, stretched regions. x may follow the
# previous strip ("+gap") or line a gate up with another strip's gate.
STRIPS = [
    # steered sink with its dummies, channels along y
    ("dis_dummy_left", ["DDIS1"], 0.3, 0.21, True, None, {}, {}),
    ("dis", ["Xdis"], 1.53, 0.21, True, "VSS", {}, {}),
    ("dis_dummy_right", ["DDIS2"], 2.91, 0.21, True, None, {}, {}),
    # steering cascodes with their dummies, sources on the left
    ("cas_dummy_top", ["DCAS2"], 4.0, 19.3, False, None, {"DCAS2": -1}, {}),
    ("cas_vdd", ["Xcas_vdd"], 4.0, 17.68, False, "TAIL", {"Xcas_vdd": -1}, {}),
    ("cas_store", ["Xcas_store"], 4.0, 16.06, False, "TAIL", {"Xcas_store": -1}, {}),
    ("cas_dummy_bottom", ["DCAS1"], 4.0, 14.44, False, None, {"DCAS1": -1}, {}),
    # cascode gate drivers, p side in the VCAS well
    ("drive_p", ["Xup_store", "Xhold_store", "Xhold_vdd", "Xup_vdd"], 4.3, 11.6, False, "VCAS",
     {"Xup_store": -1, "Xhold_store": -1, "Xhold_vdd": -1, "Xup_vdd": -1}, {2: 0.65}),
    ("drive_n_store", ["Xdn_store", "Xlock_store"], ("Xdn_store", "drive_p", "Xup_store"), 8.6,
     False, "VSS", {}, {1: 0.39}),
    ("drive_n_vdd", ["Xlock_vdd", "Xdn_vdd"], ("Xlock_vdd", "drive_p", "Xhold_vdd"), 8.6,
     False, "GATE_VDD", {}, {1: 0.39}),
    # reset and follower
    ("rst", ["Xrst"], 8.4, 16.27, False, "STORE", {}, {}),
    ("sf", ["Xsf"], 10.8, 14.5, False, "VDD", {}, {}),
    ("sel", ["Xsel"], 12.4, 18.0, True, "FSOURCE", {"Xsel": -1}, {}),   # COL on the inner region
    # one-shot delay current source with its dummies, channels along y like Xdis
    ("pw_dummy_left", ["DPW1"], 4.3, 2.2, True, None, {"DPW1": -1}, {}),
    ("pw", ["XMpw"], 5.5, 2.2, True, "VSS", {"XMpw": -1}, {}),
    ("pw_dummy_right", ["DPW2"], 9.28, 2.2, True, None, {}, {}),
    # frontend
    ("inj", ["XMinj"], 15.9, 1.3, False, None, {}, {}),
    ("quench", ["XMq"], 19.03, 1.7, False, None, {"XMq": -1}, {}),
    ("clamp", ["XMcl"], 13.8, 4.585, False, "DET", {"XMcl": -1}, {}),  # 0.365 under the p tap, room for the HVI edge
    ("det_n", ["XMdet_n"], 13.8, 2.0, False, "VSS", {}, {}),
    # one-shot input stage, p side in the VDD well
    ("det_p", ["XMdet_p"], 11.2, 4.4, False, "hit", {"XMdet_p": -1}, {1: 0.36}),
    ("rest_sh_p", ["XMsh_p", "XMrest"], 10.5, 2.9, False, "hit_b", {"XMrest": -1, "XMsh_p": -1}, {}),
    ("sh_n", ["XMsh_n"], 11.0, 0.9, False, "hit_b", {}, {}),
    # one-shot threshold, delay, latch and outputs; p over n, gate pairs lined up
    ("pre", ["XMpre"], 11.12, P_ROW, False, "delay", {"XMpre": -1}, {}),
    ("tb_p", ["XMtb_p"], "+0.35", P_ROW, False, "VDD", {"XMtb_p": -1}, {}),
    ("latch_p", ["XMbusy_pa", "XMbusy_pb", "XMpn_pa", "XMpn_pb"], "+0.35", P_ROW, False, "VDD",
     {"XMbusy_pa": -1, "XMbusy_pb": -1, "XMpn_pa": -1, "XMpn_pb": -1}, {}),
    ("q_p", ["XMob_p", "XMq_p"], "+0.35", P_ROW, False, "PULSE_B", {"XMob_p": -1, "XMq_p": -1},
     {1: 0.65}),
    ("o_p", ["XMo_p"], "+0.35", P_ROW, False, "PULSE", {"XMo_p": -1}, {}),
    ("tg_p", ["XMtg_p"], "+0.35", P_ROW, False, "pulse_n_pass", {"XMtg_p": 1}, {}),
    # threshold load along the top of the p row, its gate joined to XMbusy_pb's in poly
    ("thr_p", ["XMthr_p"], 12.6, THR_ROW, False, "timeout", {"XMthr_p": 0}, {}),
    ("thr_n", ["XMthr_n"], 7.85, 7.55, True, "VSS", {}, {}),
    ("clear", ["XMclear"], 9.79, N_ROW, False, "VSS", {}, {}),
    ("sw", ["XMsw"], ("XMsw", "pre", "XMpre"), N_ROW, False, "starve", {}, {}),
    ("tb_n", ["XMtb_n"], ("XMtb_n", "tb_p", "XMtb_p"), N_ROW, False, "VSS", {}, {}),
    ("latch_n", ["XMbusy_na", "XMbusy_nb", "XMpn_nb", "XMpn_na"], ("XMbusy_na", "latch_p", "XMbusy_pa"),
     N_ROW, False, "busy", {}, {1: 0.49, 2: 0.49, 3: 0.49}),
    ("ob_n", ["XMob_n"], ("XMob_n", "q_p", "XMob_p"), N_ROW, False, "PULSE_B", {}, {}),
    ("q_n", ["XMq_n"], ("XMq_n", "q_p", "XMq_p"), N_ROW, False, "VSS", {}, {}),
    ("o_n", ["XMo_n"], ("XMo_n", "o_p", "XMo_p"), N_ROW, False, "PULSE", {}, {}),
    ("tg_n", ["XMtg_n"], "+0.35", N_ROW, False, "pulse_n_pass", {"XMtg_n": -1}, {}),
]


# n-wells: net, box
WELLS = [
    ("VQ", (18.7, 1.37, 21.82, 7.03)),
    ("VDD", (8.07, 15.27, 10.31, 17.02)),
    ("VCAS", (3.97, 11.42, 7.44, 12.92)),
    ("VDD", (8.72, 10.82, 21.35, 13.03)),
    ("VDD", (12.42, 12.57, 19.36, 13.35)),    # threshold load; kept 2 um clear of the reset device's well
    ("VDD", (10.2, 2.72, 12.9, 6.58)),
]

# taps: polarity, box, markers
TAPS = [
    ("n", (21.2, 1.7, 21.49, 6.7), ("hvi",)),
    ("n", (8.4, 15.6, 9.98, 15.89), ("hvi",)),
    ("n", (4.3, 12.45, 7.11, 12.74), ()),
    ("n", (8.9, 12.56, 12.3, 12.85), ()),
    ("n", (19.5, 12.56, 20.2, 12.85), ()),
    ("n", (10.5, 5.9, 10.91, 6.31), ()),
    ("p", (3.63, 0.135, 18.4, 0.425), ()),
    ("p", (10.0, 6.95, 18.3, 7.24), ()),
    ("p", (4.0, 20.575, 21.7, 20.865), ()),
]

# thick-oxide areas: each edge at least 0.18 from the diffusion and taps that it
# holds and from those outside it (diff/tap.22 and diff/tap.23)
HVI = [
    (3.8, 14.0, 10.62, 20.395),
    (13.6, 0.605, 21.9, 6.77),
    (18.5, 0.605, 21.9, 7.05),
]


# ROWS AND COLUMNS
# Lines that cross the cell edge to edge, so that pixels abut into an array.
# Row lines run along x, in metal 3 where the band under C_D is free, and
# column lines along y in metal 2. No line crosses the cell the other way.
VCAS_WIDTH = 1.0   # a bright column draws about 50 uA on VCAS
LINE_WIDTH = 0.2
ROW_LINES = {      # net: (layer, y centre, width)
    "VSS_BOTTOM": ("m1", 0.28, 0.3),
    "INJ": ("m3", 1.8, 1.0),        # 256 Minj gates, about 6.5 pF
    "SEL": ("m3", 3.45, 1.5),       # 256 select gates, about 13 pF, settled in 30 ns at ff_hot
    "RST_N": ("m1", 20.22, 0.14),   # thick-oxide reset gates only, a few ns over the row
    "VSS_TOP": ("m1", 20.72, 0.3),
}
COLUMN_LINES = {   # net: (x centre, width)
    "VDIS": (2.405, LINE_WIDTH),
    "VCAS": (3.3, VCAS_WIDTH),
    "VPW": (0.6, LINE_WIDTH),
    "COL": (17.35, 0.5),            # carries the follower's 5 uA to the column source
    "VQB": (19.96, LINE_WIDTH),
    "VQ": (18.4, 0.5),              # the SPAD recharge of the whole column
}

# SUPPLY MESH
# Metal 5 columns and metal 4 rows on VDD and VSS, fed from the array's four
# sides. The metal 4 rows sit in the free band under C_D, outside the metal 3
# row lines, where each drops to its pixel's own supply.
MESH_COLUMNS = {   # net: (x centre, width), metal 5
    "VDD": (5.2, 8.4),              # a row-wide injection returns through the columns alone
    "VSS": (15.2, 8.4),
}
MESH_ROWS = {      # net: (y centre, width), metal 4
    "VSS": (0.75, 1.5),
    "VDD": (5.2, 1.2),
}
MESH_DROPS = {     # net: drops from metal 4 to the pixel's metal 2, (x, y)
    "VSS": ((1.2, 0.7),),           # 1.2 um clear of the C_S plate of the pixel below and to the right
    "VDD": ((10.62, 5.2),),
}

# MIM CAPACITORS
# C_S and C_D share one metal 3 bottom plate on VSS, which faces the routing.
# Each capm is the top plate, reached through via3 from its metal 4.
CS_CORNER = (21.7, 20.45)  # top right of C_S
CD_CORNER = (15.15, 9.1)   # top right of C_D, 1.5 below C_S so that the plates stay 1.2 apart
PLATE_ENCLOSURE = 0.14
TOP_PLATE_INSET = 0.195


def capacitor_boxes():
    _, _, cs_w, cs_l, _, _ = TABLE["Xcs"]
    _, _, cd_w, cd_l, _, _ = TABLE["XCd"]
    cs = (CS_CORNER[0] - cs_w, CS_CORNER[1] - cs_l, CS_CORNER[0], CS_CORNER[1])
    cd = (CD_CORNER[0] - cd_w, CD_CORNER[1] - cd_l, CD_CORNER[0], CD_CORNER[1])
    return tuple(snap(v) for v in cs), tuple(snap(v) for v in cd)


CS_BOX, CD_BOX = capacitor_boxes()


def build():
    canvas = Canvas("pixel")
    strips = {}
    previous = None
    for name, devices, x, y, vertical, first, sides, stretch in STRIPS:
        kind, terminals = chain(devices, first, sides)
        if isinstance(x, str):
            x = snap(previous.bbox_diff()[2] + float(x))
        elif isinstance(x, tuple):
            device, other, partner = x
            trial = Strip(name, kind, terminals, 0.0, y, vertical, stretch)
            x = snap(strips[other].gate_centre(partner) - trial.gate_centre(device))
        strips[name] = Strip(name, kind, terminals, x, y, vertical, stretch)
        canvas.stamp(strips[name])
        previous = strips[name]
    for _, box in WELLS:
        canvas.box("nwell", *box)
    for polarity, box, markers in TAPS:
        canvas.stamp(Tap(polarity, *box, markers=markers))
    for box in HVI:
        canvas.box("hvi", *box)
    for net, (layer, y, width) in ROW_LINES.items():
        canvas.box(layer, 0, y - width / 2, CELL_WIDTH, y + width / 2)
    for net, (x, width) in COLUMN_LINES.items():
        canvas.box("m2", x - width / 2, 0, x + width / 2, CELL_HEIGHT)
    mesh(canvas)
    capacitors(canvas)
    route(canvas, strips)
    canvas.box("boundary", 0, 0, CELL_WIDTH, CELL_HEIGHT)
    return canvas, strips


def mesh(canvas):
    for net, (x, width) in MESH_COLUMNS.items():
        canvas.box("m5", x - width / 2, 0, x + width / 2, CELL_HEIGHT)
        # cuts alone, since the metal 4 row and the metal 5 column enclose them
        y = MESH_ROWS[net][0]
        for offset in (-2.4, -0.8, 0.8, 2.4):
            canvas.centred("via4", x + offset, y, 0.8, 0.8)
    for net, (y, width) in MESH_ROWS.items():
        canvas.box("m4", 0, y - width / 2, CELL_WIDTH, y + width / 2)
        for x, drop_y in MESH_DROPS[net]:
            canvas.via(x, drop_y, "m2", "m4")
    # VSS's drop and its column's via to the bottom rail share one metal 2 pad
    x, drop_y = MESH_DROPS["VSS"][0]
    canvas.box("m2", x - PAD["m2"] / 2, ROW_LINES["VSS_BOTTOM"][1] - PAD["m2"] / 2,
               x + PAD["m2"] / 2, drop_y)


def capacitors(canvas):
    for box in (CS_BOX, CD_BOX):
        x1, y1, x2, y2 = box
        canvas.box("capm", *box)
        canvas.box("m3", x1 - PLATE_ENCLOSURE, y1 - PLATE_ENCLOSURE,
                   x2 + PLATE_ENCLOSURE, y2 + PLATE_ENCLOSURE)
        inset = TOP_PLATE_INSET
        canvas.box("m4", x1 + inset, y1 + inset, x1 + inset + 0.6, y2 - inset)
        rows = int((y2 - y1 - 0.7 - 0.2) / 0.4) + 1
        first_y = (y1 + y2) / 2 - (rows - 1) * 0.2
        for j in range(rows):
            canvas.centred("via3", x1 + inset + 0.3, first_y + j * 0.4, 0.2, 0.2)

    # plate between the two
    canvas.box("m3", CD_BOX[0] - PLATE_ENCLOSURE, CD_BOX[3], CD_BOX[2] + PLATE_ENCLOSURE, CS_BOX[1])


def route(canvas, strips):
    def at(strip, net, which=0):
        return strips[strip].at(net, None, which)

    def pad(strip, device, which=0):
        return strips[strip].pad(device, which)

    def wire(layer, *points, width=None):
        canvas.wire(layer, list(points), width)

    def via(point, lower, upper, li_pad=True):
        canvas.via(point[0], point[1], lower, upper, li_pad=li_pad)

    def li_box(x1, y1, x2, y2):
        canvas.box("li", x1, y1, x2, y2)

    def pair(strip_p, strip_n, device_p, device_n):
        """Joins the gate contacts of a p and n device lined up across the channel."""
        x_p, y_p = pad(strip_p, device_p)
        x_n, y_n = pad(strip_n, device_n)
        x = snap((x_p + x_n) / 2)
        canvas.box("poly", x - 0.075, y_n, x + 0.075, y_p)
        return x

    def gate_tap(x, y):
        """Contact on a gate line crossing the channel."""
        canvas.centred("poly", x, y, 0.33, 0.27)
        canvas.centred("npc", x, y, 0.43, 0.37)
        canvas.centred("licon", x, y, 0.17, 0.17)
        canvas.centred("li", x, y, 0.35, 0.17)

    def track(y, x1, x2):
        wire("li", (x1, y), (x2, y))

    L1, L2, L3, L4, L5 = 8.98, 9.32, 9.66, 10.0, 10.34   # channel li tracks of the one-shot

    # SUPPLY RAILS
    canvas.box("m1", 1.2, 6.945, 20.2, 7.245)                    # VSS under the one-shot n row
    canvas.box("m1", 8.9, 12.555, 20.2, 12.855)                  # VDD over the one-shot p row
    for x in [3.8 + k for k in range(15)]:
        via((x, 0.28), "li", "m1")
    for x in [4.4 + k for k in range(17)]:
        via((x, 20.72), "li", "m1")
    for x in [10.3 + k for k in range(8)]:
        via((x, 7.095), "li", "m1")
    for x in (9.3, 10.3, 11.3, 19.85):
        via((x, 12.705), "li", "m1")
    vss_column = 1.2
    wire("m2", (vss_column, 0.28), (vss_column, 20.72))
    for y in (0.28, 7.095, 20.72):
        via((vss_column, y), "m1", "m2")

    # STEERED SINK AND ITS DUMMIES
    for strip in ("dis_dummy_left", "dis_dummy_right"):
        via((at(strip, "VSS")[0], 0.28), "li", "m1")
        via((at(strip, "VSS", 1)[0], 20.72), "li", "m1")
    x, y = pad("dis_dummy_left", "DDIS1")
    li_box(0.6, 0.27, x + 0.085, y - 0.4)
    x, y = pad("dis_dummy_right", "DDIS2")
    li_box(3.2, y + 0.4, x + 0.085, 20.73)
    via(pad("dis", "Xdis"), "li", "m2")                          # VDIS
    x, y = at("dis", "VSS")
    li_box(x - 0.085, 0.27, x + 0.085, 1.145)
    li_box(x - 0.085, 0.975, 3.885, 1.145)
    li_box(3.715, 0.27, 3.885, 1.145)                            # to the VSS rail
    li_box(4.665, 0.27, 4.835, 2.435)                            # the left delay dummy's source

    # TAIL
    x, y = at("dis", "TAIL")
    li_box(x - 0.085, 19.6, x + 0.085, y)
    via((x, 19.7), "li", "m1")
    wire("m1", (x, 19.7), (3.7, 19.7), (3.7, 16.48))
    for strip in ("cas_vdd", "cas_store"):
        point = at(strip, "TAIL")
        via(point, "li", "m1")
        wire("m1", (3.7, point[1]), point)

    # CASCODE DUMMIES
    x, y = pad("cas_dummy_top", "DCAS2")
    left = at("cas_dummy_top", "VSS")[0]
    right = at("cas_dummy_top", "VSS", 1)[0]
    li_box(left - 0.085, y - 0.085, x, y + 0.085)
    li_box(left - 0.085, y - 0.085, left + 0.085, 20.8)
    li_box(right - 0.085, 19.2, right + 0.085, 20.8)
    x, y = pad("cas_dummy_bottom", "DCAS1")
    left = at("cas_dummy_bottom", "VSS")[0]
    right = at("cas_dummy_bottom", "VSS", 1)[0]
    li_box(left - 0.085, y - 0.085, right + 0.085, y + 0.085)
    li_box(left - 0.085, y - 0.085, left + 0.085, y + 0.4)
    li_box(right - 0.085, y - 0.085, right + 0.085, y + 0.4)
    via((left, 14.86), "li", "m1")
    via((right, 14.86), "li", "m1", li_pad=False)
    wire("m1", (vss_column, 14.86), (right, 14.86))
    via((vss_column, 14.86), "m1", "m2")
    # VSS shield between the PULSE and PULSE_B runs and the follower gate
    wire("m1", (right, 14.86), (9.8, 14.86), (9.8, 14.05), (11.9, 14.05))

    # CASCODE GATE DRIVERS
    gates = [pair("drive_p", "drive_n_store", "Xup_store", "Xdn_store"),
             pair("drive_p", "drive_n_store", "Xhold_store", "Xlock_store"),
             pair("drive_p", "drive_n_vdd", "Xhold_vdd", "Xlock_vdd"),
             pair("drive_p", "drive_n_vdd", "Xup_vdd", "Xdn_vdd")]
    pulse_b_x, gate_vdd_x, gate_store_x, pulse_x = gates
    for net in ("VCAS",):
        for which in range(3):
            x, y = at("drive_p", net, which)
            li_box(x - 0.085, 11.8, x + 0.085, 12.6)
    via((4.4, 12.595), "li", "m1")
    wire("m1", (4.4, 12.595), (COLUMN_LINES["VCAS"][0], 12.595))
    via((COLUMN_LINES["VCAS"][0], 12.595), "m1", "m2")
    for strip, net in (("drive_n_store", "VSS"), ("drive_n_vdd", "VSS")):
        x, y = at(strip, net)
        li_box(x - 0.085, 7.0, x + 0.085, y)
        via((x, 7.095), "li", "m1")
    # GATE_STORE
    x, y = at("drive_p", "GATE_STORE")
    via((x, 11.9), "li", "m1", li_pad=False)
    wire("m1", (x, 11.9), (x, 12.25), (gate_store_x, 12.25))
    canvas.box("m1", x - 0.145, 11.755, x + 0.145, 12.32)
    via((gate_store_x, 12.25), "m1", "m2")
    x, y = at("drive_n_store", "GATE_STORE")
    li_box(x - 0.085, 8.215, x + 0.085, 8.7)
    li_box(x - 0.085, 8.215, gate_store_x + 0.125, 8.385)
    via((gate_store_x, 8.3), "li", "m2")
    via((gate_store_x, pad("drive_n_vdd", "Xlock_vdd")[1]), "li", "m2")
    wire("m2", (gate_store_x, 8.3), (gate_store_x, pad("cas_store", "Xcas_store")[1]))
    via((gate_store_x, pad("cas_store", "Xcas_store")[1]), "li", "m2")
    # GATE_VDD
    x, y = at("drive_p", "GATE_VDD")
    via((x, 11.8), "li", "m1", li_pad=False)
    wire("m1", (x, 11.8), (5.6, 11.8), (5.6, 11.4), (gate_vdd_x, 11.4))
    via((gate_vdd_x, 11.4), "m1", "m2")
    x, y = at("drive_n_vdd", "GATE_VDD")
    via((x, y), "li", "m1")
    wire("m1", (x, y), (gate_vdd_x, y))
    via((gate_vdd_x, y), "m1", "m2")
    via((gate_vdd_x, pad("drive_n_store", "Xlock_store")[1]), "li", "m2")
    cas_vdd_pad = pad("cas_vdd", "Xcas_vdd")
    wire("m2", (gate_vdd_x, y), (gate_vdd_x, cas_vdd_pad[1]))
    via((gate_vdd_x, cas_vdd_pad[1]), "li", "m2")
    li_box(gate_vdd_x - 0.125, cas_vdd_pad[1] - 0.085, cas_vdd_pad[0], cas_vdd_pad[1] + 0.085)
    # PULSE and PULSE_B arrive from the one-shot above its p row
    via((pulse_b_x, pad("drive_p", "Xup_store")[1]), "li", "m2")
    wire("m2", (pulse_b_x, pad("drive_p", "Xup_store")[1]), (pulse_b_x, 13.7))
    via((pulse_x, pad("drive_p", "Xup_vdd")[1]), "li", "m2")
    wire("m2", (pulse_x, pad("drive_p", "Xup_vdd")[1]), (pulse_x, 13.25))

    # DELAY CURRENT SOURCE AND ITS DUMMIES
    for strip in ("pw", "pw_dummy_right"):
        x, y = at(strip, "VSS")
        li_box(x - 0.085, 0.27, x + 0.085, y)
    x, y = pad("pw_dummy_left", "DPW1")
    li_box(x - 0.085, 2.265, 4.835, y - 0.4)
    x, y = pad("pw_dummy_right", "DPW2")
    li_box(9.6, 2.265, x + 0.085, y - 0.4)
    for strip in ("pw_dummy_left", "pw_dummy_right"):
        x, y = at(strip, "VSS", 1)
        li_box(x - 0.085, y, x + 0.085, 7.2)
        if strip == "pw_dummy_right":
            via((x, 7.095), "li", "m1")
    x, y = pad("pw", "XMpw")
    via((x, y), "li", "m1")
    wire("m1", (x, y), (COLUMN_LINES["VPW"][0], y))
    via((COLUMN_LINES["VPW"][0], y), "m1", "m2")
    # starve, from the source's drain to the delay switch
    x, y = at("pw", "starve")
    via((8.3, y), "li", "m2")
    wire("m2", (8.3, y), (8.3, 7.6))
    via((8.3, 7.6), "m1", "m2")
    sx, sy = at("sw", "starve")
    via((sx, 7.75), "li", "m1", li_pad=False)
    wire("m1", (8.3, 7.6), (sx, 7.6), (sx, 7.75))
    # clear device beside the switch: starve joined in li, source down to the VSS rail
    cx, cy = at("clear", "starve")
    li_box(cx - 0.085, 7.6, sx + 0.085, 7.85)
    vx, vy = at("clear", "VSS")
    li_box(vx - 0.085, 7.0, vx + 0.085, vy)
    li_box(vx - 0.085, 7.0, 10.385, 7.19)

    # ONE-SHOT CHANNEL
    busy_x = pair("pre", "sw", "XMpre", "XMsw")
    timeout_x = pair("tb_p", "tb_n", "XMtb_p", "XMtb_n")
    hit_b_x = pair("latch_p", "latch_n", "XMbusy_pa", "XMbusy_na")
    pulse_n_x = pair("latch_p", "latch_n", "XMbusy_pb", "XMbusy_nb")
    timeout_b_x = pair("latch_p", "latch_n", "XMpn_pa", "XMpn_nb")
    busy_x2 = pair("latch_p", "latch_n", "XMpn_pb", "XMpn_na")
    pulse_q_x = pair("q_p", "ob_n", "XMob_p", "XMob_n")
    pulse_n_x2 = pair("q_p", "q_n", "XMq_p", "XMq_n")
    pulse_n_pass_x = pair("o_p", "o_n", "XMo_p", "XMo_n")
    n_pad = 8.705      # top of the n row's gate contacts
    p_pad = 10.595     # bottom of the p row's gate contacts

    def down(strip_n, net, which=0):
        """n-row source or drain up to metal 1 at its middle."""
        x, y = at(strip_n, net, which)
        via((x, y), "li", "m1", li_pad=False)
        return x, y

    def up(strip_p, net, which=0):
        x, y = at(strip_p, net, which)
        via((x, y), "li", "m1", li_pad=False)
        return x, y

    # VSS of the n row, VDD of the p row
    for strip, which in (("tb_n", 0), ("latch_n", 0), ("ob_n", 0), ("q_n", 0), ("o_n", 0)):
        x, y = at(strip, "VSS", which)
        li_box(x - 0.085, 7.0, x + 0.085, y)
    via((at("o_n", "VSS")[0], 7.095), "li", "m1")
    # The threshold load lies where the tap was, so these sources reach the rail
    # through their own vias or an li strip below the load.
    for strip in ("pre", "o_p"):
        x, y = at(strip, "VDD")
        li_box(x - 0.085, y, x + 0.085, 12.7)
    x, y = up("tb_p", "VDD")
    wire("m1", (x, y), (x, 12.705))
    vdd_strip = 12.45
    for strip, which in (("latch_p", 0), ("latch_p", 1), ("latch_p", 2), ("q_p", 0)):
        x, y = at(strip, "VDD", which)
        li_box(x - 0.085, y, x + 0.085, vdd_strip + 0.085)
    track(vdd_strip, at("latch_p", "VDD")[0], at("latch_p", "VDD", 2)[0])
    for x in (at("latch_p", "VDD")[0], at("q_p", "VDD")[0]):
        via((x, vdd_strip), "li", "m1")
        canvas.box("m1", x - 0.145, vdd_strip, x + 0.145, 12.705)
    x, y = at("thr_p", "VDD")
    via((x, 12.8), "li", "m1")
    x, y = at("thr_n", "VSS")
    li_box(x - 0.085, 7.0, x + 0.085, y)
    via((x, 7.095), "li", "m1")

    # delay, dropped to C_D on metal 4
    drop = (9.0, L2)
    x, y = pad("thr_n", "XMthr_n")
    track(L2, x, drop[0])
    li_box(drop[0] - 0.085, L2, drop[0] + 0.085, L3)
    track(L3, drop[0], 11.27)
    via(drop, "li", "m4")
    px, py = at("pre", "delay")
    via((px, L3), "li", "m1")
    via((px, 11.2), "li", "m1", li_pad=False)
    nx, ny = at("sw", "delay")
    via((nx, 8.0), "li", "m1", li_pad=False)
    wire("m1", (px, 11.2), (px, L3), (nx, L3), (nx, 8.0))
    wire("m4", drop, (drop[0], 8.6), (CD_BOX[0] + TOP_PLATE_INSET + 0.3, 8.6), width=0.3)

    # timeout
    # It runs on the bottom track, three tracks from hit_b. Near the trip the node
    # is held only by the two long devices, and hit_b rising beside it at the end
    # of a long injected event moved the trip.
    track(L1, 9.45, timeout_x)
    gate_tap(timeout_x, L1)
    canvas.box("poly", timeout_x - 0.165, n_pad - 0.1, timeout_x + 0.165, L1)
    x, y = at("thr_n", "timeout")
    via((x, y), "li", "m1")
    via((9.45, L1), "li", "m1")
    wire("m1", (x, y), (9.45, y), (9.45, L1))
    # the load's drain meets XMtb_p's gate, extended above its strip to a contact
    tb_x = strips["tb_p"].gate_centre("XMtb_p")
    tb_top = strips["tb_p"].edge(strips["tb_p"].width)
    canvas.box("poly", tb_x - 0.175, tb_top, tb_x + 0.175, 11.8)
    gate_tap(tb_x, 11.8)
    x, y = at("thr_p", "timeout")
    li_box(x - 0.085, 11.715, x + 0.085, y)
    li_box(x - 0.085, 11.715, tb_x, 11.885)
    gx, gy = pad("clear", "XMclear")
    li_box(gx - 0.085, gy, gx + 0.085, L1)

    # busy
    track(L2, busy_x, busy_x2)
    gate_tap(busy_x, L2)
    gate_tap(busy_x2, L2)
    x, y = down("latch_n", "busy")
    via((x, L2), "li", "m1")
    wire("m1", (x, y), (x, L2))
    x, y = up("latch_p", "busy")
    via((x, L2), "li", "m1")
    wire("m1", (x, y), (x, L2))
    busy_column = 12.6
    via((busy_column, L2), "li", "m2")

    # hit_b, from the input stage through the left of the channel
    hit_b_column = 10.22
    hit_b_rise = 9.85   # kept clear of the VDD column, which it would otherwise run beside
    via((hit_b_column, L5), "li", "m2")
    track(L5, hit_b_column, hit_b_x)
    li_box(hit_b_x - 0.085, L5, hit_b_x + 0.085, p_pad + 0.05)

    # timeout_b
    x1, y1 = down("tb_n", "timeout_b")
    x2, y2 = up("tb_p", "timeout_b")
    column = snap((x1 + x2) / 2)
    wire("m1", (x1, y1), (column, y1), (column, y2), (x2, y2))
    via((column + 0.315, L1), "li", "m1")
    canvas.box("m1", column - 0.07, L1 - 0.145, column + 0.315, L1 + 0.145)
    track(L1, column + 0.315, timeout_b_x)
    li_box(timeout_b_x - 0.085, n_pad - 0.05, timeout_b_x + 0.085, L1)

    # pulse_n
    latch_top = strips["latch_p"].edge(strips["latch_p"].width)
    leg_x = strips["latch_p"].gate_centre("XMbusy_pb")
    canvas.box("poly", leg_x - 0.175, latch_top, leg_x + 0.175, THR_ROW)
    track(L3, pulse_n_x, at("tg_p", "pulse_n")[0])
    gate_tap(pulse_n_x, L3)
    gate_tap(pulse_n_x2, L3)
    x1, y1 = down("latch_n", "pulse_n")
    x2, y2 = up("latch_p", "pulse_n")
    via((x1, L3), "li", "m1")
    via((x2, L3), "li", "m1")
    wire("m1", (x1, y1), (x1, L3))
    wire("m1", (x2, y2), (x2, L3))
    x1, y1 = down("tg_n", "pulse_n")
    x2, y2 = up("tg_p", "pulse_n")
    column = snap((x1 + x2) / 2)
    via((column, L3), "li", "m1")
    wire("m1", (x1, y1), (column, y1), (column, y2), (x2, y2))

    # pulse_q
    x1, y1 = down("q_n", "pulse_q")
    x2, y2 = up("q_p", "pulse_q")
    column = snap((x1 + x2) / 2)
    wire("m1", (x1, y1), (column, y1), (column, y2), (x2, y2))
    via((column, L1), "li", "m1")
    track(L1, pulse_q_x, column)
    li_box(pulse_q_x - 0.085, n_pad - 0.25, pulse_q_x + 0.085, L1)

    # pulse_n_pass
    x1, y1 = down("tg_n", "pulse_n_pass")
    x2, y2 = up("tg_p", "pulse_n_pass")
    column = snap((x1 + x2) / 2)
    wire("m1", (x1, y1), (column, y1), (column, y2), (x2, y2))
    via((column, L1), "li", "m1")
    track(L1, pulse_n_pass_x, column)
    li_box(pulse_n_pass_x - 0.085, n_pad - 0.25, pulse_n_pass_x + 0.085, L1)

    # PULSE_B and PULSE, west to the drivers above the p row
    x1, y1 = down("ob_n", "PULSE_B")
    x2, y2 = up("q_p", "PULSE_B")
    column = snap((x1 + x2) / 2)
    wire("m1", (x1, y1), (column, y1), (column, 12.2), (16.65, 12.2))
    wire("m1", (x2, y2), (column, y2))
    via((16.65, 12.2), "m1", "m2")
    wire("m2", (16.65, 12.2), (16.65, 13.7))
    via((16.65, 13.7), "m1", "m2")
    wire("m1", (16.65, 13.7), (pulse_b_x, 13.7))
    via((pulse_b_x, 13.7), "m1", "m2")
    x1, y1 = down("o_n", "PULSE")
    x2, y2 = at("o_p", "PULSE")
    via((x2, y2), "li", "m2")
    column = snap((x1 + x2) / 2)
    wire("m1", (x1, y1), (column, y1), (column, y2), (x2, y2))
    wire("m2", (x2, y2), (x2, 13.25))
    via((x2, 13.25), "m1", "m2")
    wire("m1", (x2, 13.25), (pulse_x, 13.25))
    via((pulse_x, 13.25), "m1", "m2")

    # pass gate: n gate on VDD, p gate on VSS
    x, y = pad("tg_n", "XMtg_n")
    via((x, y), "li", "m2")
    wire("m2", (x, y), (x, 12.1))
    via((x, 12.1), "m1", "m2")
    vx, vy = at("o_p", "VDD")
    via((vx, 12.1), "li", "m1")
    wire("m1", (x, 12.1), (vx, 12.1))
    x, y = pad("tg_p", "XMtg_p")
    li_box(x, y - 0.085, 21.475, y + 0.085)
    via((21.35, y), "li", "m2")
    wire("m2", (21.35, y), (21.35, 0.28))
    via((21.35, 0.28), "m1", "m2")

    # INPUT STAGE
    # DET
    x, y = at("clamp", "DET")
    via((x, 5.0), "li", "m1", li_pad=False)
    det_n_pad = pad("det_n", "XMdet_n")
    via(det_n_pad, "li", "m1")
    det_p_pads = pad("det_p", "XMdet_p"), pad("det_p", "XMdet_p", 1)
    li_box(det_p_pads[0][0] - 0.17, det_p_pads[0][1] - 0.085, det_p_pads[1][0] + 0.17, det_p_pads[0][1] + 0.085)
    det_p_x = snap((det_p_pads[0][0] + det_p_pads[1][0]) / 2)
    via((det_p_x, det_p_pads[0][1]), "li", "m1")
    rx, ry = at("rest_sh_p", "DET")
    via((rx, 3.235), "li", "m1", li_pad=False)
    wire("m1", (x, 5.0), (x, 3.6), (det_p_x, 3.6), (det_p_x, det_p_pads[0][1]))
    wire("m1", det_n_pad, (det_n_pad[0], 3.6), (x, 3.6))
    wire("m1", (rx, 3.235), (rx, 3.6), width=0.29)

    # hit
    hx, hy = at("det_n", "hit")
    via((hx, 2.4), "li", "m1", li_pad=False)
    sh_p_pad = pad("rest_sh_p", "XMsh_p")
    sh_n_pad = pad("sh_n", "XMsh_n")
    via(sh_p_pad, "li", "m1")
    via(sh_n_pad, "li", "m1")
    wire("m1", (hx, 2.4), (sh_p_pad[0], 2.4), sh_p_pad)
    wire("m1", (sh_n_pad[0], 2.4), sh_n_pad)
    left, right = at("det_p", "hit")[0], at("det_p", "hit", 1)[0]
    hit_column = 13.1
    li_box(left - 0.085, 6.4, left + 0.085, 6.75)
    li_box(right - 0.085, 6.4, right + 0.085, 6.75)
    li_box(left - 0.085, 6.58, hit_column + 0.175, 6.75)
    via((hit_column, 6.62), "li", "m2")
    wire("m2", (hit_column, 6.62), (hit_column, 2.4))
    via((hit_column, 2.4), "m1", "m2")

    # hit_b
    x, y = at("rest_sh_p", "hit_b")
    via((x, y), "li", "m1", li_pad=False)
    wire("m1", (x, y), (hit_b_rise, y), width=0.29)
    via((hit_b_rise, y), "m1", "m2")
    x, y = at("sh_n", "hit_b")
    via((x, y), "li", "m1", li_pad=False)
    wire("m1", (x, y), (hit_b_rise, y))
    via((hit_b_rise, y), "m1", "m2")
    wire("m2", (hit_b_rise, y), (hit_b_rise, L4 - 0.1), (hit_b_column, L4 - 0.1), (hit_b_column, L5))

    # busy, down to the restorer
    rest_pad = pad("rest_sh_p", "XMrest")
    li_box(rest_pad[0] - 0.175, rest_pad[1], rest_pad[0] + 0.175, 2.78)
    via((rest_pad[0], 2.78), "li", "m1")
    wire("m1", (rest_pad[0], 2.78), (busy_column, 2.78))
    via((busy_column, 2.78), "m1", "m2")
    wire("m2", (busy_column, 2.78), (busy_column, L2))

    # VDD of the input stage, and the clamp gate
    x, y = at("rest_sh_p", "VDD")
    via((x, y), "li", "m1", li_pad=False)
    vx, vy = at("det_p", "VDD")
    via((vx, vy), "li", "m1", li_pad=False)
    vdd_column = 10.62
    wire("m1", (x, y), (x, vy), (vdd_column, vy))
    wire("m1", (x, vy), (vx, vy))
    via((vdd_column, vy), "m1", "m2")
    via((vdd_column, 6.105), "li", "m2")
    wire("m2", (vdd_column, 0.0), (vdd_column, CELL_HEIGHT))      # crosses the cell, like the bias columns
    via((vdd_column, 12.705), "m1", "m2")
    x, y = pad("clamp", "XMcl")
    via((x, y), "li", "m1")
    wire("m1", (x, y), (15.5, y))
    via((15.5, y), "m1", "m2")
    wire("m2", (15.5, y), (15.5, 12.705))
    via((15.5, 12.705), "m1", "m2")

    # SPAD, INJ, VQ, VQB
    spad_y = 5.8
    for strip in ("clamp", "inj", "quench"):
        x, y = at(strip, "SPAD")
        via((x, spad_y), "li", "m1", li_pad=False)
    wire("m1", (at("clamp", "SPAD")[0], spad_y), (at("quench", "SPAD")[0], spad_y))
    first, second = pad("inj", "XMinj"), pad("inj", "XMinj", 1)
    li_box(first[0], first[1] - 0.085, second[0], first[1] + 0.085)
    via(first, "li", "m2")
    wire("m2", first, (first[0], ROW_LINES["INJ"][1]))
    via((first[0], ROW_LINES["INJ"][1]), "m2", "m3")
    for which in (0, 1):
        x, y = at("inj", "VSS", which)
        li_box(x - 0.085, 0.27, x + 0.085, y)
    x, y = at("det_n", "VSS")
    li_box(x - 0.085, 0.27, x + 0.085, y)
    x, y = at("sh_n", "VSS")
    li_box(x - 0.085, 0.27, x + 0.085, y)
    vq_y = 2.2
    for which in (0, 1):
        x, y = at("quench", "VQ", which)
        via((x, vq_y), "li", "m1", li_pad=False)
    via((21.345, vq_y), "li", "m1", li_pad=False)
    wire("m1", (COLUMN_LINES["VQ"][0], vq_y), (21.345, vq_y))
    via((COLUMN_LINES["VQ"][0], vq_y), "m1", "m2")
    first, second = pad("quench", "XMq"), pad("quench", "XMq", 1)
    li_box(first[0], first[1] - 0.085, second[0], first[1] + 0.085)
    via((COLUMN_LINES["VQB"][0], first[1]), "li", "m2")

    # STORAGE NODE
    # STORE joins the cascode drain, the reset drain and the follower gate on metal 1
    # and metal 2, and rises to the C_S top plate beside the plate's VSS extension.
    store_y = at("cas_store", "STORE")[1]
    store_column = 10.2
    via(at("cas_store", "STORE"), "li", "m1", li_pad=False)
    via(at("rst", "STORE"), "li", "m1", li_pad=False)
    wire("m1", at("cas_store", "STORE"), (store_column, store_y))
    via((store_column, store_y), "m1", "m2")
    sf_pad = pad("sf", "Xsf")
    wire("m2", (store_column, store_y), (store_column, sf_pad[1]))
    via((store_column, sf_pad[1]), "m1", "m2")
    via(sf_pad, "li", "m1")
    wire("m1", (store_column, sf_pad[1]), sf_pad)
    store_drop = (store_column, 17.4)
    canvas.via(store_drop[0], store_drop[1], "m2", "m4")
    wire("m4", store_drop, (CS_BOX[0] + 0.3, store_drop[1]), width=0.5)
    canvas.box("m3", 10.75, 16.9, CS_BOX[0] - PLATE_ENCLOSURE + 0.01, 17.9)

    # RST_N, and VDD of the reset device, cascode and follower
    x, y = pad("rst", "Xrst")
    via((x, y), "li", "m2")
    wire("m2", (x, y), (x, ROW_LINES["RST_N"][1]))
    via((x, ROW_LINES["RST_N"][1]), "m1", "m2")
    x, y = at("rst", "VDD")
    li_box(x - 0.085, 15.745, x + 0.085, y)
    via((9.6, 15.745), "li", "m1")
    wire("m1", (9.6, 15.745), (vdd_column, 15.745))
    via((vdd_column, 15.745), "m1", "m2")
    x, y = at("sf", "VDD")
    via((x, 15.0), "li", "m1", li_pad=False)
    wire("m1", (x, 15.0), (vdd_column, 15.0), width=0.29)
    via((vdd_column, 15.0), "m1", "m2")
    x, y = at("cas_vdd", "VDD")
    li_box(x - 0.085, y, x + 0.085, 18.95)
    via((x, 18.85), "li", "m1", li_pad=False)
    wire("m1", (x, 18.85), (vdd_column, 18.85))
    via((vdd_column, 18.85), "m1", "m2")

    # FOLLOWER
    # The select switch lies across the top of the cell with COL on its inner
    # region. The follower's source joins its two outer regions on metal 1.
    outer = [at("sel", "FSOURCE", k) for k in range(2)]
    join_x = 12.6
    for _, y in outer:
        via((join_x, y), "li", "m1", li_pad=False)
    sx, _ = at("sf", "FSOURCE")
    via((sx, 17.7), "li", "m1", li_pad=False)
    wire("m1", (sx, 17.7), (join_x, 17.7), (join_x, outer[1][1]))
    _, col_y = at("sel", "COL")
    via((COLUMN_LINES["COL"][0], col_y), "li", "m2", li_pad=False)
    first, last = pad("sel", "Xsel"), pad("sel", "Xsel", TABLE["Xsel"][4] - 1)
    li_box(first[0] - 0.085, first[1], first[0] + 0.085, last[1])
    via(first, "li", "m2")
    wire("m2", first, (first[0], ROW_LINES["SEL"][1]))
    via((first[0], ROW_LINES["SEL"][1]), "m2", "m3")

    # PLATE TIES AND SHIELD
    # The plate reaches the top VSS rail, and a metal 4 strip on VSS lies over
    # the gap between C_S and C_D.
    for x in (13.3, 15.0, 20.7):
        canvas.via(x, 20.72, "m1", "m3")
    shield_y = snap((CD_BOX[3] + CS_BOX[1]) / 2)
    wire("m4", (9.8, shield_y), (CD_BOX[2], shield_y), width=0.34)
    for x in (CD_BOX[0] + 0.6, (CD_BOX[0] + CD_BOX[2]) / 2, CD_BOX[2] - 0.6):
        canvas.centred("via3", snap(x), shield_y, 0.2, 0.2)

    # PORTS
    canvas.pin("m1", 0.0, 0.13, 0.5, 0.43, "VSS")
    canvas.pin("m2", vdd_column - 0.07, 0.0, vdd_column + 0.07, 0.5, "VDD")
    for net in ("INJ", "SEL", "RST_N"):
        layer, y, width = ROW_LINES[net]
        canvas.pin(layer, 0.0, y - width / 2, 0.5, y + width / 2, net)
    canvas.pin("m1", 17.6, spad_y - 0.07, 18.2, spad_y + 0.07, "SPAD")
    for net in ("VDIS", "VCAS", "VPW", "COL", "VQB", "VQ"):
        x, width = COLUMN_LINES[net]
        canvas.pin("m2", x - width / 2, 0.0, x + width / 2, 0.5, net)
    canvas.label("m1", 8.0, store_y, "STORE")
    canvas.label("m1", 12.0, 13.25, "PULSE")


def main():
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    target = os.path.join(root, "build", "gds", "pixel.gds")
    os.makedirs(os.path.dirname(target), exist_ok=True)
    canvas, _ = build()
    canvas.write(target)
    print(f"wrote {target}")
    array = os.path.join(os.path.dirname(target), "array.gds")
    canvas.write_array(array, 2, 2)
    print(f"wrote {array}")


if __name__ == "__main__":
    main()
