"""Two of the kit's rules measured on a GDS: LU.b and the wide-line spacing rules.

Layer numbers and rule values are from the SG13G2 Layout Rules, chapter 2 (Layer Table),
sections 5.16, 5.17 and 5.25 (Metal1, Metal(n=2-5), TopMetal2) and 7.2.2 (Additional Rules
for Substrate and NWell Ties). Derived layers follow section 4.2 (Special Layer Configuration).
"""
import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

ACTIV, NSD, NSD_BLOCK, PSD, NWELL, PWELL, PWELL_BLOCK = (1, 0), (7, 0), (7, 21), (14, 0), (31, 0), (46, 0), (46, 21)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}

LATCHUP_REACH = 20.0  # LU.b
CIRCLE_POINTS = 256   # inscribed, so a point counts as reached only when it truly is

# RULE, LAYERS, WIDER THAN, PARALLEL RUN ABOVE, SPACE
SPACING = [
    ("M1.e", ["Metal1"], 0.3, 1.0, 0.22),
    ("M1.f", ["Metal1"], 10.0, 10.0, 0.60),
    ("Mn.e", ["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 1.0, 0.24),
    ("Mn.f", ["Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0, 0.60),
    ("TM2.bR", ["TopMetal2"], 5.0, 50.0, 5.00),
]


class Unreadable(Exception):
    pass


def read(path, name=None):
    if not Path(path).is_file():
        raise Unreadable(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise Unreadable(f"{path}: {error}") from None
    if name:
        cell = layout.cell(name)
        if cell is None:
            raise Unreadable(f"{path} has no cell {name}")
    else:
        tops = list(layout.top_cells())
        if len(tops) != 1:
            raise Unreadable(f"{path} has {len(tops)} top cells; name one with --cell")
        cell = tops[0]
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    found = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
    found.merged_semantics = True
    return found.merged()


def has(layout, layer):
    return layout.find_layer(*layer) is not None


def microns(layout, box):
    return f"({box.left * layout.dbu:.3f}, {box.bottom * layout.dbu:.3f}; {box.right * layout.dbu:.3f}, {box.top * layout.dbu:.3f})"


# LU.b
def latchup(layout, cell):
    """Parts of N+Activ inside PWell farther than 20 um from a substrate tie (Activ AND pSD in PWell)."""
    world = db.Region(cell.bbox().enlarged(10, 10))
    activ, psd, nwell = (region(layout, cell, layer) for layer in (ACTIV, PSD, NWELL))
    pwell = (world - (nwell + region(layout, cell, PWELL_BLOCK))) + region(layout, cell, PWELL)
    nsd = (world - (psd + region(layout, cell, NSD_BLOCK))) + region(layout, cell, NSD)
    nplus = activ & nsd & pwell
    ties = activ & psd & pwell
    radius = round(LATCHUP_REACH / layout.dbu)
    circle = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                                  round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
                         for k in range(CIRCLE_POINTS)])
    # A coordinate rounded outwards would let a point just past 20 um count as reached.
    circle = circle.sized(-1)
    reach = ties.minkowski_sum(circle).merged() if not ties.is_empty() else db.Region()
    far = (nplus - reach).merged()
    return [f"LU.b: N+Activ at {microns(layout, piece.bbox())} lies more than {LATCHUP_REACH:g} um from a substrate tie"
            for piece in far.each()], nplus.count()


# WIDE-LINE SPACING
def wide_part(metal, width, dbu):
    """Parts of the metal wider than the given width: the union of the squares just over it
    (by a grid step) that fit in the metal."""
    half = round(width / dbu) // 2 + 1
    return metal.sized(-half).sized(half) & metal


def spacing(layout, cell, rule, names, width, run, space):
    found, checked = [], []
    for name in names:
        metal = region(layout, cell, METALS[name])
        if metal.is_empty():
            continue
        checked.append(name)
        wide = wide_part(metal, width, layout.dbu)
        if wide.is_empty():
            continue
        # Unshielded, since the wide part's own copy in the metal would hide every neighbour.
        pairs = wide.separation_check(metal, round(space / layout.dbu), False, db.Metrics.Projection,
                                      None, None, None, False)
        seen = set()
        for pair in pairs.each():
            first, second = pair.first, pair.second
            key = tuple(sorted([(first.p1.x, first.p1.y, first.p2.x, first.p2.y), (second.p1.x, second.p1.y, second.p2.x, second.p2.y)]))
            if key in seen:
                continue
            seen.add(key)
            if run_length(first, second) * layout.dbu <= run:
                continue
            gap = pair.distance() * layout.dbu
            found.append(f"{rule}: {name} space {gap:.3f} um beside a line wider than {width:g} um over a run of "
                         f"{run_length(first, second) * layout.dbu:.3f} um at {microns(layout, pair.bbox())}; "
                         f"the rule is {space:g} um")
    return found, checked


def run_length(first, second):
    """Length over which two facing edges overlap, measured along the first."""
    direction = db.DVector(first.p2 - first.p1)
    length = direction.length()
    if length == 0:
        return 0
    unit = direction / length
    along = sorted(db.DVector(point - first.p1).sprod(unit) for point in (second.p1, second.p2))
    return max(0.0, min(length, along[1]) - max(0.0, along[0]))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure LU.b and the wide-line spacing rules on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="the cell to check (default: the only top cell)")
    parser.add_argument("--only", choices=("latchup", "spacing"), help="run one of the two checks")
    arguments = parser.parse_args(argv)

    try:
        layout, cell = read(arguments.gds, arguments.cell)
    except Unreadable as error:
        print(f"cannot check: {error}")
        return 2

    violations, missing = [], []
    if arguments.only != "spacing":
        if not has(layout, ACTIV):
            missing.append("LU.b needs Activ (1/0), which the layout does not hold")
        else:
            found, count = latchup(layout, cell)
            violations += found
            print(f"LU.b: {count} N+Activ areas in PWell checked, {len(found)} violations")
    if arguments.only != "latchup":
        checked = set()
        for rule, names, width, run, space in SPACING:
            found, layers = spacing(layout, cell, rule, names, width, run, space)
            violations += found
            checked.update(layers)
            if layers:
                print(f"{rule}: {', '.join(layers)} checked, {len(found)} violations")
            else:
                print(f"{rule}: nothing drawn on {', '.join(names)}")
        if not checked:
            missing.append("the spacing rules need a metal layer, and the layout holds none")

    for line in violations:
        print(line)
    for line in missing:
        print(f"cannot check: {line}")
    if missing:
        return 2
    print(f"{cell.name}: {len(violations)} violations")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
