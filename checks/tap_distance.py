# ==============================================================================
# tap_distance.py
# Greatest distance from bitcell diffusion to its taps
# ==============================================================================

# usage: $PYTHON_EXE checks/tap_distance.py [--rule-um D] [--cell NAME] LAYOUT.gds
#
# A missing tap strip leaves the wells joined through their neighbours, so
# extraction and LVS cannot see it. Every point of the bitcell's diffusion must
# lie within the rule distance of a tap of its own well: an n-tap in the same
# connected n-well, or a p-tap outside every n-well for substrate diffusion.
# The kit's latch-up rules (LU.2, LU.3) are judged elsewhere and not here.

import argparse
import math
import os
import sys

# The check makes no use of BLAS, whose threads take longer to start than a
# small layout takes to check.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

try:
    import numpy
    import klayout.db as db
except ImportError as error:
    print(f"error: {error}")
    print("tap_distance: fail")
    sys.exit(1)

# Half the tap-strip pitch of 4 x 2.44 + 0.84 um
RULE_UM = 5.30

DIFFUSION = (65, 20)
TAP       = (65, 44)
NWELL     = (64, 20)

GRID_UM      = 1e-4
TOLERANCE_UM = 1e-3
ROUNDS       = 80
PIECES       = 50000
SLIVER       = 1000
CHUNK        = 512

GDS_HEADER = b"\x00\x06\x00\x02"


class CheckError(Exception):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise CheckError(message)


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

def load(path):
    if not os.path.isfile(path):
        raise CheckError(f"{path} is missing")
    if os.path.getsize(path) == 0:
        raise CheckError(f"{path} is empty")
    with open(path, "rb") as handle:
        if handle.read(4) != GDS_HEADER:
            raise CheckError(f"{path} is not a GDS stream")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"{path} could not be read: {error}")

    tops = list(layout.top_cells())
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise CheckError(f"{path} must hold exactly one top cell, not {len(tops)} ({names})")
    return layout, tops[0]


# Shapes are scaled to a 0.1 nm grid so that boolean results round far below
# the reported precision.
def collect(layout, top, layer, cell=None):
    index = layout.find_layer(db.LayerInfo(*layer))
    if index is None:
        return db.Region()
    shapes = top.begin_shapes_rec(index)
    if cell is not None:
        shapes.unselect_all_cells()
        shapes.select_cells([cell.cell_index()])
    scale = db.ICplxTrans(layout.dbu / GRID_UM)
    return db.Region(shapes).transformed(scale).merged()


# ------------------------------------------------------------------------------
# Exact distance to the taps
# ------------------------------------------------------------------------------

def outlines(region):
    return [numpy.array([(point.x, point.y) for point in piece.each_point()], dtype=float)
            for polygon in region.each() for piece in polygon.decompose_convex()]


class Taps:
    def __init__(self, region):
        pieces = outlines(region)
        self.count = len(pieces)
        self.owner = numpy.repeat(numpy.arange(self.count), [len(piece) for piece in pieces])
        ends = [numpy.roll(piece, -1, axis=0) for piece in pieces]
        self.edges = numpy.hstack([numpy.vstack(pieces), numpy.vstack(ends)])

    # distance from every point to each chosen tap piece, zero inside it
    def matrix(self, points, chosen):
        mask = numpy.isin(self.owner, chosen)
        edges = self.edges[mask]
        owner = self.owner[mask]
        starts = numpy.flatnonzero(numpy.r_[True, owner[1:] != owner[:-1]])
        x1, y1, x2, y2 = (edges[:, column] for column in range(4))
        dx = x2 - x1
        dy = y2 - y1
        length = numpy.maximum(dx * dx + dy * dy, 1e-30)
        result = numpy.empty((len(points), len(starts)))

        for start in range(0, len(points), CHUNK):
            block = points[start:start + CHUNK]
            px = block[:, 0:1]
            py = block[:, 1:2]

            # nearest point of every edge
            along = numpy.clip(((px - x1) * dx + (py - y1) * dy) / length, 0.0, 1.0)
            gap = numpy.hypot(px - x1 - along * dx, py - y1 - along * dy)
            gap = numpy.minimum.reduceat(gap, starts, axis=1)

            # inside a piece, by crossing count
            spans = (y1 > py) != (y2 > py)
            height = numpy.where(spans, dy, 1.0)
            crossing = spans & (px < x1 + (py - y1) * dx / height)
            inside = numpy.add.reduceat(crossing, starts, axis=1) % 2 == 1

            result[start:start + CHUNK] = numpy.where(inside, 0.0, gap)
        return result


