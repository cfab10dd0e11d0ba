"""Own measurement of two SG13G2 rules: LU.b and the wide-metal spacing rules.

Usage: $PYTHON_EXE layout/rule_check.py LAYOUT [--top CELL]
Exit status: 0 clean, 1 violations, 2 the layout could not be checked.
"""

import argparse
import math
import os
import sys

import klayout.db as db

# GDS layers of SG13G2
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)

LU_B_UM = 20.0

# name, layer, label, wider than (um), run above (um), space (um)
WIDE_RULES = [
    ("M1.e", (8, 0), "Metal1", 0.30, 1.0, 0.22),
    ("M1.f", (8, 0), "Metal1", 10.0, 10.0, 0.60),
    ("M2.e", (10, 0), "Metal2", 0.39, 1.0, 0.24),
    ("M2.f", (10, 0), "Metal2", 10.0, 10.0, 0.60),
    ("M3.e", (30, 0), "Metal3", 0.39, 1.0, 0.24),
    ("M3.f", (30, 0), "Metal3", 10.0, 10.0, 0.60),
    ("M4.e", (50, 0), "Metal4", 0.39, 1.0, 0.24),
    ("M4.f", (50, 0), "Metal4", 10.0, 10.0, 0.60),
    ("M5.e", (67, 0), "Metal5", 0.39, 1.0, 0.24),
    ("M5.f", (67, 0), "Metal5", 10.0, 10.0, 0.60),
    ("TM2.bR", (134, 0), "TopMetal2", 5.0, 50.0, 5.0),
]

CIRCLE_POINTS = 128


class LayoutError(Exception):
    pass


