"""Latch-up tie distance and wide-metal spacing"""

import math
import sys

import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
TIE_DISTANCE_UM = 20.0

# metal, width above which a line is wide, spacing beside it, parallel run above which it holds
WIDE_RULES = [
    ("Metal1", (8, 0), 0.30, 0.22, 1.0),
    ("Metal1", (8, 0), 10.0, 0.60, 10.0),
    ("Metal2", (10, 0), 0.39, 0.24, 1.0),
    ("Metal2", (10, 0), 10.0, 0.60, 10.0),
    ("Metal3", (30, 0), 0.39, 0.24, 1.0),
    ("Metal3", (30, 0), 10.0, 0.60, 10.0),
    ("Metal4", (50, 0), 0.39, 0.24, 1.0),
    ("Metal4", (50, 0), 10.0, 0.60, 10.0),
    ("Metal5", (67, 0), 0.39, 0.24, 1.0),
    ("Metal5", (67, 0), 10.0, 0.60, 10.0),
    ("TopMetal2", (134, 0), 5.0, 5.0, 50.0),
]


class RuleError(Exception):
    pass


def read_top(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise RuleError(f"{path}: cannot read: {error}") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path}: {len(tops)} top cells, expected one")
    return layout, tops[0]


def region(layout, top, layer_datatype):
    index = layout.find_layer(*layer_datatype)
    if index is None:
        return db.Region()
    result = db.Region(top.begin_shapes_rec(index))
    result.merge()
    return result


def circle(radius):
    """A 64-gon inside the circle, with vertices on both axes, so that it never reaches further than the radius."""
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / 64)), round(radius * math.sin(2 * math.pi * k / 64)))
              for k in range(64)]
    return db.Polygon(points)


def tie_distance(layout, top):
    """Parts of N+ outside a well that lie further than 20 um from every substrate tie."""
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    outside = activ - nwell
    nplus = outside - psd
    ties = outside & psd
    if nplus.is_empty():
        return []
    reach = ties.minkowski_sum(circle(TIE_DISTANCE_UM / layout.dbu)) if not ties.is_empty() else db.Region()
    far = nplus - reach
    return [polygon.bbox().to_dtype(layout.dbu) for polygon in far.each()]


def wide_spacing(layout, top, layer_datatype, width_um, space_um, run_um):
    """Edge pairs closer than space_um beside lines wider than width_um, over a run above run_um."""
    metal = region(layout, top, layer_datatype)
    if metal.is_empty():
        return []
    half = int(round(width_um / layout.dbu / 2))
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return []
    space = int(round(space_um / layout.dbu))
    run = int(round(run_um / layout.dbu)) + 1
    pairs = metal.separation_check(wide, space, False, db.Region.Euclidian, None, run, None)
    return [pair.bbox().to_dtype(layout.dbu) for pair in pairs.each()]


def check(path):
    """Every violation in one GDS, as (rule, box in um)."""
    layout, top = read_top(path)
    found = [("LU.b", box) for box in tie_distance(layout, top)]
    for metal, layer_datatype, width, space, run in WIDE_RULES:
        rule = f"{metal} {space} um beside a line wider than {width} um, run above {run} um"
        found += [(rule, box) for box in wide_spacing(layout, top, layer_datatype, width, space, run)]
    return top.name, found


def main(paths):
    if not paths:
        print("usage: rules.py GDS ...")
        return 2
    failed = 0
    for path in paths:
        try:
            name, found = check(path)
        except RuleError as error:
            print(f"FAIL {error}")
            failed += 1
            continue
        for rule, box in found:
            print(f"  {name}: {rule} at {box}")
        print(f"{'PASS' if not found else 'FAIL'} {name}: {len(found)} violations of the tie-distance and wide-metal rules ({path})")
        failed += bool(found)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
