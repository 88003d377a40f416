"""Latch-up tie and wide-line space rules."""

import argparse
import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import numpy

LAYERS = {
    "Activ": (1, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0), "pSD": (14, 0),
    "Metal3": (30, 0), "NWell": (31, 0), "Metal4": (50, 0), "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# SG13G2 Layout Rules, section Latch-up (LU.b)
TIE_REACH = 20.0
CIRCLE_SIDES = 256

# SG13G2 Layout Rules, sections Metal1, Metal(n) and TopMetal2:
# (rule, layer, width above, parallel run above, space), lengths in um
WIDE_SPACE = [
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    *[(f"M{n}.e", f"Metal{n}", 0.39, 1.0, 0.24) for n in range(2, 6)],
    *[(f"M{n}.f", f"Metal{n}", 10.0, 10.0, 0.6) for n in range(1, 6)],
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]


class LayoutError(ValueError):
    """The GDS or its top cell cannot be read."""


@dataclass
class Violation:
    rule: str
    layer: str
    x: float
    y: float
    value: float
    limit: float
    what: str

    def __str__(self):
        place = f"{self.rule} {self.layer} at ({self.x:.3f}, {self.y:.3f}) um"
        if math.isinf(self.value):
            return f"{place}: {self.what}"
        return f"{place}: {self.what} {self.value:.3f} um, limit {self.limit:g} um"


@dataclass
class Result:
    rule: str
    checked: str
    violations: list = field(default_factory=list)

    def __str__(self):
        return f"{self.rule}: {self.checked}, violations: {len(self.violations)}"


def load_top(path, cell_name):
    """Return (layout, cell) of one top cell, refusing a missing or unreadable GDS."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: cannot read as GDS ({error})") from None
    cell = layout.cell(cell_name)
    if cell is None:
        tops = ", ".join(sorted(top.name for top in layout.top_cells())[:8]) or "none"
        raise LayoutError(f"{path}: no cell {cell_name!r} (top cells: {tops})")
    return layout, cell


def shapes(layout, cell, name):
    """Return the merged shapes of one layer, flattened from the cell down."""
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def circle(radius):
    """Return a polygon with its corners on a circle of the given radius in dbu."""
    corners = [db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_SIDES)),
                        round(radius * math.sin(2 * math.pi * k / CIRCLE_SIDES)))
               for k in range(CIRCLE_SIDES)]
    return db.Polygon(corners)


def tie_distances(ties, points):
    """Return each point's distance to the nearest tie edge, in the points' unit."""
    starts, ends = [], []
    for polygon in ties.each():
        for edge in polygon.each_edge():
            starts.append((edge.p1.x, edge.p1.y))
            ends.append((edge.p2.x, edge.p2.y))
    starts = numpy.array(starts, dtype=float)
    direction = numpy.array(ends, dtype=float) - starts
    length2 = numpy.maximum((direction ** 2).sum(axis=1), 1e-12)

    # Nearest point of every edge, a block of points at a time
    points = numpy.array(points, dtype=float)
    nearest = numpy.empty(len(points))
    block = max(1, 1_000_000 // len(starts))
    for first in range(0, len(points), block):
        offset = points[first:first + block, None, :] - starts[None, :, :]
        along = numpy.clip((offset * direction).sum(axis=2) / length2, 0.0, 1.0)
        gap = offset - along[:, :, None] * direction[None, :, :]
        nearest[first:first + block] = numpy.sqrt((gap ** 2).sum(axis=2)).min(axis=1)
    return nearest


def sample_points(polygon, count=2000):
    """Return the polygon's corners and a grid of about count points inside it."""
    points = [(point.x, point.y) for point in polygon.each_point_hull()]
    for hole in range(polygon.holes()):
        points += [(point.x, point.y) for point in polygon.each_point_hole(hole)]
    box = polygon.bbox()
    step = max(1, int(math.sqrt(box.width() * box.height() / count)))
    for x in range(box.left + step // 2, box.right, step):
        for y in range(box.bottom + step // 2, box.top, step):
            if polygon.inside(db.Point(x, y)):
                points.append((x, y))
    return points


def latchup_ties(layout, cell):
    """LU.b: every part of an N+ area outside NWell lies within 20 um of a contacted tie."""
    unit = layout.dbu
    activ = shapes(layout, cell, "Activ")
    psd = shapes(layout, cell, "pSD")
    nwell = shapes(layout, cell, "NWell")
    contacted = shapes(layout, cell, "Cont") & shapes(layout, cell, "Metal1")

    # N+ areas and contacted p+ ties in the substrate
    nplus = (activ - psd - nwell).merged()
    pplus = (activ & psd) - nwell
    ties = pplus.interacting(contacted & pplus).merged()
    result = Result("LU.b", f"N+ areas: {nplus.count()}, contacted substrate ties: {ties.count()}")

    # Grow each tie by the reach with round corners
    # The circle's corners lie on the radius, so the grown tie falls short of the true
    # 20 um by at most 20 um * (1 - cos(pi/256)) = 1.5 nm. The check can fail a point
    # that is that much closer than 20 um, never pass one that is farther.
    reach = ties.minkowski_sum(circle(TIE_REACH / unit)) if ties.count() else db.Region()
    uncovered = nplus - reach

    # Report the farthest sampled point of each uncovered part
    # Pass or fail comes from the grown ties alone. The sampled figure can fall short of
    # the true worst point by up to one grid step, about 0.1 um on a part of 20 um2.
    for polygon in uncovered.each():
        points = sample_points(polygon)
        if ties.count():
            distances = tie_distances(ties, points)
            worst = int(numpy.argmax(distances))
            x, y = points[worst]
            value = float(distances[worst]) * unit
            what = "N+ Activ outside NWell, distance to the nearest contacted tie"
        else:
            x, y = polygon.bbox().center().x, polygon.bbox().center().y
            value = math.inf
            what = "N+ Activ outside NWell, no contacted tie in the cell"
        result.violations.append(Violation("LU.b", "Activ", x * unit, y * unit, value,
                                           TIE_REACH, what))
    return result


def overlap(segment, edge):
    """Return the length of the segment's projection that falls on the edge."""
    length = edge.length()
    if length == 0:
        return 0.0
    ux, uy = (edge.p2.x - edge.p1.x) / length, (edge.p2.y - edge.p1.y) / length
    ends = [(point.x - edge.p1.x) * ux + (point.y - edge.p1.y) * uy
            for point in (segment.p1, segment.p2)]
    return max(0.0, min(max(ends), length) - max(min(ends), 0.0))


def wide_run(pair, wide_edges):
    """Return the longest parallel run of the pair measured along a wide line's edge."""
    run = 0.0
    for edge, other in ((pair.first, pair.second), (pair.second, pair.first)):
        for segment in (db.Edges([edge]) & wide_edges).each():
            run = max(run, overlap(segment, other))
    return run


def wide_space(layout, cell, rule, layer, width, run, space):
    """Space from a line wider than width to its neighbours along a run above run."""
    unit = layout.dbu
    metal = shapes(layout, cell, layer)

    # Keep the parts wider than the width and their outer edges
    half = round(width / 2 / unit)
    wide = metal.sized(-half).sized(half)
    wide_edges = wide.edges() & metal.edges()
    result = Result(rule, f"{layer} shapes: {metal.count()}, wider than {width:g} um: "
                          f"{wide.count()}")

    # Find close facing edges with a long run, then keep those along a wide line
    # Checking the layer against its own wide part would be shorter, but the wide part's
    # edges lie on the layer's edges and shield the space between two wide lines, which
    # then goes unreported. The space check runs on the layer alone for that reason.
    limit = round(run / unit) + 1
    pairs = metal.space_check(round(space / unit), metrics=db.Region.Projection,
                              min_projection=limit)
    for pair in pairs.each():
        if wide_run(pair, wide_edges) < limit:
            continue
        center = pair.bbox().center()
        result.violations.append(Violation(
            rule, layer, center.x * unit, center.y * unit, pair.distance() * unit, space,
            f"space beside a line wider than {width:g} um over a run above {run:g} um"))
    return result


def check(path, cell_name, report=print):
    """Run every rule on one top cell and return the results."""
    layout, cell = load_top(path, cell_name)
    report(f"checking {path}, cell {cell_name}")
    results = []

    def note(result):
        report(str(result))
        for violation in result.violations:
            report(f"  {violation}")
        results.append(result)

    note(latchup_ties(layout, cell))
    for row in WIDE_SPACE:
        note(wide_space(layout, cell, *row))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--cell", required=True, help="top cell to check")
    args = parser.parse_args(argv)

    try:
        results = check(args.gds, args.cell)
    except LayoutError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    broken = [result for result in results if result.violations]
    count = sum(len(result.violations) for result in broken)
    if broken:
        print(f"FAIL: violations: {count} ({', '.join(result.rule for result in broken)})")
        return 1
    print(f"PASS: rules checked: {len(results)}, violations: 0")
    return 0


if __name__ == "__main__":
    sys.exit(main())