# ------------------------------------------------------------------------------
# Greatest distance
# ------------------------------------------------------------------------------

def halves(outline, axis):
    value = (outline[:, axis].min() + outline[:, axis].max()) / 2
    low, high = [], []
    for index, point in enumerate(outline):
        following = outline[(index + 1) % len(outline)]
        if point[axis] <= value:
            low.append(point)
        if point[axis] >= value:
            high.append(point)
        if (point[axis] - value) * (following[axis] - value) < 0:
            share = (value - point[axis]) / (following[axis] - point[axis])
            crossing = point + (following - point) * share
            crossing[axis] = value
            low.append(crossing)
            high.append(crossing)
    return [numpy.array(low), numpy.array(high)]


class Search:
    def __init__(self, taps):
        self.taps = taps
        self.chosen = numpy.arange(taps.count)
        self.lower = -1.0
        self.worst = None

    # Distance to a convex tap piece is convex, so over a convex diffusion
    # piece it peaks at a corner. The least such peak over the tap pieces is
    # the piece's ceiling, exact when its corners share their nearest tap.
    def measure(self, pieces):
        points = numpy.vstack(pieces)
        starts = numpy.cumsum([0] + [len(piece) for piece in pieces[:-1]])
        matrix = self.taps.matrix(points, self.chosen)

        nearest = matrix.min(axis=1)
        best = int(numpy.argmax(nearest))
        if nearest[best] > self.lower:
            self.lower, self.worst = nearest[best], points[best]

        floors = numpy.minimum.reduceat(matrix, starts, axis=0)
        ceilings = numpy.maximum.reduceat(matrix, starts, axis=0).min(axis=1)
        return floors, ceilings

    # Only taps that come within a piece's ceiling of some point of it can be
    # nearest anywhere in it.
    def narrow(self, pieces, floors, ceilings):
        spans = numpy.array([numpy.hypot(*numpy.ptp(piece, axis=0)) for piece in pieces])
        near = (floors - spans[:, None] <= ceilings[:, None]).any(axis=0)
        self.chosen = self.chosen[near]


# Corner distances are exact, and pieces are halved until each ceiling is within 1 nm of them.
def greatest(diffusion, tap_region):
    search = Search(Taps(tap_region))
    tolerance = TOLERANCE_UM / GRID_UM
    pieces = outlines(diffusion)
    floors, ceilings = search.measure(pieces)

    for _ in range(ROUNDS):
        unsettled = numpy.flatnonzero(ceilings > search.lower + tolerance)
        if len(unsettled) == 0:
            return search.lower * GRID_UM, search.worst * GRID_UM
        if len(unsettled) > PIECES:
            raise CheckError(f"the search left {len(unsettled)} pieces unsettled")
        pieces = [pieces[index] for index in unsettled]
        search.narrow(pieces, floors[unsettled], ceilings[unsettled])

        # Halve each piece across x and across y and keep the pair with the
        # lower ceilings, so that a ridge of equal distance along an axis is
        # not cut along its length. A tie or a sliver is cut across its
        # longer side, so that every piece keeps shrinking.
        children = [half for piece in pieces for axis in (0, 1) for half in halves(piece, axis)]
        floors, ceilings = search.measure(children)
        sums = ceilings.reshape(-1, 2, 2).sum(axis=2)
        sizes = numpy.array([numpy.ptp(piece, axis=0) for piece in pieces])
        longer = numpy.argmax(sizes, axis=1)
        sliver = sizes.max(axis=1) > SLIVER * sizes.min(axis=1)
        tie = numpy.abs(sums[:, 0] - sums[:, 1]) <= 1e-3
        axis = numpy.where(tie | sliver, longer, numpy.argmin(sums, axis=1))
        keep = (4 * numpy.arange(len(pieces))[:, None] + 2 * axis[:, None] + [0, 1]).ravel()
        pieces = [children[index] for index in keep]
        floors, ceilings = floors[keep], ceilings[keep]
    raise CheckError(f"the search did not close within {ROUNDS} rounds")


