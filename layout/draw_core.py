# schtill core layout

import os
import sys

import pya

# Load the kit's PCell library when run outside the KLayout application
if pya.Library.library_by_name("SG13_dev", "sg13g2") is None:
    KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
    sys.path += [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]
    import sg13g2_pycell_lib  # noqa: F401

# Device sizes as in the schematics: PCell, total width, length, fingers drawn, PCells it is split into
SIZES = {
    # schtill_comp, drawn in 1 pF units of 25.8 um
    "comp.xcm": ("cmim", "51.6u", "51.6u", 1, 4),
    "comp.xcn1": ("cmim", "44.7u", "44.7u", 1, 3),
    "comp.xcn1b": ("cmim", "57.7u", "57.7u", 1, 5),
    "comp.xcfn": ("cmim", "36.5u", "36.5u", 1, 2),
    "comp.xcfp": ("cmim", "36.5u", "36.5u", 1, 2),
    "comp.xcc": ("cmim", "81.6u", "81.6u", 1, 10),
    "comp.xcsc": ("cmim", "25.8u", "25.8u", 1, 1),
    # schtill_ccfb
    "ccfb.xbn": ("pmosHV", "8u", "2u", 1, 1),
    "ccfb.xn1": ("nmosHV", "10u", "0.45u", 1, 1),
    "ccfb.xn2": ("nmosHV", "10u", "0.45u", 1, 1),
    "ccfb.xbp": ("nmosHV", "4u", "2u", 1, 1),
    "ccfb.xp1": ("pmosHV", "10u", "0.45u", 1, 1),
    "ccfb.xp2": ("pmosHV", "10u", "0.45u", 1, 1),
    "ccfb.xcd": ("nmosHV", "1u", "1u", 1, 1),
    "ccfb.xcm": ("nmosHV", "10u", "1u", 2, 1),
    "ccfb.xcp": ("pmosHV", "10u", "0.45u", 2, 1),
    "ccfb.xcl": ("pmosHV", "10u", "0.45u", 2, 1),
    "ccfb.rf": ("rppd", "0.5u", "197u", 10, 1),  # ten straight pieces in series, about as tall as the devices
    "ccfb.xsdp": ("pmosHV", "0.5u", "20u", 1, 1),
    "ccfb.xsdn": ("nmosHV", "2u", "2u", 1, 1),
    "ccfb.xsip": ("pmosHV", "0.5u", "0.5u", 1, 1),
    "ccfb.xsin": ("nmosHV", "0.5u", "0.5u", 1, 1),
    "ccfb.xhn": ("nmosHV", "0.5u", "0.5u", 1, 1),
    "ccfb.xhp": ("pmosHV", "0.5u", "0.5u", 1, 1),
    "ccfb.xhc": ("nmosHV", "0.5u", "0.5u", 1, 1),
    "ccfb.xhm": ("pmosHV", "0.5u", "0.5u", 1, 1),
    # schtill_pass
    "pass.xpass": ("pmosHV", "1800u", "0.45u", 180, 2),  # two halves around the sense device
    "pass.xsense": ("pmosHV", "3u", "0.45u", 1, 1),
    # schtill_ea
    "ea.xsd": ("nmosHV", "16u", "1u", 8, 1),
    "ea.xtrk": ("nmosHV", "4u", "1u", 2, 1),
    "ea.xtrx": ("nmosHV", "2u", "1u", 1, 1),
    "ea.xtr1": ("nmosHV", "2u", "1u", 1, 1),
    "ea.xtail": ("nmosHV", "2u", "4u", 1, 1),
    "ea.xinp": ("nmosHV", "20u", "2u", 4, 2),
    "ea.xinn": ("nmosHV", "20u", "2u", 4, 2),
    "ea.xldx": ("pmosHV", "40u", "8u", 4, 2),
    "ea.xld1": ("pmosHV", "40u", "8u", 4, 2),
    "ea.xbx": ("nmosHV", "32u", "8u", 4, 2),
    "ea.xb1": ("nmosHV", "32u", "8u", 4, 2),
    "ea.xcs": ("pmosHV", "48u", "2u", 4, 1),
    "ea.xsink": ("nmosHV", "40u", "2u", 4, 1),
    "ea.xrep1": ("pmosHV", "4u", "2u", 1, 1),
    "ea.xrep2": ("pmosHV", "4u", "2u", 1, 1),
    "ea.xrepb": ("nmosHV", "1u", "2u", 1, 1),
    "ea.xclamp": ("pmosHV", "4u", "2u", 1, 1),
    "ea.xshp": ("pmosHV", "1u", "0.45u", 1, 1),
    "ea.xshn": ("nmosHV", "1u", "0.45u", 1, 1),
    "ea.xpull": ("pmosHV", "4u", "0.45u", 1, 1),
    "ea.xcsw": ("nmosHV", "20u", "0.5u", 2, 1),
    "ea.xrsw": ("rppd", "0.5u", "380u", 16, 1),  # sixteen straight pieces in series
    "ea.xswp": ("pmosHV", "5u", "8u", 1, 1),
    "ea.xswn": ("nmosHV", "4u", "1u", 2, 1),
    "ea.xswd": ("nmosHV", "0.5u", "0.5u", 1, 1),
    "ea.xhx": ("pmosHV", "0.5u", "0.5u", 1, 1),
    "ea.xh1": ("pmosHV", "0.5u", "0.5u", 1, 1),
    "ea.xht": ("pmosHV", "0.5u", "0.5u", 1, 1),
    "ea.xhr1": ("pmosHV", "0.5u", "0.5u", 1, 1),
    "ea.xhr2": ("pmosHV", "0.5u", "0.5u", 1, 1),
    "ea.xhs": ("nmosHV", "0.5u", "0.5u", 1, 1),
}

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0), "tgo": (44, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0),
    "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0),
}
LABEL = 25

