"""Latch-up rule LU.b of the SG13G2 Layout Rules (section 7.2): no part of an N+Activ outside
NWell may lie more than 20 um from a substrate tie (pSD Activ outside NWell).

The kit's KLayout deck flags an N+Activ shape only when no part of it comes within 20 um of a
tie, so a long shape with one end near a tie passes there. This check measures every part: it
samples each N+Activ shape on a grid of at most 0.05 um in both directions, its corners included,
and takes the Euclidean distance of each sample to the nearest tie edge. A point between samples
lies within 0.036 um of one, so the farthest distance reported is at most 0.036 um short of the
true one."""
import argparse
import math
import sys
from pathlib import Path

import numpy as np

from gds_input import SetupError, find_cell, layer_region, load_layout

# sg13g2 layer/datatype pairs (sg13g2.lyp)
ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)

LIMIT_UM = 20.0
STEP_UM = 0.05
CHUNK = 20000


def regions(layout, cell):
    activ = layer_region(layout, cell, ACTIV)
    psd = layer_region(layout, cell, PSD)
    nwell = layer_region(layout, cell, NWELL)
    ties = ((activ & psd) - nwell).merged()
    nplus = ((activ - psd) - nwell).merged()
    return nplus, ties


def tie_edges(layout, ties):
    edges = [(edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y) for polygon in ties.each() for edge in polygon.each_edge()]
    return np.array(edges, dtype=float) * layout.dbu


def samples(layout, polygon):
    """Grid points over the polygon, every corner of its trapezoids among them."""
    points = []
    for piece in polygon.decompose_trapezoids():
        box = piece.bbox().to_dtype(layout.dbu)
        if piece.num_points() != 4 or abs(piece.area() - piece.bbox().area()) > 0:
            raise SetupError(f"N+Activ shape at {box} is not made of rectangles")
        columns = max(2, math.ceil(box.width() / STEP_UM) + 1)
        rows = max(2, math.ceil(box.height() / STEP_UM) + 1)
        xs, ys = np.meshgrid(np.linspace(box.left, box.right, columns), np.linspace(box.bottom, box.top, rows))
        points.append(np.column_stack([xs.ravel(), ys.ravel()]))
    return np.concatenate(points)


def nearest(points, edges):
    """Distance of each point to the nearest of the edges, in um."""
    x0, y0, x1, y1 = (edges[:, index] for index in range(4))
    dx, dy = x1 - x0, y1 - y0
    length2 = dx * dx + dy * dy
    result = np.empty(len(points))
    for start in range(0, len(points), CHUNK):
        px = points[start:start + CHUNK, 0:1]
        py = points[start:start + CHUNK, 1:2]
        t = np.clip(((px - x0) * dx + (py - y0) * dy) / length2, 0.0, 1.0)
        result[start:start + CHUNK] = np.hypot(px - x0 - t * dx, py - y0 - t * dy).min(axis=1)
    return result


def check(layout, cell, limit=LIMIT_UM):
    """Returns (met, lines): one line for each N+Activ shape beyond the limit, then the farthest point."""
    nplus, ties = regions(layout, cell)
    if nplus.is_empty():
        raise SetupError(f"no N+Activ (Activ without pSD, outside NWell) in {cell.name}")
    if ties.is_empty():
        return False, [f"LU.b exceeded: no substrate tie (pSD Activ outside NWell) in {cell.name}"]

    edges = tie_edges(layout, ties)
    farthest = None
    over = []
    for polygon in nplus.each():
        points = samples(layout, polygon)
        distances = nearest(points, edges)
        index = int(distances.argmax())
        here = (float(distances[index]), float(points[index, 0]), float(points[index, 1]))
        if here[0] > limit:
            over.append(here)
        if farthest is None or here[0] > farthest[0]:
            farthest = here
    lines = [f"LU.b exceeded: N+Activ at ({x:.2f}, {y:.2f}) is {d:.2f} um from a substrate tie"
             for d, x, y in sorted(over, reverse=True)]
    d, x, y = farthest
    verdict = "exceeded" if over else "met"
    lines.append(f"LU.b {verdict}: {len(over)} of {nplus.count()} N+Activ shapes beyond {limit:g} um; "
                 f"farthest point ({x:.2f}, {y:.2f}) at {d:.2f} um")
    return not over, lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check latch-up rule LU.b at every part of each N+Activ shape.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("--cell", default="k1", help="top cell (default k1)")
    args = parser.parse_args(argv)

    try:
        layout = load_layout(args.gds)
        cell = find_cell(layout, args.cell, "top")
        met, lines = check(layout, cell)
    except SetupError as error:
        print(f"latch-up error: {error}", file=sys.stderr)
        return 2
    except RuntimeError as error:
        print(f"latch-up error: klayout failed: {error}", file=sys.stderr)
        return 2

    print("\n".join(lines))
    return 0 if met else 1


if __name__ == "__main__":
    sys.exit(main())