# ------------------------------------------------------------------------------
# Wells
# ------------------------------------------------------------------------------

def coordinates(point):
    return f"({point[0]:.3f}, {point[1]:.3f})"


# A cell drawn flat, such as the row decoder, is named as the top cell, and
# then all of its diffusion is judged.
def judge(layout, top, cell_name, rule):
    if cell_name == top.name:
        diffusion = collect(layout, top, DIFFUSION)
    else:
        cell = layout.cell(cell_name)
        if cell is None or cell.cell_index() not in top.called_cells():
            raise CheckError(f"the layout holds no instance of {cell_name}")
        diffusion = collect(layout, top, DIFFUSION, cell)
    taps      = collect(layout, top, TAP)
    wells     = collect(layout, top, NWELL)
    if diffusion.is_empty():
        raise CheckError(f"{cell_name} holds no diffusion on {DIFFUSION[0]}/{DIFFUSION[1]}")

    problems = []
    lines = []

    # n-well, one connected region at a time
    measured = []
    holding = wells.overlapping(diffusion)
    for well in holding.each():
        region = db.Region(well)
        inside = diffusion & region
        if inside.is_empty():
            continue
        own = taps & region
        if own.is_empty():
            centre = well.bbox().center()
            place = coordinates((centre.x * GRID_UM, centre.y * GRID_UM))
            problems.append(f"n-well at {place} holds no tap")
            continue
        measured.append(greatest(inside, own))
    if holding.is_empty():
        problems.append(f"no diffusion of {cell_name} lies in an n-well")
    elif measured:
        lines.append(("n-well", max(measured, key=lambda result: result[0])))
    else:
        lines.append(("n-well", None))

    # substrate
    outside = diffusion - wells
    substrate_taps = taps - wells
    if outside.is_empty():
        problems.append(f"no diffusion of {cell_name} lies outside the n-wells")
    elif substrate_taps.is_empty():
        problems.append("no p-tap lies outside the n-wells for the substrate diffusion")
        lines.append(("substrate", None))
    else:
        lines.append(("substrate", greatest(outside, substrate_taps)))

    for problem in problems:
        print(problem)
    passed = not problems
    for kind, result in lines:
        if result is None:
            print(f"{kind}: no tap of its own well, rule {rule:.3f} um")
            continue
        distance, point = result
        verdict = "" if distance <= rule else ", past the rule"
        print(f"{kind}: greatest distance {distance:.3f} um at {coordinates(point)}, "
              f"rule {rule:.3f} um{verdict}")
        passed = passed and distance <= rule
    return passed


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(arguments):
    parser = Parser(prog="checks/tap_distance.py")
    parser.add_argument("--rule-um", type=float, default=RULE_UM)
    parser.add_argument("--cell", default="wakel_bitcell")
    parser.add_argument("layout")
    options = parser.parse_args(arguments)
    if not math.isfinite(options.rule_um) or options.rule_um <= 0:
        raise CheckError(f"--rule-um {options.rule_um} is not a positive distance")

    layout, top = load(options.layout)
    return judge(layout, top, options.cell, options.rule_um)


if __name__ == "__main__":
    try:
        passed = main(sys.argv[1:])
    except CheckError as error:
        print(f"error: {error}")
        passed = False
    except Exception as error:
        print(f"error: {type(error).__name__}: {error}")
        passed = False
    print(f"tap_distance: {'pass' if passed else 'fail'}")
    sys.exit(0 if passed else 1)
