#!/usr/bin/env python3
"""Latch-up tie distance (LU.b) and wide-metal spacing on an SG13G2 layout."""

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db
import numpy as np

# gds layer and datatype, from the layer table of the SG13G2 Layout Rules (chapter 2)
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# LU.b, from section 7.2.2 of the Layout Rules (um)
TIE_DISTANCE = 20.0

# rule, layer, minimum space, and the width and run that must be exceeded (um), from
# sections 5.16, 5.17 and 5.25 of the Layout Rules
SPACING_RULES = [("M1.e", "Metal1", 0.22, 0.3, 1.0), ("M1.f", "Metal1", 0.6, 10.0, 10.0)]
for number in range(2, 6):
    SPACING_RULES += [
        (f"M{number}.e", f"Metal{number}", 0.24, 0.39, 1.0),
        (f"M{number}.f", f"Metal{number}", 0.6, 10.0, 10.0),
    ]
# a recommended rule in the kit, held here as a requirement
SPACING_RULES.append(("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0))

LISTED = 20


class CheckError(Exception):
    pass


def load(path, cell_name):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no such file: {path}")
    if path.stat().st_size == 0:
        raise CheckError(f"empty file: {path}")

    # read and pick the cell
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"cannot read {path}: {error}") from None

    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise CheckError(f"no cell {cell_name} in {path}")
        return layout, cell
    tops = list(layout.top_cells())
    if not tops:
        raise CheckError(f"no cell in {path}")
    if len(tops) > 1:
        names = ", ".join(top.name for top in tops)
        raise CheckError(f"several top cells in {path} ({names}), name one with --cell")
    return layout, tops[0]


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def contours(polygon):
    yield list(polygon.each_point_hull())
    for hole in range(polygon.holes()):
        yield list(polygon.each_point_hole(hole))


def segments(edges):
    array = np.array([[e.p1.x, e.p1.y, e.p2.x, e.p2.y] for e in edges], dtype=float).reshape(-1, 4)
    return array[:, :2], array[:, 2:] - array[:, :2]


def nearest(points, start, span):
    """Distance from each point to the nearest segment."""
    result = np.full(len(points), math.inf)
    if not len(start):
        return result
    length2 = np.maximum((span ** 2).sum(axis=1), 1e-12)
    for first in range(0, len(points), 256):
        chunk = points[first:first + 256, None, :]
        t = np.clip(((chunk - start) * span).sum(axis=2) / length2, 0.0, 1.0)
        foot = start + t[..., None] * span
        result[first:first + 256] = np.sqrt(((chunk - foot) ** 2).sum(axis=2)).min(axis=1)
    return result


def inside(points, start, span):
    """Crossing-number test against every contour edge of a polygon."""
    x, y = points[:, None, 0], points[:, None, 1]
    low, high = start[:, 1], start[:, 1] + span[:, 1]
    straddle = (low <= y) != (high <= y)
    with np.errstate(divide="ignore", invalid="ignore"):
        crossing = start[:, 0] + (y - low) * span[:, 0] / span[:, 1]
    return (straddle & (x < crossing)).sum(axis=1) % 2 == 1


class Ties:
    def __init__(self, ties):
        self.ties = ties.merged()
        self.edges = self.ties.edges()
        self.start, self.span = segments(self.edges.each())

    def near(self, box, distance):
        return Ties(self.ties.interacting(db.Region(box.enlarged(math.ceil(distance)))))

    def distance(self, points):
        # points lie outside every tie, so the nearest tie edge gives the distance
        return nearest(np.asarray(points, dtype=float).reshape(-1, 2), self.start, self.span)

    def corners(self):
        # KLayout keeps the material on the right of every contour, so the left normal
        # points out and a right turn marks a convex corner.
        for polygon in self.ties.each():
            for points in contours(polygon):
                for k, here in enumerate(points):
                    before, after = points[k - 1], points[(k + 1) % len(points)]
                    incoming = (here.x - before.x, here.y - before.y)
                    outgoing = (after.x - here.x, after.y - here.y)
                    first = math.atan2(incoming[0], -incoming[1])
                    turn = math.atan2(incoming[0] * outgoing[1] - incoming[1] * outgoing[0],
                                      incoming[0] * outgoing[0] + incoming[1] * outgoing[1])
                    if turn < 0:
                        yield here.x, here.y, first, turn

    def reach(self, radius):
        """Every point within radius (dbu) of a tie."""
        covered = self.ties + self.edges.extended(0, 0, radius, radius, False)

        # arcs at convex corners, outside the circle by under half a dbu
        step = 2 * math.acos(radius / (radius + 0.5))
        arcs = {}
        for x, y, first, turn in self.corners():
            if (first, turn) not in arcs:
                count = max(math.ceil(-turn / step), 1)
                angles = first + turn * (np.arange(count) + 0.5) / count
                far = radius / math.cos(turn / count / 2)
                points = [(0, 0), (radius * math.cos(first), radius * math.sin(first))]
                points += zip(far * np.cos(angles), far * np.sin(angles))
                points.append((radius * math.cos(first + turn), radius * math.sin(first + turn)))
                arcs[first, turn] = db.Polygon([db.Point(round(px), round(py)) for px, py in points])
            covered.insert(arcs[first, turn].moved(x, y))
        return covered


def farthest_in(polygon, ties):
    """Point of one polygon farthest from any tie and its distance, both in dbu."""
    # best corner
    start, span = segments(polygon.each_edge())
    distances = ties.distance(start)
    best = int(np.argmax(distances))
    point, distance = start[best], distances[best]

    # ties within reach of the polygon
    box = polygon.bbox()
    ties = ties.near(box, distance + math.hypot(box.width(), box.height()) + 2)

    # usual case, corner is farthest
    if (db.Region(polygon) - ties.reach(math.floor(distance) + 2)).is_empty():
        return point, distance

    # The farthest point can lie inside the polygon (between two ties). Square cells are
    # split down to one dbu, and a cell is dropped once its center distance plus half its
    # diagonal cannot beat the best point by half a dbu.
    pitch = max(box.width(), box.height(), 1) / 32
    columns, rows = math.ceil(box.width() / pitch), math.ceil(box.height() / pitch)
    grid = np.meshgrid(box.left + (np.arange(columns) + 0.5) * pitch,
                       box.bottom + (np.arange(rows) + 0.5) * pitch)
    centers = np.column_stack([grid[0].ravel(), grid[1].ravel()])
    while len(centers):
        found = ties.distance(centers)
        within = inside(centers, start, span)
        if within.any():
            k = int(np.argmax(np.where(within, found, -math.inf)))
            if found[k] > distance:
                point, distance = centers[k], found[k]
        if pitch <= 1:
            break
        half_diagonal = pitch / math.sqrt(2)
        alive = (within | (nearest(centers, start, span) <= half_diagonal)) \
            & (found + half_diagonal > distance + 0.5)
        pitch /= 2
        offsets = np.array([[-1, -1], [-1, 1], [1, -1], [1, 1]]) * pitch / 2
        centers = (centers[alive][:, None, :] + offsets).reshape(-1, 2)
    return point, distance


class Result:
    def __init__(self, lines):
        self.lines = lines
        self.violations = []
        self.farthest = None

    def add(self, rule, x, y, figure, text):
        """Figure is the tie distance for LU.b and the space for the others (um)."""
        self.violations.append((rule, x, y, figure))
        listed = sum(1 for violation in self.violations if violation[0] == rule)
        if listed <= LISTED:
            self.lines.append(f"  violation at ({x:.3f}, {y:.3f}): {text}")
        elif listed == LISTED + 1:
            self.lines.append("  (further violations not listed)")


def latchup(layout, cell, result):
    dbu = layout.dbu

    # derived layers of the kit's deck (nactiv, pwell)
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    nactiv = activ - (psd + region(layout, cell, NSD_BLOCK))
    digisub = region(layout, cell, DIGISUB)
    digisub_gap = digisub - digisub.sized(-max(round(0.001 / dbu), 1))
    pwell = db.Region(cell.bbox()) - region(layout, cell, PWELL_BLOCK) \
        - region(layout, cell, NWELL) - digisub_gap
    nplus = (nactiv & pwell).merged()

    # A substrate tie is pSD Activ in PWell, as in section 4.2 of the Layout Rules and the
    # deck's ptap. Neither asks for a contact, so an uncontacted tie counts and is listed.
    ties = (activ & psd & pwell).merged()

    if nplus.is_empty():
        raise CheckError("no N+ Activ outside NWell, so LU.b has nothing to measure")

    result.lines.append(f"LU.b   N+ Activ in PWell within {TIE_DISTANCE:g} um of a substrate tie: "
                        f"{nplus.count()} N+ areas, {ties.count()} ties")
    loose = ties.not_interacting(region(layout, cell, CONT))
    if not loose.is_empty():
        result.lines.append(f"  {loose.count()} ties without Cont, counted as the deck counts them")

    if ties.is_empty():
        result.lines.append("  no substrate tie in the cell")
        for polygon in nplus.each():
            center = polygon.bbox().center()
            result.add("LU.b", center.x * dbu, center.y * dbu, math.inf, "no tie")
        return

    # worst point over all N+
    tie_set = Ties(ties)
    farthest = [farthest_in(polygon, tie_set) for polygon in nplus.each()]
    point, distance = max(farthest, key=lambda found: found[1])
    result.farthest = (point[0] * dbu, point[1] * dbu, distance * dbu)
    result.lines.append(f"  farthest N+ point ({point[0] * dbu:.3f}, {point[1] * dbu:.3f}) "
                        f"at {distance * dbu:.3f} um from a tie")

    # Every portion of N+ beyond the distance is a violation. The kit's deck flags only
    # N+ areas that lie wholly beyond it, so it passes an area that is partly too far.
    outside = nplus - tie_set.reach(round(TIE_DISTANCE / dbu))
    found = [farthest_in(piece, tie_set) for piece in outside.merged().each()]
    for point, distance in sorted(found, key=lambda found: -found[1]):
        result.add("LU.b", point[0] * dbu, point[1] * dbu, distance * dbu,
                   f"{distance * dbu:.3f} um from the nearest tie")


def spacing(layout, cell, rule, metal, result):
    name, layer, space, width, run = rule
    dbu = layout.dbu
    heading = f"{name:6s} {layer} space {space:g} um beside width > {width:g} um, run > {run:g} um:"
    if metal.is_empty():
        result.lines.append(f"{heading} nothing drawn, not checked")
        return

    # A line is wide where it survives an opening by half the width, and the run is
    # taken against that wide part alone, as in the kit's deck.
    half = round(width / 2 / dbu)
    wide = metal
    if name == "TM2.bR":
        # not checked inside IND
        wide = metal - region(layout, cell, IND)
    wide = wide.sized(-half).sized(half)

    # Shielding is off, because the wide part's own edges would shield a wide neighbour
    # and hide every pair of two wide lines (the kit's deck misses those pairs).
    pairs = metal.separation_check(wide, round(space / dbu), False, db.Metrics.Projection,
                                   None, round(run / dbu) + 1, None, False)
    result.lines.append(f"{heading} {wide.count()} wide parts of {metal.count()} shapes")

    # one place per merged marker
    found = []
    for place in pairs.polygons(1).merged().each():
        box = place.bbox()
        members = [pair for pair in pairs.each() if box.contains(pair.bbox().center())]
        gap = min(pair.distance() for pair in members) * dbu
        overlap = max(min(pair.first.length(), pair.second.length()) for pair in members) * dbu
        found.append((box.center().x * dbu, box.center().y * dbu, gap, overlap))
    for x, y, gap, overlap in sorted(found):
        result.add(name, x, y, gap, f"space {gap:.3f} um, run {overlap:.3f} um")


def check(path, cell_name=None):
    """Measure every rule; raises CheckError when the layout cannot be checked."""
    layout, cell = load(path, cell_name)
    result = Result([f"cell {cell.name} of {path}, dbu {layout.dbu:g} um"])

    # nothing to measure must not pass
    metals = {layer: region(layout, cell, number) for layer, number in METALS.items()}
    if all(shapes.is_empty() for shapes in metals.values()):
        raise CheckError("no Metal1 to Metal5 or TopMetal2, so the spacing rules have nothing to measure")

    latchup(layout, cell, result)
    for rule in SPACING_RULES:
        spacing(layout, cell, rule, metals[rule[1]], result)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to check (default: the only top cell)")
    args = parser.parse_args(argv)

    try:
        result = check(args.gds, args.cell)
    except CheckError as error:
        print(f"error: {error}", file=sys.stderr)
        print("RULES ERROR")
        return 2

    print("\n".join(result.lines))
    count = len(result.violations)
    if count:
        print(f"RULES FAIL ({count} violation{'s' if count > 1 else ''})")
        return 1
    print("RULES PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
