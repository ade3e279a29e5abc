"""Our own figures for two kit rules: the latch-up tie distance (LU.b) and the wide-metal spacing.

The kit's DRC deck remains the check. These figures say how much room the drawn core keeps.
"""

import sys

import klayout.db as db
import numpy as np

LU_B_MAX = 20.0
SAMPLE = 0.25

# (rule, layer, line wider than, parallel run above, smallest space) from the kit's rule tables
WIDE_METAL = [
    ("M1.e", (8, 0), 0.3, 1.0, 0.22),
    ("M1.f", (8, 0), 10.0, 10.0, 0.6),
    *[(f"M{n}.e", layer, 0.39, 1.0, 0.24) for n, layer in zip(range(2, 6), [(10, 0), (30, 0), (50, 0), (67, 0)])],
    *[(f"M{n}.f", layer, 10.0, 10.0, 0.6) for n, layer in zip(range(2, 6), [(10, 0), (30, 0), (50, 0), (67, 0)])],
    ("TM2.bR", (134, 0), 5.0, 50.0, 5.0),
]


def flat_region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def boxes_of(region):
    """Rectangles that cover a Manhattan region exactly, as an (n, 4) array in um."""
    rows = []
    for polygon in region.each():
        for piece in polygon.decompose_trapezoids():
            box = piece.bbox()
            rows.append((box.left, box.bottom, box.right, box.top))
    return np.array(rows, dtype=float).reshape(-1, 4)


def sample_points(region, dbu):
    points = []
    for polygon in region.each():
        box = polygon.bbox()
        step = max(1, int(SAMPLE / dbu))
        for x in range(box.left, box.right + 1, step):
            for y in range(box.bottom, box.top + 1, step):
                if polygon.inside(db.Point(x, y)):
                    points.append((x, y))
        points += [(point.x, point.y) for point in polygon.each_point_hull()]
    return np.array(points, dtype=float).reshape(-1, 2)


def tie_distance(layout, cell):
    """Largest distance in um from any N+ active outside an NWell to a p+ tie on the substrate.

    A p+ strip on nBuLay ties an isolated p-well (the isolbox) to its own net, not the
    substrate, so it is no tie here.
    """
    dbu = layout.dbu
    active = flat_region(layout, cell, (1, 0))
    psd = flat_region(layout, cell, (14, 0))
    nwell = flat_region(layout, cell, (31, 0))
    buried = flat_region(layout, cell, (32, 0))
    nplus = active - psd - nwell
    ties = (active & psd) - nwell - buried
    if nplus.is_empty():
        return 0.0
    if ties.is_empty():
        return float("inf")
    points = sample_points(nplus, dbu)
    worst = 0.0
    tie_boxes = boxes_of(ties)
    for chunk in np.array_split(points, max(1, len(points) // 4000)):
        px, py = chunk[:, :1], chunk[:, 1:]
        dx = np.maximum(np.maximum(tie_boxes[:, 0] - px, px - tie_boxes[:, 2]), 0)
        dy = np.maximum(np.maximum(tie_boxes[:, 1] - py, py - tie_boxes[:, 3]), 0)
        worst = max(worst, float(np.hypot(dx, dy).min(axis=1).max()))
    return worst * dbu


def wide_spacing(layout, cell, layer, width, run, space):
    """Smallest space in um beside lines wider than width over a run above run, or None if
    no such pair lies within three times the rule's space."""
    dbu = layout.dbu
    metal = flat_region(layout, cell, layer)
    half = int(round(width / 2 / dbu))
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return None
    wide_hull = wide.sized(1)
    pairs = metal.space_check(int(round(3 * space / dbu)), False, db.Metrics.Projection, None, int(round(run / dbu)))
    smallest = None
    for pair in pairs.each():
        beside_wide = any(wide_hull.interacting(db.Region(edge.bbox().enlarged(1, 1))).count()
                          for edge in (pair.first, pair.second))
        if beside_wide:
            distance = pair.distance() * dbu
            smallest = distance if smallest is None else min(smallest, distance)
    return smallest


def figures(gds, cell_name=None):
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(cell_name) if cell_name else layout.top_cell()
    result = {"LU.b": (tie_distance(layout, cell), LU_B_MAX)}
    for rule, layer, width, run, space in WIDE_METAL:
        result[rule] = (wide_spacing(layout, cell, layer, width, run, space), space)
    return result


def passes(rule, value, limit):
    if value is None:
        return True
    return value <= limit if rule == "LU.b" else value >= limit - 1e-6


def report(gds, cell_name=None):
    lines, failed = [], False
    for rule, (value, limit) in figures(gds, cell_name).items():
        ok = passes(rule, value, limit)
        failed |= not ok
        if rule == "LU.b":
            lines.append(f"{rule} tie distance = {value:.2f} um (at most {limit} um){'' if ok else '  FAILS'}")
        elif value is None:
            lines.append(f"{rule} space beside wide lines = none within {3 * limit:.2f} um (at least {limit} um)")
        else:
            lines.append(f"{rule} space beside wide lines = {value:.3f} um (at least {limit} um){'' if ok else '  FAILS'}")
    return lines, failed


if __name__ == "__main__":
    text, bad = report(sys.argv[1], sys.argv[2] if len(sys.argv) > 2 else None)
    print("\n".join(text))
    sys.exit(1 if bad else 0)
