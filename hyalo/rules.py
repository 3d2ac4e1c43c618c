"""Latch-up and wide-line spacing rules of IHP SG13G2, measured on a flattened GDS cell."""
import math
import sys
from pathlib import Path

import gdstk
import numpy as np

GRID = 1e-3
ARC_POINTS = 720
SAMPLES = 64
CHUNK = 1_000_000

# layer and datatype, as in the kit's sg13g2.lyp
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {"metal1": (8, 0), "metal2": (10, 0), "metal3": (30, 0), "metal4": (50, 0), "metal5": (67, 0),
          "topmetal2": (134, 0)}
LAYERS = [ACTIV, NSD_BLOCK, PSD, IND, NWELL, PWELL_BLOCK, *METALS.values()]

LU_B = 20.0

# figure, metal, space, width, run, from the kit's sg13g2_tech_default.json
SPACE_RULES = (
    [("wide_space_metal1", "metal1", 0.22, 0.3, 1.0)]
    + [(f"wide_space_metal{n}", f"metal{n}", 0.24, 0.39, 1.0) for n in range(2, 6)]
    # metal1 has the 0.6 um rule too, as the deck's M1.f, and the spec's 0.6 um clause follows both metals
    + [(f"wide10_space_metal{n}", f"metal{n}", 0.6, 10.0, 10.0) for n in range(1, 6)]
    + [("wide_space_topmetal2", "topmetal2", 5.0, 5.0, 50.0)]
)


class RuleError(Exception):
    """A cell whose rules cannot be measured."""


