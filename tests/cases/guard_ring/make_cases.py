import sys
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
PSD = (14, 0)
NWELL = (31, 0)

DEVICES = 6
PITCH = 2.0
PAIR_ORIGIN = (30.0, 40.0)
RING_MARGIN = 0.3
RING_WIDTH = 0.4
PSD_OVERLAP = 0.1

RINGS = ("closed", "gap", "missing_side", "none", "partial", "nwell", "corners", "in_pair")


def um(value):
    return round(value * 1000)


def box(left, bottom, right, top):
    return db.Box(um(left), um(bottom), um(right), um(top))


def device_cell(layout, gates):
    cell = layout.create_cell("dev")
    cell.shapes(layout.layer(*ACTIV)).insert(box(0.0, 0.0, 1.0, 2.0))
    if gates:
        cell.shapes(layout.layer(*GATPOLY)).insert(box(0.35, -0.2, 0.65, 2.2))
    return cell


def ring_bars(left, bottom, right, top, kind):
    width = RING_WIDTH
    if kind == "corners":
        return [
            (left, bottom - width, right, bottom),
            (right, bottom, right + width, top),
            (left, top, right, top + width),
            (left - width, bottom, left, top),
        ]

    bars = [
        (left - width, bottom - width, right + width, bottom),
        (left - width, bottom - width, left, top + width),
        (left - width, top, right + width, top + width),
        (right, bottom - width, right + width, top + width),
    ]
    if kind == "missing_side":
        bars.pop()
    if kind == "gap":
        middle = (left + right) / 2
        bars[2] = (left - width, top, middle - 0.25, top + width)
        bars.append((middle + 0.25, top, right + width, top + width))
    return bars


def draw_ptap(layout, cell, bars):
    for left, bottom, right, top in bars:
        cell.shapes(layout.layer(*ACTIV)).insert(box(left, bottom, right, top))
        cell.shapes(layout.layer(*PSD)).insert(box(left - PSD_OVERLAP, bottom - PSD_OVERLAP,
                                                   right + PSD_OVERLAP, top + PSD_OVERLAP))


def build(path, ring="closed", top_name="k1", pair_name="k1_pair", gates=True):
    if ring not in RINGS:
        raise ValueError(f"unknown ring kind {ring}")

    layout = db.Layout()
    layout.dbu = 0.001
    device = device_cell(layout, gates)

    pair = layout.create_cell(pair_name)
    for index in range(DEVICES):
        pair.insert(db.CellInstArray(device.cell_index(), db.Trans(um(index * PITCH), 0)))

    top = layout.create_cell(top_name)
    origin_x, origin_y = PAIR_ORIGIN
    top.insert(db.CellInstArray(pair.cell_index(), db.Trans(um(origin_x), um(origin_y))))

    # a device of the same cell outside the ring must not count as a pair gate
    top.insert(db.CellInstArray(device.cell_index(), db.Trans(um(origin_x - 10.0), um(origin_y))))

    # inner edge of the ring around the pair, in pair coordinates
    devices = DEVICES // 2 if ring == "partial" else DEVICES
    left = -RING_MARGIN
    bottom = -0.2 - RING_MARGIN
    right = (devices - 1) * PITCH + 1.0 + RING_MARGIN
    top_edge = 2.2 + RING_MARGIN

    if ring != "none":
        bars = ring_bars(left, bottom, right, top_edge, ring)
        if ring == "in_pair":
            draw_ptap(layout, pair, bars)
        else:
            shifted = [(l + origin_x, b + origin_y, r + origin_x, t + origin_y) for l, b, r, t in bars]
            draw_ptap(layout, top, shifted)

    if ring == "nwell":
        extent = RING_WIDTH + 1.0
        top.shapes(layout.layer(*NWELL)).insert(box(origin_x + left - extent, origin_y + bottom - extent,
                                                    origin_x + right + extent, origin_y + top_edge + extent))

    layout.write(str(path))
    return Path(path)


if __name__ == "__main__":
    out = Path(sys.argv[1] if len(sys.argv) > 1 else ".")
    out.mkdir(parents=True, exist_ok=True)
    for kind in RINGS:
        print(build(out / f"{kind}.gds", kind))
