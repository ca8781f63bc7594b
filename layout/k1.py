import os
import sys
from pathlib import Path

import pya

sys.path.insert(0, str(Path(__file__).resolve().parent))
import common  # noqa: E402
from common import DOWN, NMOS, UP, Item, Parts, Row, snap  # noqa: E402

SIZES = common.read_sizes("design/sizes.toml")
SCHEMATIC = Path("netlist/k1.spice")
OUTPUT = Path("build/gds/k1.gds")

PORTS = ["inp", "inn", "flip", "out", "ibias", "pd", "vdd", "vss"]

# ring clearances around the pair's diffusion, in um
RING_SIDE = 0.3
RING_BELOW = 0.75
RING_ABOVE = 0.55

# rows from the bottom, devices left to right. The pair's tail t1 reaches only the channel
# above the first row and ibias never does, so the two never meet in a channel
FLOOR = [
    Row("input", ["k1_pair", "XM3", "XM4", "XLOWER", "XM7", "XM8", "XM5", "XM6"],
        sides={"gate": DOWN, "*": UP}, turn={"XM5": {"gate": UP}, "XM6": {"gate": UP}}),
    Row("folded", ["XM9", "XM11", "XMPB", "XMPC", "XMK3", "XMK4", "XWELL", "XMFP", "XMPDP", "XMO1P", "XMO2P",
                   "XM12", "XM10", "XM15", "XM13", "XMIDDLE", "XM14", "XM16"],
        sides={"gate": UP, "*": DOWN}, mirror=True),
    Row("bias", ["XLEFT", "XMCD", "XUPPER", "XMBC", "XMBB", "XMNP1", "XMNP2", "XMOS", "XMS1", "XMS2", "XMFN",
                 "XMK1", "XMK2", "XMK5", "XMPDN", "XMO1N", "XMO2N"],
        sides={"*": DOWN}),
    Row("loads", [("XR1", "XR2")], sides={"*": DOWN}),
    Row("references", [("XRC", "XRP")], sides={"*": DOWN}),
]

# nets in the order of their tracks from the bottom of a channel, where two tracks overlap
TRACK_ORDER = [
    "t1", "vss", "vbn", "ibias", "inp", "inn", "x1", "vdd", "x2", "t0", "t2", "t3", "f1", "f2", "os", "m1", "m1b", "o2",
    "o2b", "o3", "out", "flip", "flipb", "pd", "pdb", "pp0", "nb0", "np0", "vbp", "vcp",
]
MOVING = ["x1", "x2", "f1", "f2", "o2", "o3", "out", "t1", "inp", "inn"]
BIAS = ["ibias", "vbn", "vbp", "vcp"]
# o2 is the high-impedance output of the folded stage, so the nets that swing against it, and the
# first-stage outputs that it would kick back into, keep a track away from it. The rail-to-rail
# outputs o3 and out keep away from the first-stage outputs too
OUTPUT_NODE = ([("o2", other) for other in ("o3", "out", "x1", "x2", "f1", "f2", "m1")]
               + [(logic, first) for logic in ("o3", "out") for first in ("x1", "x2")])
APART = ([(moving, bias) for moving in MOVING for bias in BIAS] + [("x1", "x2"), ("f1", "f2"), ("inp", "inn")]
         + OUTPUT_NODE)
SHIELDED = [("t1", "ibias")]

DEVICES = common.schematic_devices(SCHEMATIC, "k1")
PAIR = ["XM1", "XM2", "XMD", "XRING"]


def placed():
    names = list(PAIR)
    for row in FLOOR:
        for entry in row.items:
            if entry != "k1_pair":
                names += list(entry) if isinstance(entry, tuple) else [entry]
    return names


def pair_cell(layout):
    """The input pair as D A B B A D in a closed ptap1 ring, A for XM1 and B for XM2. The
    right half is the mirror image of the left, and the sources of A and B face each other,
    so that x1 and x2 see the same neighbours."""
    cell = layout.create_cell("k1_pair")
    canvas = common.Canvas()
    sizes = SIZES["mos"]
    nets = {name: DEVICES[name][0] for name in ("XM1", "XM2", "XMD")}
    dummy = ("XMD", dict(sizes["md"], m=1), (nets["XMD"][0], None, nets["XMD"][2]))
    a_unit = ("XM1", dict(sizes["m1"], m=1), nets["XM1"][:3])
    b_unit = ("XM2", dict(sizes["m2"], m=1), nets["XM2"][:3])
    a_count, b_count, dummies = sizes["m1"]["m"], sizes["m2"]["m"], sizes["md"]["m"]
    order = ([dummy] * (dummies // 2) + [a_unit] * (a_count // 2) + [b_unit] * b_count
             + [a_unit] * (a_count - a_count // 2) + [dummy] * (dummies - dummies // 2))

    x, height, dummy_gates = 0.0, 0.0, []
    for index, (name, size, terminals) in enumerate(order):
        flip = (name == "XM1") == (index < len(order) / 2)
        item = common.mos(layout, x, name, NMOS, size, terminals, flip)
        canvas.boxes += item.canvas.boxes
        canvas.instances += item.canvas.instances
        canvas.pins += item.canvas.pins
        if terminals[1] is None:
            dummy_gates += [box.center().x for layer, box in item.canvas.boxes if layer == "cont"]
        height = max(height, item.activ.height())
        x = item.right + common.DEVICE_GAP
    right = x - common.DEVICE_GAP

    inner = (-RING_SIDE, -RING_BELOW, right + RING_SIDE, height + RING_ABOVE)
    outer = common.guard_ring(layout, canvas, *inner, SIZES["tap"]["ring"], DEVICES["XRING"][0][0], "XRING")
    band = inner[1] - outer[1]

    # dummy gates to the ring
    for center in dummy_gates:
        canvas.box("metal1", center - 0.145, inner[1] - band / 2, center + 0.145, common.GATE_PAD_Y[1])

    margin = common.TGO_MARGIN
    canvas.box("thickgateox", outer[0] - margin, outer[1] - margin, outer[2] + margin, outer[3] + margin)
    canvas.emit(layout, cell, pya.DTrans())
    return cell, canvas.pins, outer


def pair_item(layout):
    cell, pins, outer = pair_cell(layout)

    def make(layout, x):
        canvas = common.Canvas()
        shift = snap(x - outer[0])
        canvas.place(cell, pya.DTrans(shift, 0))
        for pin in pins:
            canvas.pin(pin.x + shift, pin.y, pin.net, pin.device, pin.terminal, pin.inward)
        margin = common.TGO_MARGIN
        return Item(canvas, x, snap(outer[2] + shift), outer[1] - margin, outer[3] + margin, NMOS,
                    pya.DBox(x, outer[1], snap(outer[2] + shift), outer[3]))
    return make


def main():
    common.check_placed("k1", SCHEMATIC, DEVICES, placed())
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell("k1")

    parts = Parts(DEVICES, SIZES, {"k1_pair": (NMOS, pair_item(layout))})
    built = [common.build_row(layout, row, parts) for row in FLOOR]
    router, placements = common.floor(layout, top, built, (TRACK_ORDER, APART, SHIELDED), PORTS)

    # rows, tracks and risers for whoever edits the floorplan
    if os.environ.get("LAYOUT_REPORT"):
        common.report(router, built, placements)

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUTPUT))
    box = top.dbbox()
    print(f"k1: wrote {OUTPUT}, {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():,.1f} um2")


main()