def load(path, name):
    """Merged polygons of each layer of the named cell, flattened, in um."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    try:
        library = gdstk.read_gds(str(path), unit=1e-6)
    except OSError as error:
        raise RuleError(f"{path}: not a readable GDS file ({error})") from None
    cells = {cell.name: cell for cell in library.cells}
    if name not in cells:
        raise RuleError(f"{path}: no cell {name}")

    found = {key: [] for key in LAYERS}
    for polygon in cells[name].get_polygons():
        key = (polygon.layer, polygon.datatype)
        if key in found:
            found[key].append(polygon)
    if not found[ACTIV]:
        raise RuleError(f"{path}: cell {name} has no Activ")
    if not found[METALS["metal1"]]:
        raise RuleError(f"{path}: cell {name} has no Metal1")
    return {key: gdstk.boolean(polygons, [], "or", precision=GRID) for key, polygons in found.items()}


def edges(polygons):
    starts = np.concatenate([polygon.points for polygon in polygons])
    ends = np.concatenate([np.roll(polygon.points, -1, axis=0) for polygon in polygons])
    return starts, ends


def nearest(points, starts, ends):
    """Distance from each point to the nearest segment, and the nearest point on it."""
    direction = ends - starts
    squared = np.maximum((direction ** 2).sum(axis=1), 1e-30)
    distances = np.empty(len(points))
    feet = np.empty_like(points)
    step = max(1, CHUNK // len(starts))
    for first in range(0, len(points), step):
        chunk = points[first:first + step, None, :]
        along = np.clip(((chunk - starts) * direction).sum(axis=2) / squared, 0.0, 1.0)
        foot = starts + along[..., None] * direction
        distance = np.hypot(*np.moveaxis(chunk - foot, 2, 0))
        best = distance.argmin(axis=1)
        rows = np.arange(len(best))
        distances[first:first + step] = distance[rows, best]
        feet[first:first + step] = foot[rows, best]
    return distances, feet


def closest(first, second):
    """Smallest distance between two sets of segments, as (starts, ends), and the two points that have it."""
    first_points, second_points = np.concatenate(first), np.concatenate(second)
    forward, forward_feet = nearest(first_points, *second)
    backward, backward_feet = nearest(second_points, *first)
    if forward.min() <= backward.min():
        return forward.min(), first_points[forward.argmin()], forward_feet[forward.argmin()]
    return backward.min(), backward_feet[backward.argmin()], second_points[backward.argmin()]


# latch-up

def latchup(layers):
    """Parts of N+ Activ in PWell farther than LU_B from every ptap, and the ptaps.

    Follows the deck's derivations: N+ is Activ outside pSD and nSD block, PWell is
    outside NWell and PWell block, and a ptap is pSD Activ in PWell.
    """
    nplus = gdstk.boolean(layers[ACTIV], layers[PSD] + layers[NSD_BLOCK], "not", precision=GRID)
    wells = layers[NWELL] + layers[PWELL_BLOCK]
    nplus_pwell = gdstk.boolean(nplus, wells, "not", precision=GRID)
    pactiv = gdstk.boolean(layers[ACTIV], layers[PSD], "and", precision=GRID)
    ptap = gdstk.boolean(pactiv, wells, "not", precision=GRID)

    reach = gdstk.offset(ptap, LU_B, join="round", tolerance=ARC_POINTS, precision=GRID, use_union=True)
    return gdstk.boolean(nplus_pwell, reach, "not", precision=GRID), ptap


def farthest(pieces, ties):
    """The point of the pieces farthest from the ties and its distance, taken over their corners and over a grid
    in each piece that could hold a farther point."""
    boxes = np.array([piece.bounding_box() for piece in pieces])
    if not ties:
        return math.inf, boxes[0].mean(axis=0)
    segments = edges(ties)
    corners = np.concatenate([piece.points for piece in pieces])
    distances, _ = nearest(corners, *segments)

    # a piece's points lie within half its diagonal of its centre
    reach = nearest(boxes.mean(axis=1), *segments)[0] + np.hypot(*(boxes[:, 1] - boxes[:, 0]).T) / 2
    points = [corners]
    for index in np.flatnonzero(reach > distances.max()):
        low, high = boxes[index]
        pitch = max(max(high - low) / SAMPLES, GRID)
        x, y = np.meshgrid(np.arange(low[0], high[0] + pitch, pitch), np.arange(low[1], high[1] + pitch, pitch))
        grid = np.column_stack([x.ravel(), y.ravel()])
        points.append(grid[np.array(gdstk.inside(grid, [pieces[index]]), dtype=bool)])
    points = np.concatenate(points)
    distances, _ = nearest(points, *segments)
    return distances.max(), points[distances.argmax()]


# wide-line spacing

def opening(polygons, width):
    """Parts wider than width: shrunk and regrown by half of it."""
    shrunk = gdstk.offset(polygons, -width / 2, join="miter", precision=GRID, use_union=True)
    grown = gdstk.offset(shrunk, width / 2, join="miter", precision=GRID, use_union=True)
    return gdstk.boolean(grown, polygons, "and", precision=GRID)


def sections(polygons, axis, cuts=()):
    """Cross-sections of polygons in slabs across axis, cut at their corners and at cuts, as (low, high, starts,
    ends) for each slab, where starts and ends hold each interval's bounds along axis at the slab's two sides."""
    # axis first; the swap is its own inverse, so it also turns the results back
    swap = [axis, 1 - axis]
    first, last = (points[:, swap] for points in edges(polygons))
    lowest, highest = np.minimum(first[:, 1], last[:, 1]), np.maximum(first[:, 1], last[:, 1])
    levels = np.unique(np.concatenate([first[:, 1], cuts]))
    for low, high in zip(levels[:-1], levels[1:]):
        spanning = (lowest < (low + high) / 2) & (highest > (low + high) / 2)
        begin, end = first[spanning], last[spanning]
        slope = (end[:, 0] - begin[:, 0]) / (end[:, 1] - begin[:, 1])
        at = np.column_stack([begin[:, 0] + slope * (level - begin[:, 1]) for level in (low, high)])

        # intervals by winding
        order = np.argsort(at.sum(axis=1), kind="stable")
        winding = np.cumsum(np.sign(end[:, 1] - begin[:, 1])[order])
        opens = order[(winding != 0) & (np.concatenate([[0], winding[:-1]]) == 0)]
        closes = order[winding == 0]
        yield low, high, at[opens], at[closes]


def box(along, across, axis):
    corners = np.array([[along[0], across[0]], [along[1], across[0]], [along[1], across[1]], [along[0], across[1]]])
    return gdstk.Polygon(corners[:, [axis, 1 - axis]])


def sweep(wide, space, axis):
    """Strips of width space beside the wide parts' edges that face along axis, as (strips, bases) for each
    side, where the bases are the segments of edge that the strips stand on."""
    sides = {-1: ([], []), 1: ([], [])}
    for low, high, starts, ends in sections(wide, axis):
        for side, bounds in [(-1, starts), (1, ends)]:
            strips, bases = sides[side]
            for bound in bounds:
                along = (bound.min() - space, bound.max()) if side < 0 else (bound.min(), bound.max() + space)
                strips.append(box(along, (low, high), axis))
                bases.append(np.array([[bound[0], low], [bound[1], high]])[:, [axis, 1 - axis]])
    return [(strips, (np.array(bases)[:, 0], np.array(bases)[:, 1])) for strips, bases in sides.values() if strips]


def neighbours(strips, bases, near, axis, cuts):
    """Metal in the strips that stands apart from the bases, so that it has a space before the wide edge."""
    # merged first, as an intersection leaves pieces split at the strips' seams
    inside = gdstk.boolean(gdstk.boolean(strips, [], "or", precision=GRID), near, "and", precision=GRID)
    if not inside:
        return []

    # drop metal joined to the wide edge
    apart = []
    for low, high, starts, ends in sections(inside, axis, cuts):
        for start, end in zip(starts, ends):
            rectangle = box((start.min(), end.max()), (low, high), axis)
            if closest(edges([rectangle]), bases)[0] >= GRID / 2:
                apart.append(rectangle)
    return gdstk.boolean(apart, [], "or", precision=GRID)


# Each wide edge is swept out by the space, slab by slab, so the metal in a strip faces
# that edge and its extent along the edge is the parallel run. The line's own polygon
# is metal too, for its notches. The kit's deck, run in KLayout 0.30 with its default
# shielding, misses some of these gaps, one between two lines that are both wide
# among them; this counts them, as the spec's rule reads.
# Limits against the deck: a line behind a nearer one is measured through it, where
# the deck shields it; a run along a stepped edge is taken whole, where the deck
# measures each edge; a sloped edge is swept from its slab's bounding box, which
# overstates the strip.
def wide_space(metal, space, width, run, excluded=()):
    """Gaps under space beside parts wider than width whose run passes run, as (marker, gap, point, length)."""
    boxes = np.array([np.ravel(polygon.bounding_box()) for polygon in metal]).reshape(-1, 4)
    found = []
    for index in np.flatnonzero(np.minimum(boxes[:, 2] - boxes[:, 0], boxes[:, 3] - boxes[:, 1]) > width):
        line = metal[index]
        shape = gdstk.boolean(line, excluded, "not", precision=GRID) if excluded else [line]
        wide = opening(shape, width)
        if not wide:
            continue
        low, high = boxes[index, :2] - space, boxes[index, 2:] + space
        touching = (boxes[:, 0] < high[0]) & (boxes[:, 2] > low[0]) & (boxes[:, 1] < high[1]) & (boxes[:, 3] > low[1])
        near = [metal[other] for other in np.flatnonzero(touching)]

        # edges facing along x, then y
        for axis in (0, 1):
            cuts = np.concatenate([polygon.points[:, 1 - axis] for polygon in wide])
            for strips, bases in sweep(wide, space, axis):
                for piece in neighbours(strips, bases, near, axis, cuts):
                    piece_low, piece_high = np.array(piece.bounding_box())
                    length = piece_high[1 - axis] - piece_low[1 - axis]
                    if length <= run + GRID / 2:
                        continue
                    gap, point, foot = closest(edges([piece]), bases)
                    corners = np.array([piece_low, piece_high, foot])
                    marker = gdstk.rectangle(corners.min(axis=0), corners.max(axis=0))
                    found.append((marker, gap, (point + foot) / 2, length))
    return found


def check(path, name):
    """Violation counts in print order, and the lines that say where the worst of each lies."""
    layers = load(path, name)
    counts, worst = {}, []

    # a violation is one connected region: a far piece of N+, or the merged markers of a spacing rule's gaps
    far, ptap = latchup(layers)
    counts["lu_b_violations"] = len(far)
    if far:
        distance, point = farthest(far, ptap)
        where = f"at ({point[0]:.3f}, {point[1]:.3f})"
        worst.append(f"worst lu_b_violations: N+ {where} lies {distance:.3f} um from the nearest ptap"
                     if math.isfinite(distance) else f"worst lu_b_violations: N+ {where} and no ptap in the cell")

    for figure, metal, space, width, run in SPACE_RULES:
        # an inductor's TopMetal2 is no wide line, as in the deck
        excluded = layers[IND] if metal == "topmetal2" else ()
        found = wide_space(layers[METALS[metal]], space, width, run, excluded)
        counts[figure] = len(gdstk.boolean([marker for marker, *_ in found], [], "or", precision=GRID))
        if found:
            _, gap, point, length = min(found, key=lambda each: each[1])
            worst.append(f"worst {figure}: {gap:.3f} um gap over a {length:.3f} um run at "
                         f"({point[0]:.3f}, {point[1]:.3f}), limit {space} um")
    counts["wide_space_violations"] = sum(value for figure, value in counts.items() if figure.startswith("wide"))

    missing = [metal for metal, key in METALS.items() if not layers[key]]
    notes = [f"no shapes on {', '.join(missing)}"] if missing else []
    return counts, worst, notes


def same_ports(path, name, netlist):
    """The cell's port labels against the ports of its subcircuit in the simulated netlist."""
    library = gdstk.read_gds(str(path), unit=1e-6)
    [cell] = [cell for cell in library.cells if cell.name == name]
    labels = {label.text for label in cell.labels}
    ports = None
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            ports = set(words[2:])
    if ports is None:
        raise RuleError(f"{netlist}: no subcircuit {name}")
    if labels != ports:
        raise RuleError(f"{path}: labels {sorted(labels ^ ports)} differ from the ports of {name} in {netlist}")


def main(arguments):
    if len(arguments) not in (2, 3):
        raise RuleError("usage: python3 -m hyalo.rules GDS CELL [NETLIST]")
    counts, worst, notes = check(*arguments[:2])
    if len(arguments) == 3:
        same_ports(*arguments)
    for figure, value in counts.items():
        print(f"{figure} = {value}")
    for line in worst + notes:
        print(line)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except Exception as error:
        sys.exit(f"rules: {error}" if isinstance(error, RuleError) else f"rules: {type(error).__name__}: {error}")
