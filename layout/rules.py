"""Latch-up tie distance (LU.b) and wide-metal spacing of an SG13G2 GDS.

Usage: rules.py LAYOUT.gds [--cell NAME]
"""

import math
import os
import sys

import klayout.db as db

# GDS layer numbers from the kit's sg13g2.map
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
CONT = (6, 0)
METALS = {
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
    "Metal5": (67, 0), "TopMetal2": (134, 0),
}
REQUIRED = {"Activ": ACTIV, "pSD": PSD, "Metal1": METALS["Metal1"]}

TIE_DISTANCE = 20.0
TIE_STEP = 0.5
TIE_GIVE_UP = 2000.0

# rule, layer, width above, parallel run above, least space (um)
WIDE_RULES = [
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
] + [
    (rule, "Metal%d" % level, width, run, space)
    for level in range(2, 6)
    for rule, width, run, space in (("M%d.e" % level, 0.39, 1.0, 0.24), ("M%d.f" % level, 10.0, 10.0, 0.6))
] + [
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]


class LayoutError(Exception):
    pass


def load(path, cell_name=None):
    if not os.path.isfile(path):
        raise LayoutError("%s: no such file" % path)
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise LayoutError("%s: unreadable (%s)" % (path, str(error).splitlines()[0]))
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise LayoutError("%s: no cell %s" % (path, cell_name))
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise LayoutError("%s: %d top cells, name one with --cell" % (path, len(tops)))
        cell = tops[0]
    return layout, cell


def region(layout, cell, numbers):
    index = layout.find_layer(*numbers)
    if index is None:
        return None
    found = db.Region(cell.begin_shapes_rec(index))
    found.merge()
    return found


def tie_distance(layout, cell):
    """N+ active outside the N-well against p+ substrate ties with contacts."""
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD) or db.Region()
    nwell = region(layout, cell, NWELL) or db.Region()
    cont = region(layout, cell, CONT) or db.Region()
    nplus = (activ - psd) - nwell
    ties = ((activ & psd) - nwell).interacting(cont)

    dbu = layout.dbu
    step = int(round(TIE_STEP / dbu))
    # Repeated small octagonal steps follow a true circle far closer than one large sizing.
    reach = ties.dup()
    grown = 0.0
    while grown < TIE_DISTANCE - 1e-9:
        reach = reach.sized(step, step, 1)
        grown += TIE_STEP
    far = nplus - reach
    far.merge()
    if far.is_empty():
        return 0, None
    count = far.count()
    worst = far
    while grown < TIE_GIVE_UP:
        last = worst
        reach = reach.sized(step, step, 1)
        grown += TIE_STEP
        worst = worst - reach
        if worst.is_empty():
            center = last.bbox().center()
            return count, (grown, center.x * dbu, center.y * dbu)
    center = worst.bbox().center()
    return count, (math.inf, center.x * dbu, center.y * dbu)


def wide_spacing(layout, cell, layer, width, run, space):
    metal = region(layout, cell, METALS[layer])
    if metal is None or metal.is_empty():
        return 0, None
    dbu = layout.dbu
    half = int(round(width / 2 / dbu))
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return 0, None
    pairs = metal.separation_check(wide, int(round(space / dbu)), False, db.Region.Projection,
                                   None, int(round(run / dbu)) + 1, None)
    # a space between two wide lines is found from both sides, so count it once
    unique = {}
    for pair in pairs.each():
        if pair.distance() > 0:
            unique.setdefault(str(pair.bbox()), pair)
    pairs = list(unique.values())
    if not pairs:
        return 0, None
    worst = min(pairs, key=lambda pair: pair.distance())
    center = worst.bbox().center()
    return len(pairs), (worst.distance() * dbu, center.x * dbu, center.y * dbu)


def check(path, cell_name=None):
    layout, cell = load(path, cell_name)
    missing = [name for name, numbers in REQUIRED.items() if layout.find_layer(*numbers) is None]
    if missing:
        raise LayoutError("%s: no %s layer" % (path, ", ".join(missing)))
    lines = []
    failed = 0

    count, worst = tie_distance(layout, cell)
    text = "LU.b N+ active within %g um of a substrate tie: %d violations" % (TIE_DISTANCE, count)
    if worst:
        text += ", worst %.1f um at (%.3f, %.3f)" % worst
    lines.append(text)
    failed += count

    for rule, layer, width, run, space in WIDE_RULES:
        count, worst = wide_spacing(layout, cell, layer, width, run, space)
        text = "%s %s space %g um beside lines wider than %g um over runs above %g um: %d violations" % (
            rule, layer, space, width, run, count)
        if worst:
            text += ", worst %.3f um at (%.3f, %.3f)" % worst
        lines.append(text)
        failed += count
    return lines, failed


def main(argv):
    args = argv[1:]
    cell_name = None
    if "--cell" in args:
        position = args.index("--cell")
        cell_name = args[position + 1]
        del args[position:position + 2]
    if len(args) != 1:
        print("usage: rules.py LAYOUT.gds [--cell NAME]", file=sys.stderr)
        return 2
    try:
        lines, failed = check(args[0], cell_name)
    except LayoutError as error:
        print("error: %s" % error, file=sys.stderr)
        return 2
    for line in lines:
        print(line)
    print("%s: %s" % (args[0], "FAIL, %d violations" % failed if failed else "clean"))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