CAP_UNIT = 25.8
CAP_COLUMNS = 8
GRID = 0.005
VIA = 0.19
VIA_SPACE = 0.22
TRACK_PITCH = 0.8
DEVICE_GAP = 2.5
TAP_Y = -2.6
COLUMN_SPACE = 0.3
ROW_GAP = 3.0


def microns(value):
    return float(value.rstrip("u"))


def piece(key):
    pcell, width, length, fingers, pieces = SIZES[key]
    if fingers % pieces:
        raise ValueError(f"{key}: {fingers} fingers do not split into {pieces} PCells")
    finger = microns(width) / fingers
    drawn = round(finger / 0.01) * 0.01

    # Round each finger to the 10 nm grid and say so, because LVS allows only 1% on the width
    if abs(drawn - finger) > 1e-6:
        print(f"note: {key} finger {finger:.4f} um is drawn as {drawn:.2f} um", flush=True)
    return pcell, f"{round(drawn * fingers / pieces, 3)}u", length, fingers // pieces


class Drawing:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.library = pya.Library.library_by_name("SG13_dev", "sg13g2")
        self.terminals = []
        self.labels = {}

    def box(self, layer, x0, y0, x1, y1):
        x0, y0, x1, y1 = (round(value / GRID) * GRID for value in (x0, y0, x1, y1))
        box = pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(box)

    def label(self, layer, text, x, y):
        self.labels.setdefault(text, (layer, x, y))

    # Port labels in the order of the schematic's .subckt line
    def place_labels(self, ports):
        for net in ports:
            if net not in self.labels:
                raise RuntimeError(f"{self.cell.name}: port {net} is not drawn")
            layer, x, y = self.labels[net]
            self.cell.shapes(self.layout.layer(LAYERS[layer][0], LABEL)).insert(pya.DText(net, x, y))

    def pcell(self, name, x, y, **params):
        declaration = self.library.layout().pcell_id(name)
        variant = self.layout.cell(self.layout.add_pcell_variant(self.library, declaration, params))
        self.cell.insert(pya.DCellInstArray(variant.cell_index(), pya.DTrans(x, y)))
        shapes = {}
        for key in ("activ", "poly", "m1"):
            index = self.layout.find_layer(*LAYERS[key])
            found = [] if index is None else list(variant.shapes(index).each())
            shapes[key] = [shape.dbox.moved(x, y) for shape in found]
        pins = self.layout.find_layer(8, 2)
        shapes["pins"] = [shape.dbox.moved(x, y) for shape in variant.shapes(pins).each()] if pins is not None else []
        shapes["bbox"] = variant.dbbox().moved(x, y)
        return shapes

    # Via arrays and stacks
    def vias(self, layer, x, y, width, height):
        columns = max(1, int((width - 0.1 + VIA_SPACE) // (VIA + VIA_SPACE)))
        rows = max(1, int((height - 0.1 + VIA_SPACE) // (VIA + VIA_SPACE)))
        pitch = VIA + VIA_SPACE
        for i in range(columns):
            for j in range(rows):
                cx = x + (i - (columns - 1) / 2) * pitch
                cy = y + (j - (rows - 1) / 2) * pitch
                self.box(layer, cx - VIA / 2, cy - VIA / 2, cx + VIA / 2, cy + VIA / 2)

    def stack(self, x, y, bottom, top, size=0.4):
        self.box(f"m{bottom}", x - size / 2, y - size / 2, x + size / 2, y + size / 2)
        for level in range(bottom, top):
            self.vias(f"via{level}", x, y, size, size)
            self.box(f"m{level + 1}", x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def terminal(self, net, x, y, layer, width=0.4):
        width = max(0.4, width)
        self.stack(x, y, layer, 4, width)
        self.terminals.append((net, x, y, width))

    # Transistor with its gate strap, source bus and drain bus
    def mos(self, key, drain, gate, source, x, bus=0.3, every=0):
        pcell, width, length, fingers = piece(key)
        shapes = self.pcell(pcell, x, 0, w=width, l=length, ng=fingers)
        stripes = sorted(box.center().x for box in shapes["m1"])
        gates = sorted(shapes["poly"], key=lambda box: box.left)
        top = max(box.top for box in shapes["activ"])
        left, right = gates[0].left, gates[-1].right

        # Strap the gates above the channel
        self.box("poly", left, top + 0.18, right, top + 0.70)
        for box in gates:
            self.box("cont", box.center().x - 0.08, top + 0.40, box.center().x + 0.08, top + 0.56)
        self.box("m1", left, top + 0.33, right, top + 0.63)

        # Join the sources below
        sources, drains = stripes[0::2], stripes[1::2]
        for sx in sources:
            self.box("m1", sx - 0.08, -0.45, sx + 0.08, 0)
        self.box("m1", sources[0] - 0.9, -0.45 - bus, sources[-1] + 0.08, -0.45)

        # Join the drains on Metal2
        mid = top / 2
        for dx in drains:
            self.box("m1", dx - 0.145, mid - 0.145, dx + 0.145, mid + 0.145)
            self.vias("via1", dx, mid, VIA, VIA)
        size = max(0.3, bus)
        outlet = drains[-1] + 0.75 + size / 2
        self.box("m2", drains[0] - 0.2, mid - bus / 2, outlet + size / 2, mid + bus / 2)

        # Bring each terminal out
        self.terminal(source, sources[0] - 0.45 - size / 2, -0.45 - bus / 2, 1, size)
        self.terminal(drain, outlet, mid, 2, size)
        if not every:
            self.terminal(gate, (left + right) / 2, top + 0.48, 1)
            return shapes["bbox"], stripes[-1] + 0.08

        # Give a wide device a column of each net every few fingers
        period = 2 * every
        for start in range(0, len(stripes) - every - 1, period):
            if start:
                self.terminal(source, stripes[start], -0.45 - bus / 2, 1, size)
            self.terminal(gate, stripes[start + every // 2] + 0.415, top + 0.48, 1)
            self.terminal(drain, stripes[start + every + 1], mid, 2, size)
        return shapes["bbox"], stripes[-1] + 0.08

    # Poly resistor in straight pieces joined end to end
    def rppd(self, key, first, second, x):
        _, width, length, pieces, _ = SIZES[key]
        segment = f"{round(microns(length) / pieces, 3)}u"
        ends = []
        for n in range(pieces):
            shapes = self.pcell("rppd", x + 1.6 * n, 0, w=width, l=segment)
            ends.append(sorted(shapes["pins"], key=lambda box: box.bottom))
        for n in range(pieces - 1):
            side = -1 if n % 2 == 0 else 0
            self.box("m1", ends[n][side].left, ends[n][side].bottom, ends[n + 1][side].right, ends[n + 1][side].top)
        first_end = ends[0][0]
        last_end = ends[-1][0 if pieces % 2 == 0 else -1]
        self.terminal(first, first_end.center().x, first_end.center().y, 1)
        self.terminal(second, last_end.center().x, last_end.center().y, 1)
        return pya.DBox(x - 0.2, first_end.bottom, x + 1.6 * (pieces - 1) + 0.7, ends[0][-1].top)

    # Tap strip under a group of devices
    def tap(self, kind, net, box):
        self.pcell(kind, box.left, box.bottom, w=f"{round(box.width(), 2)}u", l=f"{round(box.height(), 2)}u")
        self.terminal(net, box.left + 0.5, box.center().y, 1)

    # Substrate tie ring of p+ active
    def ring(self, outer, width):
        inner = outer.enlarged(-width, -width)
        sides = [
            pya.DBox(outer.left, outer.bottom, outer.right, inner.bottom),
            pya.DBox(outer.left, inner.top, outer.right, outer.top),
            pya.DBox(outer.left, inner.bottom, inner.left, inner.top),
            pya.DBox(inner.right, inner.bottom, outer.right, inner.top),
        ]
        for side in sides:
            self.box("activ", side.left, side.bottom, side.right, side.top)
            self.box("psd", side.left - 0.03, side.bottom - 0.03, side.right + 0.03, side.top + 0.03)
            self.box("m1", side.left, side.bottom, side.right, side.top)
        for side in sides:
            inside = side.enlarged(-0.2, -0.2)
            if side.height() < outer.height():
                inside = pya.DBox(inside.left, inside.bottom + 0.1, inside.right, inside.top - 0.1)
            columns = max(1, int((inside.width() + 0.2) // 0.36))
            rows = max(1, int((inside.height() + 0.2) // 0.36))
            for i in range(columns):
                for j in range(rows):
                    cx = inside.left + 0.08 + round(i * (inside.width() - 0.16) / max(1, columns - 1) / GRID) * GRID
                    cy = inside.bottom + 0.08 + round(j * (inside.height() - 0.16) / max(1, rows - 1) / GRID) * GRID
                    self.box("cont", cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)

    # Nets to Metal3 tracks above the devices, through Metal4 columns
    def route(self, ports, widths=None, order=None):
        widths = widths or {}
        nets = order or list(dict.fromkeys(net for net, *_ in self.terminals))
        floor = self.cell.dbbox().top + 2.0
        track = {}
        y = floor
        for net in nets:
            width = widths.get(net, 0.36)
            y += width / 2
            track[net] = (y, width)
            y += width / 2 + TRACK_PITCH - 0.36

        self.check_columns()
        for net, x, y0, width in self.terminals:
            ty, tw = track[net]
            self.box("m4", x - width / 2, y0 - 0.2, x + width / 2, ty + tw / 2)
            self.vias("via3", x, ty, width, tw)

        boxes = {}
        for net in nets:
            ty, tw = track[net]
            xs = [x for name, x, *_ in self.terminals if name == net]
            wide = max(w for name, _, _, w in self.terminals if name == net)
            x0, x1 = min(xs) - wide / 2, max(max(xs) + wide / 2, min(xs) + 2.0)
            self.box("m3", x0, ty - tw / 2, x1, ty + tw / 2)
            boxes[net] = pya.DBox(x0, ty - tw / 2, x1, ty + tw / 2)
            if net in ports:
                self.label("m3", net, (x0 + x1) / 2, ty)
        return boxes

    def check_columns(self):
        columns = sorted((x - w / 2, x + w / 2, net) for net, x, _, w in self.terminals)
        for (a0, a1, net_a), (b0, b1, net_b) in zip(columns, columns[1:]):
            if b0 - a1 < COLUMN_SPACE and not (net_a == net_b and b0 <= a1):
                raise RuntimeError(f"{self.cell.name}: columns of {net_a} and {net_b} are {b0 - a1:.3f} um apart")


def draw_row(drawing, groups, x=0.0):
    oxide = []
    for kind, devices in groups:
        start, boxes = x, []
        for device in devices:
            if kind == "r":
                box = drawing.rppd(*device, x + 2.0)
                x = box.right + 2.0
                continue
            key, drain, gate, source, *count = device
            for _ in range(count[0] if count else SIZES[key][4]):
                box, right = drawing.mos(key, drain, gate, source, x + 1.5)
                boxes.append(box)
                x = right + DEVICE_GAP
        if kind in "pn":
            tap = pya.DBox(start - 0.5, TAP_Y, x - 1.0, TAP_Y + 1.0)
            drawing.tap("ntap1" if kind == "p" else "ptap1", "VIN" if kind == "p" else "GND", tap)
            area = pya.DBox(tap.left - 1.0, tap.bottom - 1.0, tap.right + 1.0, max(box.top for box in boxes) + 0.5)
            oxide.append(area)
            if kind == "p":
                drawing.box("nwell", area.left, area.bottom, area.right, area.top)
        x += 3.0

    # One thick-oxide area over every transistor of the row
    if oxide:
        drawing.box("tgo", min(box.left for box in oxide), min(box.bottom for box in oxide),
                    max(box.right for box in oxide), max(box.top for box in oxide))
    return x


def draw_comp(layout):
    drawing = Drawing(layout, "schtill_comp")
    capacitors = [("comp.xcm", "X", "VOUT"), ("comp.xcc", "G", "VOUT"), ("comp.xcfn", "IN_N", "VOUT"),
                  ("comp.xcfp", "IN_P", "VOUT"), ("comp.xcsc", "IN_C", "VOUT"), ("comp.xcn1", "N1", "GND"),
                  ("comp.xcn1b", "N1S", "VIN")]

    # Check that each capacitor is a whole number of units
    units = []
    for key, plus, minus in capacitors:
        _, width, length, _, count = SIZES[key]
        area = microns(width) * microns(length)
        if abs(count * CAP_UNIT ** 2 / area - 1) > 0.005:
            raise ValueError(f"{key}: {count} units differ from {area:.0f} um2, the nearest is "
                             f"{round(area / CAP_UNIT ** 2)} units")
        units += [(plus, minus)] * count

    # Place units back and forth along the rows, so that the next unit is always a neighbour
    side = CAP_UNIT
    pitch = side + 4.2
    unit = f"{side}u"
    places = []
    for index, (plus, minus) in enumerate(units):
        row, column = divmod(index, CAP_COLUMNS)
        if row % 2:
            column = CAP_COLUMNS - 1 - column
        x, y = column * pitch, -row * pitch
        drawing.pcell("cmim", x, y, w=unit, l=unit)
        places.append((x, y))

        # Join like plates to the previous unit, top plates on TopMetal1 and bottom plates on Metal5
        if index:
            last_plus, last_minus = units[index - 1]
            px, py = places[index - 1]
            left, bottom = min(x, px) + side / 2, min(y, py) + side / 2
            right, top = max(x, px) + side / 2, max(y, py) + side / 2
            if last_minus == minus:
                drawing.box("m5", left - 3, bottom - 3, right + 3, top + 3)
            if last_plus == plus:
                drawing.box("tm1", left - 3, bottom - 3, right + 3, top + 3)

        # Label the first unit of each net
        if not index or units[index - 1][0] != plus:
            drawing.label("tm1", plus, x + side / 2, y + side / 2)
        if not index or units[index - 1][1] != minus:
            drawing.label("m5", minus, x + 1.0, y + 1.0)
    return drawing


def draw_ccfb(layout):
    drawing = Drawing(layout, "schtill_ccfb")
    draw_row(drawing, [  # dn and dp (100 kOhm nodes) gathered round the resistors, for short tracks
        ("p", [("ccfb.xcp", "cm", "cm", "VIN"), ("ccfb.xcl", "G", "cm", "VIN"), ("ccfb.xhm", "cm", "sdb", "VIN"),
               ("ccfb.xsip", "sdb", "sd", "VIN"), ("ccfb.xsdp", "sd", "NB", "PB"), ("ccfb.xhp", "dp", "sdb", "VIN"),
               ("ccfb.xp2", "G", "dp", "VIN"), ("ccfb.xp1", "dp", "IN_P", "VIN"), ("ccfb.xbn", "dn", "PB", "VIN")]),
        ("r", [("ccfb.rf", "dp", "IN_P"), ("ccfb.rf", "IN_N", "dn")]),
        ("n", [("ccfb.xn1", "dn", "IN_N", "GND"), ("ccfb.xn2", "G", "dn", "GND"), ("ccfb.xhn", "dn", "sd", "GND"),
               ("ccfb.xbp", "dp", "NB", "GND"), ("ccfb.xsdn", "sd", "NB", "GND"), ("ccfb.xsin", "sdb", "sd", "GND"),
               ("ccfb.xhc", "IN_C", "sd", "GND"), ("ccfb.xcd", "IN_C", "IN_C", "GND"), ("ccfb.xcm", "cm", "IN_C", "GND")]),
    ])
    drawing.route(["VIN", "GND", "IN_N", "IN_P", "IN_C", "G", "NB", "PB"])
    return drawing


def draw_pass(layout):
    drawing = Drawing(layout, "schtill_pass")
    bus = 1.5

    # Sense device between the two halves of the pass device
    first, right = drawing.mos("pass.xpass", "VPT", "G", "VIN", 0.0, bus, every=10)
    sense, right = drawing.mos("pass.xsense", "ISNS", "G", "VIN", right + 4.0)
    second, right = drawing.mos("pass.xpass", "VPT", "G", "VIN", right + 4.0, bus, every=10)

    # Well, its tap and the thick oxide
    tap = pya.DBox(first.left, -0.45 - bus - 2.0, second.right, -0.45 - bus - 1.0)
    drawing.tap("ntap1", "VIN", tap)
    well = pya.DBox(tap.left - 1.0, tap.bottom - 1.0, tap.right + 1.0, first.top + 0.5)
    drawing.box("nwell", well.left, well.bottom, well.right, well.top)
    drawing.box("tgo", well.left, well.bottom, well.right, well.top)

    # Substrate tie ring around the well
    drawing.ring(well.enlarged(2.0, 2.0), 1.0)

    drawing.route(["VIN", "G", "VPT", "ISNS"], widths={"VIN": 3.0, "VPT": 3.0})
    return drawing


def centroid(first, second, rail):
    key = first[0]
    units = []
    for unit in range(SIZES[key][4]):
        pair = [first, second] if unit % 2 == 0 else [second, first]
        units += [(*device, 1) for device in pair]

    # Close each end with a dummy unit tied to the rail
    dummy = (key, rail, rail, rail, 1)
    return [dummy, *units, dummy]


def draw_ea(layout):
    drawing = Drawing(layout, "schtill_ea")
    ports = ["VIN", "GND", "INP", "INN", "X", "N1", "N1S", "G", "NB", "SHDN", "ISNS"]

    # PMOS row with its tracks above
    upper = Drawing(layout, "schtill_ea_pmos")
    draw_row(upper, [
        ("p", [*centroid(("ea.xldx", "X", "X", "VIN"), ("ea.xld1", "N1", "X", "VIN"), "VIN"),
               ("ea.xcs", "G", "N1", "VIN"), ("ea.xrep1", "r1", "r1", "VIN"), ("ea.xrep2", "r2", "r2", "r1"),
               ("ea.xclamp", "GND", "r2", "N1"), ("ea.xshp", "shdnb", "SHDN", "VIN"), ("ea.xpull", "G", "shdnb", "VIN"),
               ("ea.xswp", "sw", "X", "VIN"), ("ea.xhx", "X", "shdnb", "VIN"), ("ea.xh1", "N1", "shdnb", "VIN"),
               ("ea.xht", "tail", "shdnb", "VIN"), ("ea.xhr1", "r1", "shdnb", "VIN"),
               ("ea.xhr2", "r2", "shdnb", "VIN")]),
    ])
    upper_tracks = upper.route([])
    drawing.cell.insert(pya.DCellInstArray(upper.cell.cell_index(), pya.DTrans()))

    # NMOS row mirrored below, so that its tracks lie at the bottom
    lower = Drawing(layout, "schtill_ea_nmos")
    draw_row(lower, [
        ("n", [*centroid(("ea.xinp", "X", "INP", "tail"), ("ea.xinn", "N1", "INN", "tail"), "GND"),
               *centroid(("ea.xbx", "X", "NB", "GND"), ("ea.xb1", "N1", "NB", "GND"), "GND"),
               ("ea.xtail", "tail", "NB", "GND"), ("ea.xsd", "ISNS", "ISNS", "GND"), ("ea.xtrk", "tail", "ISNS", "GND"),
               ("ea.xtrx", "X", "ISNS", "GND"), ("ea.xtr1", "N1", "ISNS", "GND"), ("ea.xsink", "G", "NB", "GND"),
               ("ea.xrepb", "r2", "NB", "GND"), ("ea.xshn", "shdnb", "SHDN", "GND"),
               ("ea.xcsw", "N1S", "sw", "N1"), ("ea.xswn", "sw", "ISNS", "GND"), ("ea.xswd", "sw", "SHDN", "GND"),
               ("ea.xhs", "ISNS", "SHDN", "GND")]),
        ("r", [("ea.xrsw", "N1S", "N1")]),
    ])
    lower_tracks = lower.route([])
    shift = upper.cell.dbbox().bottom - ROW_GAP + lower.cell.dbbox().bottom
    flip = pya.DTrans(pya.DTrans.M0, pya.DVector(0, shift))
    drawing.cell.insert(pya.DCellInstArray(lower.cell.cell_index(), flip))
    lower_tracks = {net: box.transformed(flip) for net, box in lower_tracks.items()}

    # Join the nets of both rows by Metal4 columns beyond the right end
    x = max(upper.cell.dbbox().right, lower.cell.dbbox().right) + 1.0
    for net in [net for net in upper_tracks if net in lower_tracks]:
        x += TRACK_PITCH
        top, bottom = upper_tracks[net], lower_tracks[net]
        for track in (top, bottom):
            drawing.box("m3", track.right - 0.2, track.bottom, x + 0.2, track.top)
            drawing.vias("via3", x, track.center().y, 0.4, track.height())
        drawing.box("m4", x - 0.2, bottom.bottom, x + 0.2, top.top)

    # Label the ports in the top cell
    for net in ports:
        track = upper_tracks.get(net) or lower_tracks[net]
        drawing.label("m3", net, track.center().x, track.center().y)
    return drawing


CELLS = {"schtill_comp": draw_comp, "schtill_ccfb": draw_ccfb, "schtill_pass": draw_pass, "schtill_ea": draw_ea}


def subckt_ports(name):
    path = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "ip", f"{name}.spice")
    with open(path) as netlist:
        for line in netlist:
            words = line.split()
            if words[:2] == [".subckt", name]:
                return words[2:]
    raise RuntimeError(f"{path} has no .subckt {name}")


def main():
    folder = os.environ.get("GDS_DIR", "build/gds")
    os.makedirs(folder, exist_ok=True)
    chosen = os.environ.get("CELLS", " ".join(CELLS)).split()
    for name in chosen:
        print(f"drawing {name}", flush=True)
        layout = pya.Layout()
        layout.dbu = 0.001
        layout.technology_name = "sg13g2"
        drawing = CELLS[name](layout)
        drawing.place_labels(subckt_ports(name))
        path = os.path.join(folder, f"{name}.gds")
        layout.write(path)
        box = drawing.cell.dbbox()
        print(f"wrote {path}, {box.width():.1f} x {box.height():.1f} um", flush=True)


main()