def load(path, top_name):
    if not os.path.isfile(path):
        raise LayoutError(f"no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"cannot read {path}: {error}") from None
    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise LayoutError(f"{path} has no cell {top_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(cell.name for cell in tops) or "none"
            raise LayoutError(f"{path} has {len(tops)} top cells ({names}); name one with --top")
        top = tops[0]
    if top.bbox().empty():
        raise LayoutError(f"cell {top.name} in {path} is empty")

    # A layout on other layer numbers would pass every rule with nothing measured.
    measured = [ACTIV, NWELL] + [rule[1] for rule in WIDE_RULES]
    if all(region(layout, top, layer).is_empty() for layer in measured):
        names = ", ".join(f"{layer}/{datatype}" for layer, datatype in dict.fromkeys(measured))
        raise LayoutError(f"cell {top.name} in {path} has no shape on any layer the check measures ({names})")
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def um(layout, value):
    return value * layout.dbu


def box_text(layout, box):
    d = layout.dbu
    return f"({box.left * d:.3f}, {box.bottom * d:.3f})-({box.right * d:.3f}, {box.top * d:.3f})"


def reach(ties, distance):
    """Every point within distance (dbu) of a tie. The circle is an inscribed polygon, so a distance
    can come out a little long but never short."""
    if distance <= 0:
        return ties.dup()
    circle = db.Polygon.ellipse(db.Box(-distance, -distance, distance, distance), CIRCLE_POINTS)
    return ties.minkowski_sum(circle)


def farthest(area, ties, limit):
    """Distance (dbu) from the ties to the farthest point of area, by bisection to 1 dbu."""
    low, high = 0, limit
    if not (area - reach(ties, high)).is_empty():
        return None
    while high - low > 1:
        middle = (low + high) // 2
        if (area - reach(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    return high


def check_latchup(layout, top):
    activ = region(layout, top, ACTIV)
    nwell = region(layout, top, NWELL)
    nplus = (activ - region(layout, top, PSD) - region(layout, top, NSD_BLOCK) - nwell).merged()
    pplus = ((activ & region(layout, top, PSD)) - nwell).merged()
    ties = pplus.interacting(region(layout, top, CONT))

    if nplus.is_empty():
        return "LU.b    no N+ area outside a well", []
    limit = int(round(LU_B_UM / layout.dbu))
    violations = []
    if ties.is_empty():
        for piece in nplus.each():
            violations.append(f"LU.b: N+ area {box_text(layout, piece.bbox())} has no substrate tie in the layout")
        return f"LU.b    worst: no substrate tie (limit {LU_B_UM:g} um)", violations

    # the whole layout first; a piece at a time only where something lies beyond the limit
    both = nplus.bbox() + ties.bbox()
    span = int(math.ceil(math.hypot(both.width(), both.height()))) + 2
    outside = (nplus - reach(ties, limit)).merged()
    worst = farthest(nplus, ties, span)
    for piece in nplus.each():
        part = db.Region(piece)
        if (part & outside).is_empty():
            continue
        distance = farthest(part, ties, span)
        violations.append(f"LU.b: N+ area {box_text(layout, piece.bbox())} reaches {um(layout, distance):.3f} um "
                          f"from the nearest substrate tie (limit {LU_B_UM:g} um)")
    summary = f"LU.b    worst {um(layout, worst):.3f} um from a substrate tie (limit {LU_B_UM:g} um)"
    return summary, violations


def check_wide(layout, top, rule):
    name, layer, label, width, run, space = rule
    metal = region(layout, top, layer)
    half = int(round(width / 2 / layout.dbu))
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return f"{name:7} no {label} wider than {width:g} um", []

    # look a little beyond the rule so that the worst figure shows the margin
    reach_dbu = int(round((space + 1.0) / layout.dbu))
    projection = int(round(run / layout.dbu)) + 1
    options = (False, db.Region.Euclidian, None, projection, None, True, db.Region.NoOppositeFilter,
               db.Region.NoRectFilter, False, db.Region.IgnoreProperties, db.Region.NeverIncludeZeroDistance)

    # Each wide part is measured against every other shape whole. A neighbour cut into its wide
    # and narrow pieces would split the facing edge at the step, and each piece alone can fall
    # short of the run.
    found = set()
    for shape in metal.interacting(wide).each():
        own = db.Region(shape)
        window = db.Region(shape.bbox().enlarged(reach_dbu, reach_dbu))
        others = (metal & window) - own
        for pair in (wide & own).separation_check(others, reach_dbu, *options).each():
            found.add((pair.distance(), box_text(layout, pair.bbox())))
    # two wide parts of one shape facing each other across a notch
    for pair in wide.space_check(reach_dbu, *options).each():
        found.add((pair.distance(), box_text(layout, pair.bbox())))
    figures = sorted(found)
    if not figures:
        return (f"{name:7} no space under {space + 1.0:g} um beside {label} wider than {width:g} um "
                f"over a run above {run:g} um"), []
    violations = [f"{name}: {um(layout, distance):.3f} um at {where} (limit {space:g} um)"
                  for distance, where in figures if um(layout, distance) < space - 1e-9]
    worst = um(layout, figures[0][0])
    summary = (f"{name:7} worst {worst:.3f} um beside {label} wider than {width:g} um over a run above {run:g} um "
               f"(limit {space:g} um)")
    return summary, violations


def main(argv):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-metal spacing rules of SG13G2.")
    parser.add_argument("layout", help="GDS, OASIS or CIF file")
    parser.add_argument("--top", help="top cell (default: the only one)")
    arguments = parser.parse_args(argv)

    try:
        layout, top = load(arguments.layout, arguments.top)
        results = [check_latchup(layout, top)] + [check_wide(layout, top, rule) for rule in WIDE_RULES]
    except LayoutError as error:
        print(f"rule_check: {error}", file=sys.stderr)
        return 2

    print(f"rule_check: {arguments.layout}, cell {top.name}")
    violations = []
    for summary, found in results:
        print(f"{summary}, {len(found)} violations")
        violations.extend(found)
    for violation in violations:
        print(f"violation {violation}")
    print(f"rule_check: {len(violations)} violations")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
