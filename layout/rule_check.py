# Latch-up and wide-metal check

import math
import sys

import klayout.db as db
import numpy as np

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
LATCHUP_UM = 20.0
SAMPLE_UM = 0.05

# layer, width above which a line is wide, space needed beside it, parallel run above which it applies
WIDE_RULES = [
    ("M1.e", (8, 0), 0.30, 0.22, 1.0),
    ("M2.e", (10, 0), 0.39, 0.24, 1.0),
    ("M3.e", (30, 0), 0.39, 0.24, 1.0),
    ("M4.e", (50, 0), 0.39, 0.24, 1.0),
    ("M5.e", (67, 0), 0.39, 0.24, 1.0),
    ("M1.f", (8, 0), 10.0, 0.60, 10.0),
    ("M2.f", (10, 0), 10.0, 0.60, 10.0),
    ("M3.f", (30, 0), 10.0, 0.60, 10.0),
    ("M4.f", (50, 0), 10.0, 0.60, 10.0),
    ("M5.f", (67, 0), 10.0, 0.60, 10.0),
    ("TM2.bR", (134, 0), 5.0, 5.0, 50.0),
]


class BadInput(Exception):
    pass


def load(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise BadInput("cannot read %s: %s" % (path, error))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise BadInput("%s has %d top cells, expected one" % (path, len(tops)))
    return layout, tops[0]


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    result = db.Region(cell.begin_shapes_rec(index))
    result.merge()
    return result


def samples(polygons, step):
    """Points on every vertex, along every edge and on a grid inside the polygons, in um."""
    points = []
    for polygon in polygons.each():
        polygon = polygon.to_dtype(polygons_dbu)
        for edge in polygon.each_edge():
            count = max(1, int(math.ceil(edge.length() / step)))
            for k in range(count):
                t = k / count
                points.append((edge.p1.x + t * (edge.p2.x - edge.p1.x), edge.p1.y + t * (edge.p2.y - edge.p1.y)))
        box = polygon.bbox()
        xs = np.arange(box.left + step / 2, box.right, step)
        ys = np.arange(box.bottom + step / 2, box.top, step)
        for x in xs:
            for y in ys:
                if polygon.inside(db.DPoint(x, y)):
                    points.append((x, y))
    return np.array(points).reshape(-1, 2)


def segments(polygons):
    ends = []
    for polygon in polygons.each():
        for edge in polygon.to_dtype(polygons_dbu).each_edge():
            ends.append((edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y))
    return np.array(ends).reshape(-1, 4)


def distances(points, edges):
    """Distance from each point to the nearest polygon edge; N+ and ties never overlap."""
    best = np.full(len(points), np.inf)
    for x0, y0, x1, y1 in edges:
        dx, dy = x1 - x0, y1 - y0
        t = np.clip(((points[:, 0] - x0) * dx + (points[:, 1] - y0) * dy) / (dx * dx + dy * dy), 0.0, 1.0)
        gap = np.hypot(points[:, 0] - (x0 + t * dx), points[:, 1] - (y0 + t * dy))
        best = np.minimum(best, gap)
    return best


def latchup(layout, cell):
    """Worst distance from N+ active outside the wells to a substrate tie, in um."""
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    nwell = region(layout, cell, NWELL)
    nplus = (activ - psd) - nwell
    ties = (activ & psd) - nwell
    if nplus.is_empty():
        return None
    if ties.is_empty():
        return math.inf
    points = samples(nplus, SAMPLE_UM)
    return float(np.max(distances(points, segments(ties))))


def wide_spacing(layout, cell, layer, width, run):
    """Smallest space beside metal wider than width over a parallel run above run, in um."""
    metal = region(layout, cell, layer)
    half = int(round(width / 2 / layout.dbu))
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return None
    search = int(round(max(2.0, 2 * width) / layout.dbu))
    run_dbu = int(round(run / layout.dbu)) + 1
    pairs = metal.space_check(search, False, db.Metrics.Projection, None, run_dbu)
    edges = wide.edges()
    found = None
    for pair in pairs.each():
        if not (edges.interacting(db.Edges(pair.first)).count() or edges.interacting(db.Edges(pair.second)).count()):
            continue
        gap = pair.distance() * layout.dbu
        found = gap if found is None else min(found, gap)
    return found if found is not None else math.inf


def check(path):
    global polygons_dbu
    print("rule_check: reading %s" % path)
    layout, cell = load(path)
    polygons_dbu = layout.dbu
    failures = 0

    print("rule_check: LU.b, N+ active outside NWell to the nearest substrate tie")
    worst = latchup(layout, cell)
    if worst is None:
        print("LU.b worst_um = none (no N+ active outside NWell)")
    else:
        print("LU.b worst_um = %.2f (limit %.1f)" % (worst, LATCHUP_UM))
        if worst > LATCHUP_UM:
            failures += 1

    for name, layer, width, space, run in WIDE_RULES:
        print("rule_check: %s, space beside %d/%d wider than %g um over a run above %g um"
              % (name, layer[0], layer[1], width, run))
        worst = wide_spacing(layout, cell, layer, width, run)
        if worst is None:
            print("%s worst_um = none (no wide metal)" % name)
            continue
        shown = "none within search" if math.isinf(worst) else "%.3f" % worst
        print("%s worst_um = %s (limit %.2f)" % (name, shown, space))
        if worst < space - 1e-6:
            failures += 1
    return failures


def main(argv):
    if len(argv) != 2:
        print("usage: rule_check.py LAYOUT.gds", file=sys.stderr)
        return 2
    try:
        failures = check(argv[1])
    except BadInput as error:
        print("rule_check: %s" % error, file=sys.stderr)
        return 2
    print("rule_check: %s" % ("PASS" if failures == 0 else "FAIL, %d rule(s) violated" % failures))
    return 0 if failures == 0 else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
