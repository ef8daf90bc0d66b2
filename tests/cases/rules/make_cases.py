# Layout rule test cases, drawn at test time

import math
import os
import random
import sys

import klayout.db as db

DBU = 0.001

# Typed apart from schtill.rules so that a wrong layer number there is caught
LAYERS = {
    "Activ": (1, 0),
    "nSD:block": (7, 21),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "PWell:block": (46, 21),
    "DigiSub": (60, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
    "IND": (27, 0),
    "unused": (99, 0),
}


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.name = name
        self.top = self.layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2, cell=None):
        index = self.layout.layer(*LAYERS[layer])
        (cell or self.top).shapes(index).insert(db.DBox(x1, y1, x2, y2))

    def tie(self, x1, y1, x2, y2):
        self.box("Activ", x1, y1, x2, y2)
        self.box("pSD", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)

    def lines(self, layer, width, gap, run, other_width=None):
        # Draw two vertical lines that face each other over exactly run um
        other_width = width if other_width is None else other_width
        length = max(2 * run, run + 5)
        self.box(layer, 0, 0, width, length)
        self.box(layer, width + gap, length - run, width + gap + other_width, 2 * length - run)

    def write(self, folder):
        path = os.path.join(folder, f"{self.name}.gds")
        self.layout.write(path)
        return path


def tie_and_n_plus(name, far_edge):
    # Tie at the origin and an N+ strip whose far edge is far_edge um from it
    drawing = Drawing(name)
    drawing.tie(0, 0, 1, 1)
    drawing.box("Activ", 10, 0, 1 + far_edge, 1)
    return drawing


def two_far_areas(name):
    # N+ strips 30 um to either side of the tie
    drawing = Drawing(name)
    drawing.tie(0, 0, 1, 1)
    drawing.box("Activ", 30, 0, 31, 1)
    drawing.box("Activ", -31, 0, -30, 1)
    return drawing


def tie_and_diagonal(name, distance):
    # N+ square whose far corner is distance um from the tie corner at 45 degrees
    drawing = Drawing(name)
    drawing.tie(0, 0, 1, 1)
    reach = round(distance / math.sqrt(2), 3)
    drawing.box("Activ", reach, reach, 1 + reach, 1 + reach)
    return drawing


def n_plus_in_wells(name):
    # N+ far from the tie inside NWell, under nSD:block and under PWell:block
    drawing = Drawing(name)
    drawing.tie(0, 0, 1, 1)
    drawing.box("NWell", 38, -2, 44, 3)
    drawing.box("Activ", 40, 0, 42, 1)
    drawing.box("Activ", 0, 40, 2, 41)
    drawing.box("nSD:block", -0.5, 39.5, 2.5, 41.5)
    drawing.box("PWell:block", -2, 48, 4, 53)
    drawing.box("Activ", 0, 50, 2, 51)
    return drawing


def p_plus_in_nwell(name):
    # P+ inside NWell next to the N+ area, the only real tie 40 um away
    drawing = Drawing(name)
    drawing.tie(0, 0, 1, 1)
    drawing.box("Activ", 41, 0, 43, 1)
    drawing.box("NWell", 45, -2, 51, 3)
    drawing.tie(47, 0, 49, 1)
    return drawing


def digisub_split(name):
    # N+ strip out of reach that crosses the DigiSub border, whose rim cuts it in two
    drawing = Drawing(name)
    drawing.tie(0, 0, 1, 1)
    drawing.box("Activ", 30, 0, 34, 1)
    drawing.box("DigiSub", 32, -5, 40, 5)
    return drawing


def no_tie(name):
    drawing = Drawing(name)
    drawing.box("Activ", 0, 0, 2, 1)
    return drawing


def metal_pair(name, layer, width, gap, run, other_width=None):
    drawing = Drawing(name)
    drawing.lines(layer, width, gap, run, other_width)
    return drawing


def three_lines(name, layer, width, gap):
    # Three wide lines side by side, two gaps
    drawing = Drawing(name)
    for index in range(3):
        x = index * (width + gap)
        drawing.box(layer, x, 0, x + width, 4)
    return drawing


def inductor_pair(name):
    # Wide TopMetal2 pair too close, but inside an inductor area
    drawing = metal_pair(name, "TopMetal2", 6.0, 4.995, 60.0)
    drawing.box("IND", -5, -5, 25, 185)
    return drawing


def two_tops(name):
    drawing = metal_pair(name, "Metal2", 1.0, 0.3, 2.0)
    spare = drawing.layout.create_cell(f"{name}_spare")
    drawing.box("Metal2", 0, 0, 1, 1, cell=spare)
    return drawing


def empty_cell(name):
    return Drawing(name)


def no_cell(name):
    # Valid GDS that holds a library but no cell
    drawing = Drawing(name)
    drawing.layout.delete_cell(drawing.top.cell_index())
    return drawing


def unused_layer(name):
    drawing = Drawing(name)
    drawing.box("unused", 0, 0, 5, 5)
    return drawing


def hierarchy(name):
    # Two copies of a child cell placed 0.23 um apart, seen only after flattening
    drawing = Drawing(name)
    child = drawing.layout.create_cell(f"{name}_line")
    drawing.box("Metal2", 0, 0, 1, 4, cell=child)
    for x in (0.0, 1.23):
        drawing.top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(x, 0)))
    return drawing


