#!/usr/bin/env python3
#------------------------------------------------------------------------------
# rules.py  Latch-up and wide-metal spacing check on GDS
#------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import klayout.db as db

#------------------------------------------------------------------------------
# Rules (um)
#------------------------------------------------------------------------------
ACTIV = (1, 0)
PSD   = (14, 0)
NWELL = (31, 0)

TIE_REACH    = 20.0      # LU.b
CIRCLE_SIDES = 256       # inscribed, so the reach is short by 20 um * (1 - cos(pi/256)) = 1.5 nm at most

# Width is taken across the line: the metal is shrunk by half the limit and
# grown back, which removes every part of exactly the limit or less and keeps
# the parts wider than it. Run is the length over which an edge of such a wide
# part and an opposite metal edge, less than the space apart, project onto each
# other (projection metric, min_projection). min_projection counts a run equal
# to its value, so it is set one database unit above the limit to test "more
# than".
#                 rule      layer        gds        space  width  run
WIDE_SPACING = [
    ("M1.e",   "Metal1",    (8, 0),    0.22,  0.30,  1.0),
    ("M1.f",   "Metal1",    (8, 0),    0.60,  10.0,  10.0),
    ("Mn.e",   "Metal2",    (10, 0),   0.24,  0.39,  1.0),
    ("Mn.f",   "Metal2",    (10, 0),   0.60,  10.0,  10.0),
    ("Mn.e",   "Metal3",    (30, 0),   0.24,  0.39,  1.0),
    ("Mn.f",   "Metal3",    (30, 0),   0.60,  10.0,  10.0),
    ("Mn.e",   "Metal4",    (50, 0),   0.24,  0.39,  1.0),
    ("Mn.f",   "Metal4",    (50, 0),   0.60,  10.0,  10.0),
    ("Mn.e",   "Metal5",    (67, 0),   0.24,  0.39,  1.0),
    ("Mn.f",   "Metal5",    (67, 0),   0.60,  10.0,  10.0),
    ("TM2.bR", "TopMetal2", (134, 0),  5.0,   5.0,   50.0),
]


class LayoutError(Exception):
    pass


#------------------------------------------------------------------------------
# Reading
#------------------------------------------------------------------------------
def read_top(path):
    path = Path(path)
    if not path.is_file():
        raise LayoutError("no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"unreadable: {str(error).splitlines()[0]}")
    tops = layout.top_cells()
    if not tops:
        raise LayoutError("no top cell")
    if len(tops) > 1:
        raise LayoutError("more than one top cell: " + " ".join(cell.name for cell in tops))
    top = tops[0]
    if top.bbox().empty():
        raise LayoutError(f"top cell {top.name} is empty")
    return layout, top


def region(layout, top, gds):
    index = layout.find_layer(*gds)
    if index is None:
        return db.Region()
    result = db.Region(top.begin_shapes_rec(index))
    result.merge()
    return result


#------------------------------------------------------------------------------
# Checks
#------------------------------------------------------------------------------
def place(box, dbu):
    centre = box.center()
    return f"({centre.x * dbu:.3f}, {centre.y * dbu:.3f})"


def latchup(layout, top):
    """N+ active outside the n-well that lies farther than TIE_REACH from every ptap."""
    dbu = layout.dbu
    activ, psd, nwell = (region(layout, top, gds) for gds in (ACTIV, PSD, NWELL))
    nplus = activ - psd - nwell
    ties = (activ & psd) - nwell

    radius = TIE_REACH / dbu
    circle = db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_SIDES)),
                                  round(radius * math.sin(2 * math.pi * k / CIRCLE_SIDES)))
                         for k in range(CIRCLE_SIDES)])
    reach = ties.minkowski_sum(circle).merged() if not ties.is_empty() else db.Region()

    far = nplus - reach
    return [("LU.b", "Activ", f"{place(polygon.bbox(), dbu)} um, N+ over {TIE_REACH:g} um from a substrate tie")
            for polygon in far.each()]


def wide_spacing(layout, top):
    dbu = layout.dbu
    found = []
    for rule, name, gds, space, width, run in WIDE_SPACING:
        metal = region(layout, top, gds)
        if metal.is_empty():
            continue
        half = int(round(width / dbu / 2))
        wide = metal.sized(-half).sized(half) & metal
        if wide.is_empty():
            continue
        # Wide parts are checked among themselves and against the rest of the
        # metal apart, because a check against all of the metal is shielded by
        # the wide part's own edges and finds nothing.
        limit, least_run = int(round(space / dbu)), int(round(run / dbu)) + 1
        pairs = wide.space_check(limit, False, db.Metrics.Projection, None, least_run, None)
        pairs += wide.separation_check(metal - wide, limit, False, db.Metrics.Projection, None, least_run, None,
                                       True, db.Region.NoOppositeFilter, db.Region.NoRectFilter, False,
                                       db.Region.IgnoreProperties, db.ZeroDistanceMode.NeverIncludeZeroDistance)
        for pair in pairs.each():
            found.append((rule, name, f"{place(pair.bbox(), dbu)} um, space {pair.distance() * dbu:.3f} < {space:g} um "
                                      f"beside a line wider than {width:g} um"))
    return found


#------------------------------------------------------------------------------
# Main
#------------------------------------------------------------------------------
def check(path):
    layout, top = read_top(path)
    return latchup(layout, top) + wide_spacing(layout, top)


def main(paths):
    if not paths:
        print("usage: rules.py GDS ...", file=sys.stderr)
        return 2
    status = 0
    for path in paths:
        try:
            violations = check(path)
        except LayoutError as error:
            print(f"{path}: ERROR {error}")
            status = 2
            continue
        for rule, layer, where in violations:
            print(f"{path}: {rule} {layer} {where}")
        rules = sorted({rule for rule, _, _ in violations})
        print(f"{path}: {len(violations)} violations" + (f" ({' '.join(rules)})" if rules else ", clean"))
        if violations and status == 0:
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
