# Latch-up and wide-line spacing rules

import argparse
import math
import os
import sys
from dataclasses import dataclass

import klayout.db as db

# Layer numbers as defined in the layer definitions of the PDK's KLayout DRC
# deck. Note that the antenna deck of the same kit reads DigiSub from 16/0,
# which is DigiBnd in the layer properties, so 60/0 is taken from the main deck.
LAYERS = {
    "Activ": (1, 0),
    "nSD:block": (7, 21),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "PWell:block": (46, 21),
    "DigiSub": (60, 0),
    "IND": (27, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

LATCHUP_RULE = "LU.b"
TIE_DISTANCE_UM = 20.0
CIRCLE_SIDES = 128


@dataclass(frozen=True)
class SpacingRule:
    name: str
    layer: str
    space_um: float
    width_um: float
    run_um: float


# Space beside a line wider than width_um where the parallel run is above run_um
SPACING_RULES = [SpacingRule("M1.e", "Metal1", 0.22, 0.3, 1.0), SpacingRule("M1.f", "Metal1", 0.6, 10.0, 10.0)]
for level in range(2, 6):
    SPACING_RULES.append(SpacingRule(f"M{level}.e", f"Metal{level}", 0.24, 0.39, 1.0))
    SPACING_RULES.append(SpacingRule(f"M{level}.f", f"Metal{level}", 0.6, 10.0, 10.0))
SPACING_RULES.append(SpacingRule("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0))

SHOWN_LOCATIONS = 5


class RulesError(Exception):
    pass


@dataclass
class Violation:
    text: str
    x_um: float
    y_um: float


def report(text):
    print(f"rules: {text}", flush=True)


def plural(count, noun="violation"):
    return f"{count} {noun}" + ("" if count == 1 else "s")


def load(path):
    # Read the file
    if not os.path.isfile(path):
        raise RulesError("no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RulesError(f"cannot be read as a layout ({str(error).strip()})")

    # Take its single top cell, flattened
    tops = layout.top_cells()
    if not tops:
        raise RulesError("no top cell in the file")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise RulesError(f"{len(tops)} top cells ({names}), so the cell to check is ambiguous")
    top = tops[0]
    top.flatten(True)
    if top.is_empty() or top.bbox().empty():
        raise RulesError(f"top cell {top.name} is empty")
    return layout, top


def regions(layout, top):
    shapes = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        region = db.Region() if index is None else db.Region(top.shapes(index))
        region.merge()
        shapes[name] = region
    return shapes


def um(value, dbu):
    return round(value / dbu)


def center(box, dbu):
    middle = box.to_dtype(dbu).center()
    return middle.x, middle.y


def by_place(violations):
    return sorted(violations, key=lambda violation: (violation.x_um, violation.y_um))


def latchup(shapes, extent, dbu):
    # Derive PWell, N+ and the ties as the common derivations of the kit's DRC
    # deck do (pwell, nactiv, ptap). PWell is the cell extent less PWell:block,
    # NWell and the 1 nm rim of DigiSub. An N+ area is Activ outside pSD and
    # nSD:block within PWell (the deck's nact_fet), and a substrate tie is
    # Activ under pSD within PWell. The deck asks for no contact on a tie.
    digisub_border = shapes["DigiSub"] - shapes["DigiSub"].sized(-um(0.001, dbu))
    pwell = db.Region(extent) - shapes["PWell:block"] - shapes["NWell"] - digisub_border
    n_active = shapes["Activ"] - (shapes["pSD"] + shapes["nSD:block"])
    n_plus = n_active & pwell
    tie = (shapes["Activ"] & shapes["pSD"]) & pwell

    if n_plus.is_empty():
        return [], "no N+ area outside a well, nothing to measure"
    areas, ties = n_plus.count(), tie.count()
    if not ties:
        note = "no substrate tie in the cell"
    else:
        note = f"{plural(areas, 'N+ area')} and {plural(ties, 'tie')} measured"

    # Grow the ties by a polygon inscribed in a 20 um circle. It never reaches
    # past 20 um and falls short by at most 8 nm between its corners, so a part
    # just inside the limit can be flagged but a part beyond it is never missed.
    radius = um(TIE_DISTANCE_UM, dbu)
    circle = db.Polygon([
        db.Point(int(radius * math.cos(2 * math.pi * k / CIRCLE_SIDES)),
                 int(radius * math.sin(2 * math.pi * k / CIRCLE_SIDES)))
        for k in range(CIRCLE_SIDES)
    ])
    uncovered = n_plus - tie.minkowski_sum(circle)

    # Flag every N+ area with a part out of reach, not only the areas that are
    # out of reach whole as the kit's own LU.b does
    violations = []
    for area in n_plus.interacting(uncovered).each():
        box = (uncovered & db.Region(area)).bbox()
        x, y = center(box, dbu)
        violations.append(Violation(
            f"N+ area beyond {TIE_DISTANCE_UM:g} um of a substrate tie, "
            f"{box.width() * dbu:.3f} x {box.height() * dbu:.3f} um of it out of reach", x, y))
    return by_place(violations), note


def spacing(shapes, rule, dbu):
    metal = shapes[rule.layer]
    if metal.is_empty():
        return [], f"{rule.layer} is empty, nothing to measure"
    wide_source = metal

    # Leave inductor areas out of the wide TopMetal2 lines as the kit's deck does
    if rule.layer == "TopMetal2":
        wide_source = metal - shapes["IND"]

    # Keep only the parts wider than the rule width
    half = um(rule.width_um / 2, dbu)
    wide = wide_source.sized(-half).sized(half)
    if wide.is_empty():
        return [], f"no {rule.layer} line wider than {rule.width_um:g} um"

    # Turn shielding off. The wide lines are a copy of the layer, and with
    # shielding on their own edges hide every gap that faces them.
    pairs = metal.separation_check(
        wide, um(rule.space_um, dbu), False, db.Metrics.Projection, None,
        um(rule.run_um, dbu) + 1, None, False)

    # Merge the two directions of each gap
    gaps = {}
    for pair in pairs.each():
        box = pair.bbox()
        key = (box.left, box.bottom, box.right, box.top)
        gaps[key] = min(gaps.get(key, pair.distance()), pair.distance())

    violations = []
    for key, distance in gaps.items():
        x, y = center(db.Box(*key), dbu)
        violations.append(Violation(
            f"{rule.layer} space {distance * dbu:.3f} um, needs {rule.space_um:g} um", x, y))
    note = "" if violations else f"{plural(wide.count(), 'line')} wider than {rule.width_um:g} um measured"
    return by_place(violations), note


def check(path):
    # Load the cell and its layers
    report(f"reading {path}")
    layout, top = load(path)
    dbu = layout.dbu
    report(f"top cell {top.name}, database unit {dbu:g} um, flattened")

    # Fail a cell that holds none of the layers, since a wrong layer map or an
    # unrelated cell would otherwise pass every rule
    shapes = regions(layout, top)
    empty = [f"{name} {layer}/{datatype}" for name, (layer, datatype) in LAYERS.items() if shapes[name].is_empty()]
    if len(empty) == len(LAYERS):
        raise RulesError("no shape on any layer that the rules read, so nothing can be measured")
    if empty:
        report(f"empty layers: {', '.join(empty)}")

    # Measure each rule
    results = {LATCHUP_RULE: latchup(shapes, top.bbox(), dbu)}
    for rule in SPACING_RULES:
        results[rule.name] = spacing(shapes, rule, dbu)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m schtill.rules",
        description="Measure LU.b and the wide-line spacing rules of SG13G2 on GDS files.",
    )
    parser.add_argument("files", nargs="+", metavar="GDS")
    arguments = parser.parse_args(argv)

    failed = []
    for path in arguments.files:
        name = os.path.basename(path)
        try:
            results = check(path)
        except RulesError as error:
            report(f"{name}: FAIL, {error}")
            failed.append(name)
            continue

        # Print each rule with its violations
        total = 0
        for rule, (violations, note) in results.items():
            total += len(violations)
            report(f"{name} {rule}: {plural(len(violations))}" + (f", {note}" if note else ""))
            for violation in violations[:SHOWN_LOCATIONS]:
                report(f"    at ({violation.x_um:.4f}, {violation.y_um:.4f}) um: {violation.text}")
            if len(violations) > SHOWN_LOCATIONS:
                report(f"    and {len(violations) - SHOWN_LOCATIONS} more")
        if total:
            failed.append(name)
        report(f"{name}: {'FAIL' if total else 'pass'}, {plural(total)}")

    passed = len(arguments.files) - len(failed)
    report(f"{passed} of {len(arguments.files)} files pass")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