def pair(layer, width, gap, run, other_width=None):
    return lambda name: metal_pair(name, layer, width, gap, run, other_width)


# Latch-up cases
CASES = {
    "lub_19um": lambda name: tie_and_n_plus(name, 19.0),
    "lub_21um": lambda name: tie_and_n_plus(name, 21.0),
    "lub_19_5um": lambda name: tie_and_n_plus(name, 19.5),
    "lub_20_5um": lambda name: tie_and_n_plus(name, 20.5),
    "lub_20um": lambda name: tie_and_n_plus(name, 20.0),
    "lub_20_005um": lambda name: tie_and_n_plus(name, 20.005),
    "lub_two_far": two_far_areas,
    "lub_diagonal_near": lambda name: tie_and_diagonal(name, 19.5),
    "lub_diagonal_far": lambda name: tie_and_diagonal(name, 20.5),
    "lub_wells": n_plus_in_wells,
    "lub_pplus_in_nwell": p_plus_in_nwell,
    "lub_digisub_split": digisub_split,
    "lub_no_tie": no_tie,
}

# Space just at and just under the rule on every metal
for level in range(1, 6):
    layer = f"Metal{level}"
    space = 0.22 if level == 1 else 0.24
    CASES[f"m{level}_e_at_space"] = pair(layer, 1.0, space, 2.0)
    CASES[f"m{level}_e_under_space"] = pair(layer, 1.0, round(space - 0.005, 3), 2.0)
    CASES[f"m{level}_f_at_space"] = pair(layer, 12.0, 0.6, 12.0)
    CASES[f"m{level}_f_under_space"] = pair(layer, 12.0, 0.595, 12.0)

# Width and run-length rows
CASES.update({
    "m1_e_run_1um": pair("Metal1", 1.0, 0.215, 1.0),
    "m1_e_run_1_005um": pair("Metal1", 1.0, 0.215, 1.005),
    "m1_e_width_0_3um": pair("Metal1", 0.3, 0.215, 2.0),
    "m1_e_width_0_305um": pair("Metal1", 0.305, 0.215, 2.0, 0.3),
    "m2_e_run_1um": pair("Metal2", 1.0, 0.235, 1.0),
    "m2_e_run_1_005um": pair("Metal2", 1.0, 0.235, 1.005),
    "m2_e_width_0_39um": pair("Metal2", 0.39, 0.235, 2.0),
    "m2_e_width_0_395um": pair("Metal2", 0.395, 0.235, 2.0, 0.2),
    "m2_e_two_gaps": lambda name: three_lines(name, "Metal2", 1.0, 0.235),
    "m1_f_run_10um": pair("Metal1", 12.0, 0.595, 10.0),
    "m1_f_run_10_005um": pair("Metal1", 12.0, 0.595, 10.005),
    "m1_f_width_10um": pair("Metal1", 10.0, 0.595, 12.0),
    "m1_f_width_10_005um": pair("Metal1", 10.005, 0.595, 12.0),
    "m3_f_run_10um": pair("Metal3", 12.0, 0.595, 10.0),
    "m3_f_run_10_005um": pair("Metal3", 12.0, 0.595, 10.005),
    "m3_f_width_10um": pair("Metal3", 10.0, 0.595, 12.0),
    "m3_f_width_10_005um": pair("Metal3", 10.005, 0.595, 12.0),
})

# TopMetal2
CASES.update({
    "tm2_at_space": pair("TopMetal2", 6.0, 5.0, 60.0),
    "tm2_under_space": pair("TopMetal2", 6.0, 4.995, 60.0),
    "tm2_run_50um": pair("TopMetal2", 6.0, 4.995, 50.0),
    "tm2_run_50_005um": pair("TopMetal2", 6.0, 4.995, 50.005),
    "tm2_width_5um": pair("TopMetal2", 5.0, 4.995, 60.0),
    "tm2_width_5_005um": pair("TopMetal2", 5.005, 4.995, 60.0),
    "tm2_inductor": inductor_pair,
})

# Hierarchy and inputs that must fail
CASES.update({
    "hierarchy_fail": hierarchy,
    "two_tops": two_tops,
    "empty_cell": empty_cell,
    "no_cell": no_cell,
    "unused_layer": unused_layer,
})


def draw_all(folder):
    # Draw every case, plus a garbled file and a truncated GDS
    os.makedirs(folder, exist_ok=True)
    paths = {name: draw(name).write(folder) for name, draw in CASES.items()}

    garbled = os.path.join(folder, "garbled.gds")
    with open(garbled, "wb") as stream:
        stream.write(random.Random(7).randbytes(4096))
    paths["garbled"] = garbled

    truncated = os.path.join(folder, "truncated.gds")
    with open(paths["m2_e_under_space"], "rb") as stream:
        whole = stream.read()
    with open(truncated, "wb") as stream:
        stream.write(whole[: len(whole) // 2])
    paths["truncated"] = truncated
    return paths


def main(arguments):
    if len(arguments) != 1:
        print("usage: make_cases.py FOLDER", file=sys.stderr)
        return 2
    for name, path in draw_all(arguments[0]).items():
        print(f"make_cases: {name} -> {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
