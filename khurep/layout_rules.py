import argparse
import math
import os
import sys

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}
REQUIRED = {"Activ": ACTIV, "Metal1": METALS["Metal1"]}

TIE_LIMIT = 20.0
# layer: (wider than, parallel run above, space), in um
WIDE_RULES = [
    ("Metal1", 0.30, 1.0, 0.22),
    ("Metal1", 10.0, 10.0, 0.60),
    ("Metal2", 0.39, 1.0, 0.24),
    ("Metal2", 10.0, 10.0, 0.60),
    ("Metal3", 0.39, 1.0, 0.24),
    ("Metal3", 10.0, 10.0, 0.60),
    ("Metal4", 0.39, 1.0, 0.24),
    ("Metal4", 10.0, 10.0, 0.60),
    ("Metal5", 0.39, 1.0, 0.24),
    ("Metal5", 10.0, 10.0, 0.60),
    ("TopMetal2", 5.0, 50.0, 5.0),
]
SEARCH = {0.22: 2.0, 0.24: 2.0, 0.60: 4.0, 5.0: 20.0}   # how far to look for a neighbour, um
DISK_SIDES = 256
TIE_SEARCH_LIMIT = 200.0
RESOLUTION = 0.002


class LayoutError(Exception):
    pass


def read_cell(path):
    if not os.path.isfile(path):
        raise LayoutError("%s: no such file" % path)
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError("%s: not a readable layout (%s)" % (path, str(error).splitlines()[0]))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError("%s: expected one top cell, found %d" % (path, len(tops)))
    return layout, tops[0]


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def disk(radius, dbu):
    # inscribed polygon, so the distance found is never below the true one
    scaled = radius / dbu
    points = [db.Point(int(scaled * math.cos(2 * math.pi * k / DISK_SIDES)),
                       int(scaled * math.sin(2 * math.pi * k / DISK_SIDES))) for k in range(DISK_SIDES)]
    return db.Polygon(points)


def tie_distance(layout, cell):
    """Largest distance from N+ outside NWell to the nearest substrate tie, in um.

    Returns None when the cell has no N+ outside NWell, and inf when it has no tie.
    """
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    nwell = region(layout, cell, NWELL)
    n_plus = activ - psd - nwell
    ties = (activ & psd) - nwell
    if n_plus.is_empty():
        return None
    if ties.is_empty():
        return math.inf
    dbu = layout.dbu

    def covered(radius):
        grown = ties.minkowski_sum(disk(radius, dbu)) if radius > 0 else ties
        return (n_plus - grown).is_empty()

    low, high = 0.0, 1.0
    while not covered(high):
        low, high = high, high * 2
        if high > TIE_SEARCH_LIMIT:
            return math.inf
    while high - low > RESOLUTION:
        middle = (low + high) / 2
        if covered(middle):
            high = middle
        else:
            low = middle
    return high


def wide_space(layout, cell, layer, width, run, space):
    """Smallest space from a line wider than width to other metal on the layer, over a parallel
    run longer than run. Returns (number of wide lines, smallest space or None)."""
    metal = region(layout, cell, METALS[layer])
    if metal.is_empty():
        return 0, None
    dbu = layout.dbu
    half = int(round(width / dbu / 2)) + 1
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return 0, None
    reach = int(round(SEARCH[space] / dbu))
    run_dbu = int(round(run / dbu))
    smallest = None
    lines = 0
    for polygon in metal.interacting(wide).each():
        own = db.Region(polygon)
        own_wide = wide & own
        if own_wide.is_empty():
            continue
        lines += own_wide.count()
        others = metal - own
        if others.is_empty():
            continue
        pairs = own_wide.separation_check(others, reach, False, db.Metrics.Projection, None, run_dbu + 1)
        for pair in pairs.each():
            distance = pair.distance() * dbu
            if smallest is None or distance < smallest:
                smallest = distance
    return lines, smallest


def check_cell(path):
    layout, cell = read_cell(path)
    for name, layer in REQUIRED.items():
        if region(layout, cell, layer).is_empty():
            raise LayoutError("%s: layer %s (%d/%d) is missing" % (path, name, layer[0], layer[1]))
    lines = []
    failed = False

    distance = tie_distance(layout, cell)
    if distance is None:
        lines.append("%s LU.b: no N+ outside NWell" % cell.name)
    elif math.isinf(distance):
        lines.append("%s LU.b: N+ outside NWell has no substrate tie within %g um, limit %g um FAIL"
                     % (cell.name, TIE_SEARCH_LIMIT, TIE_LIMIT))
        failed = True
    else:
        verdict = "ok" if distance <= TIE_LIMIT else "FAIL"
        failed |= distance > TIE_LIMIT
        lines.append("%s LU.b: largest distance from N+ to a substrate tie %.2f um, limit %g um %s"
                     % (cell.name, distance, TIE_LIMIT, verdict))

    for layer, width, run, space in WIDE_RULES:
        count, smallest = wide_space(layout, cell, layer, width, run, space)
        rule = "%s wider than %g um, run above %g um" % (layer, width, run)
        if count == 0:
            lines.append("%s %s: no such line" % (cell.name, rule))
        elif smallest is None:
            lines.append("%s %s: %d lines, no neighbour within %g um, limit %g um ok"
                         % (cell.name, rule, count, SEARCH[space], space))
        else:
            verdict = "ok" if smallest >= space - 1e-6 else "FAIL"
            failed |= verdict == "FAIL"
            lines.append("%s %s: %d lines, smallest space %.3f um, limit %g um %s"
                         % (cell.name, rule, count, smallest, space, verdict))
    return lines, failed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m khurep.layout_rules")
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)
    failed = False
    for path in args.gds:
        try:
            lines, cell_failed = check_cell(path)
        except LayoutError as error:
            print("layout_rules: %s" % error, file=sys.stderr)
            failed = True
            continue
        print("\n".join(lines))
        failed |= cell_failed
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
