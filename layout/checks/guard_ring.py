import argparse
import sys
from pathlib import Path

from gds_input import SetupError, db, find_cell, layer_region, load_layout

# sg13g2 layer/datatype pairs (sg13g2.lyp)
ACTIV = (1, 0)
GATPOLY = (5, 0)
PSD = (14, 0)
NWELL = (31, 0)


def pair_placements(layout, top, pair):
    placements = []
    walker = db.RecursiveInstanceIterator(layout, top)
    walker.targets = [pair.cell_index()]
    while not walker.at_end():
        placements.append(walker.trans() * walker.inst_trans())
        walker.next()
    return placements


def pair_gates(layout, top, pair):
    placements = pair_placements(layout, top, pair)
    if not placements:
        raise SetupError(f"pair cell {pair.name} is not instanced in {top.name}")

    local = layer_region(layout, pair, GATPOLY) & layer_region(layout, pair, ACTIV)
    if local.is_empty():
        raise SetupError(f"no gates (GatPoly and Activ) found in pair cell {pair.name}")

    gates = db.Region()
    for placement in placements:
        gates += local.transformed(placement)
    return gates.merged()


def ring_region(layout, top):
    ptap = layer_region(layout, top, ACTIV) & layer_region(layout, top, PSD)
    ptap -= layer_region(layout, top, NWELL)
    # min coherence keeps shapes that only touch at a corner apart, because
    # a point contact is not a continuous diffusion ring
    return ptap.merged(True, 0)


def check(layout, top, pair):
    gates = pair_gates(layout, top, pair)
    total = gates.count()
    ring = ring_region(layout, top)

    if ring.is_empty():
        return False, f"guard ring open: no ptap shapes (Activ and pSD outside NWell) in {top.name}"

    best = 0
    for polygon in ring.each():
        for hole in range(polygon.holes()):
            inside = db.Region(db.Polygon(list(polygon.each_point_hole(hole))))
            outside = gates.not_inside(inside).count()
            if outside == 0:
                return True, f"guard ring closed around {total} gates of {pair.name}"
            best = max(best, total - outside)

    if best == 0:
        return False, (f"guard ring open: no ptap ring encloses the gates of {pair.name} "
                       "(gap or missing side)")
    return False, (f"guard ring open: {total - best} of {total} gates of {pair.name} "
                   "lie outside the best enclosing ring")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check for a closed ptap guard ring around the input pair.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("--cell", default="k1", help="top cell (default k1)")
    parser.add_argument("--pair", default="k1_pair", help="input pair cell (default k1_pair)")
    args = parser.parse_args(argv)

    try:
        layout = load_layout(args.gds)
        top = find_cell(layout, args.cell, "top")
        pair = find_cell(layout, args.pair, "pair")
        closed, message = check(layout, top, pair)
    except SetupError as error:
        print(f"guard ring error: {error}", file=sys.stderr)
        return 2
    except RuntimeError as error:
        print(f"guard ring error: klayout failed: {error}", file=sys.stderr)
        return 2

    print(message)
    return 0 if closed else 1


if __name__ == "__main__":
    sys.exit(main())
