import tomllib
from pathlib import Path

import pya

SIZES = tomllib.loads(Path("design/sizes.toml").read_text())
SCHEMATIC = Path("netlist/k1.spice")
OUTPUT = Path("build/gds/k1.gds")

GRID = 0.005
LAYERS = {
    "activ": (1, 0),
    "gatpoly": (5, 0),
    "cont": (6, 0),
    "metal1": (8, 0),
    "metal2": (10, 0),
    "via1": (19, 0),
    "via2": (29, 0),
    "metal3": (30, 0),
    "metal3_text": (30, 25),
    "nwell": (31, 0),
    "thickgateox": (44, 0),
    "via3": (49, 0),
    "metal4": (50, 0),
}

# rows and taps, in um
DEVICE_GAP = 0.8
SECTION_GAP = 3.0
TAP_Y1 = -1.12
TAP_METAL = (-1.65, -1.37)
TAP_PIN_Y = -1.51
TAP_MIN = 0.78
TAP_METAL_INSET = 0.07
RING_CLEARANCE = 1.2
RING_TOP_CLEARANCE = 1.0
CONT = 0.16
VIA = 0.19

# gate contact below each finger
GATE_CONT_Y = (-0.40, -0.24)
GATE_POLY_Y0 = -0.47
GATE_PAD_Y = (-0.49, -0.15)
GATE_PIN_Y = -0.32

# source and drain pads above each strip
DIFF_PAD_BELOW, DIFF_PAD_ABOVE = 0.05, 0.30
DIFF_PIN_ABOVE = 0.155

# channel
TRACK_PITCH = 0.6
TRACK_WIDTH = 0.2
STRAP_WIDTH = 0.2
CHANNEL_MARGIN = 1.0

PORTS = ["inp", "inn", "flip", "out", "ibias", "pd", "vdd", "vss"]

# channel tracks from the bottom, every moving net between two quiet ones
TRACKS = [
    "inp", "vss", "inn", "t0", "x1", "vbn", "x2", "ibias", "t1", "nb0", "os", "np0", "f1", "t3", "f2",
    "vdd", "t2", "pp0", "m1", "vbp", "m1b", "vcp", "o2", "flip", "o2b", "pd", "o3", "flipb", "out", "pdb",
]

NMOS, PMOS = "nmosHV", "pmosHV"

# placement order, left to right
LOWER_NMOS = ["XMS1", "XMS2", "XM5", "XM6", "XM7", "XM8", "XM3", "XM4", "XMOS", "XMFN",
              "XMBC", "XMBB", "XMNP1", "XMNP2"]
UPPER_NMOS = ["XMO1N", "XMO2N", "XMK5", "XM16", "XM14", "XM13", "XM15", "XMPDN", "XMK1", "XMK2"]
UPPER_PMOS = ["XMPC", "XMPB", "XMK3", "XMK4", "XMPDP", "XMFP", "XM9", "XM10", "XM11", "XM12",
              "XMO1P", "XMO2P"]
RESISTORS = ["XRC", "XRP", "XR1", "XR2"]
PAIR = ["XM1", "XM2", "XMD"]
TAPS = ["XRING", "XLOWER", "XUPPER", "XWELL"]


def schematic_nets(path):
    """Nets of each device instance of the generated schematic, by instance name."""
    if not path.is_file():
        raise RuntimeError(f"k1: no schematic {path}; run make netlist first")
    nets = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields or not fields[0].startswith("X"):
            continue
        model = next((index for index, field in enumerate(fields)
                      if field in ("sg13_hv_nmos", "sg13_hv_pmos", "rppd", "ptap1", "ntap1")), None)
        if model is None:
            raise RuntimeError(f"k1: unknown device line in {path}: {line}")
        nets[fields[0]] = fields[1:model]
    placed = LOWER_NMOS + UPPER_NMOS + UPPER_PMOS + RESISTORS + PAIR + TAPS
    if sorted(nets) != sorted(placed):
        raise RuntimeError(f"k1: devices of {path} not placed: {sorted(set(nets) - set(placed))}, "
                           f"placed but not in it: {sorted(set(placed) - set(nets))}")
    return nets


NETS = schematic_nets(SCHEMATIC)


def key(name):
    return name[1:].lower()


def snap(value):
    return round(value / GRID) * GRID


def microns(value):
    return f"{value:g}u"


# shapes, instances and pins in a local frame, placed later under one transformation
class Canvas:
    def __init__(self):
        self.boxes = []
        self.instances = []
        self.pins = []

    def box(self, layer, x0, y0, x1, y1):
        self.boxes.append((layer, pya.DBox(snap(x0), snap(y0), snap(x1), snap(y1))))

    def place(self, cell, trans):
        self.instances.append((cell, trans))

    def pin(self, x, y, net):
        self.pins.append((snap(x), snap(y), net))

    def top(self):
        edges = [box.top for _, box in self.boxes] + [y for _, y, _ in self.pins]
        return max(edges)

    def emit(self, layout, cell, trans):
        for layer, box in self.boxes:
            cell.shapes(layout.layer(*LAYERS[layer])).insert(box.transformed(trans))
        for child, placement in self.instances:
            cell.insert(pya.DCellInstArray(child.cell_index(), trans * placement))
        return [(trans * pya.DPoint(x, y), net) for x, y, net in self.pins]


def pcell(layout, name, **params):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"k1: no PCell {name} in SG13_dev; is KLAYOUT_PATH set to the kit?")
    return cell


def merged_boxes(layout, cell, layer):
    region = pya.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[layer]))).merged()
    boxes = [polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()]
    return sorted(boxes, key=lambda box: box.left)


def mos(layout, canvas, x, kind, size, drain, gate, source):
    device = pcell(layout, kind, w=microns(size["w"]), l=microns(size["l"]), ng=str(size["ng"]))
    activ = device.dbbox_per_layer(layout.layer(*LAYERS["activ"]))
    width = activ.height()
    strips = merged_boxes(layout, device, "metal1")
    fingers = merged_boxes(layout, device, "gatpoly")
    pads = []
    for _ in range(size["m"]):
        x0 = snap(x - activ.left)
        canvas.place(device, pya.DTrans(x0, 0))
        for index, strip in enumerate(strips):
            center = x0 + strip.center().x
            canvas.box("metal1", center - 0.145, width - DIFF_PAD_BELOW, center + 0.145, width + DIFF_PAD_ABOVE)
            canvas.pin(center, width + DIFF_PIN_ABOVE, source if index % 2 == 0 else drain)
        for finger in fingers:
            center = x0 + finger.center().x
            canvas.box("gatpoly", x0 + finger.left, GATE_POLY_Y0, x0 + finger.right, 0)
            canvas.box("cont", center - CONT / 2, GATE_CONT_Y[0], center + CONT / 2, GATE_CONT_Y[1])
            canvas.box("metal1", center - 0.145, GATE_PAD_Y[0], center + 0.145, GATE_PAD_Y[1])
            pads.append(center)
            if gate is not None:
                canvas.pin(center, GATE_PIN_Y, gate)
        right = snap(x0 + activ.right)
        x = right + DEVICE_GAP
    return right, width, pads


def tap(layout, canvas, kind, x, y, w, l):
    cell = pcell(layout, kind, w=microns(snap(w)), l=microns(snap(l)))
    canvas.place(cell, pya.DTrans(snap(x), snap(y)))


def tap_strip(layout, canvas, x0, x1, kind, key):
    size = SIZES["tap"][key]
    net = NETS["X" + key.upper()][0]
    if size["w"] > x1 - x0 + 1e-9:
        raise RuntimeError(f"k1: tap.{key}.w = {size['w']:g} um is longer than its section ({x1 - x0:g} um)")
    bottom = TAP_Y1 - size["l"]
    tap(layout, canvas, kind, x0, bottom, size["w"], size["l"])
    canvas.pin(x0 + 0.4, TAP_PIN_Y, net)
    return bottom


# the kit's LVS takes the closed ring for one ptap1 with the area band times centre line and
# twice the centre line for perimeter, so tap.ring is the rectangle of that area and perimeter
def ring_band(size):
    w, l = size["w"], size["l"]
    band = snap(w * l / (w + l))
    if abs(band * (w + l) - w * l) > 1e-6 or band < TAP_MIN:
        raise RuntimeError(f"k1: tap.ring gives a band of {w * l / (w + l):g} um, "
                           f"not a multiple of {GRID:g} um of at least {TAP_MIN:g} um")
    return band, w + l


def guard_ring(layout, canvas, x0, y0, x1, y1):
    band, length = ring_band(SIZES["tap"]["ring"])

    # the centre line beyond what the pair needs widens the ring to the right
    extra = (length - 2 * (x1 - x0 + y1 - y0) - 4 * band) / 2
    if extra < -1e-9 or abs(extra - snap(extra)) > 1e-6:
        raise RuntimeError(f"k1: tap.ring centre line of {length:g} um does not fit the pair "
                           f"(it needs {length - 2 * extra:g} um or more, in steps of {2 * GRID:g} um)")
    x1 = snap(x1 + extra)

    outer = (x0 - band, y0 - band, x1 + band, y1 + band)
    tap(layout, canvas, "ptap1", outer[0], outer[1], outer[2] - outer[0], band)
    tap(layout, canvas, "ptap1", outer[0], y1, outer[2] - outer[0], band)
    tap(layout, canvas, "ptap1", outer[0], y0, band, y1 - y0)
    tap(layout, canvas, "ptap1", x1, y0, band, y1 - y0)

    # the metal of two taps ends too close at each joint, so a strap as wide as the
    # taps' own metal runs the length of each side
    for left in (outer[0], x1):
        canvas.box("metal1", left + TAP_METAL_INSET, outer[1] + 0.1, left + band - TAP_METAL_INSET, outer[3] - 0.1)
    canvas.pin(x0 - band / 2, y0 - band / 2, NETS["XRING"][0])
    return outer


def pair_cell(layout):
    cell = layout.create_cell("k1_pair")
    canvas = Canvas()
    sizes = SIZES["mos"]
    dummy = (dict(sizes["md"], m=1), NETS["XMD"][0], None, NETS["XMD"][2])
    a_unit = (dict(sizes["m1"], m=1), *NETS["XM1"][:3])
    b_unit = (dict(sizes["m2"], m=1), *NETS["XM2"][:3])
    a_count, b_count, dummies = sizes["m1"]["m"], sizes["m2"]["m"], sizes["md"]["m"]
    order = ([dummy] * (dummies // 2) + [a_unit] * (a_count // 2) + [b_unit] * b_count
             + [a_unit] * (a_count - a_count // 2) + [dummy] * (dummies - dummies // 2))

    x, height, dummy_gates = 0.0, 0.0, []
    for size, drain, gate, source in order:
        right, width, pads = mos(layout, canvas, x, NMOS, size, drain, gate, source)
        if gate is None:
            dummy_gates += pads
        height = max(height, width)
        x = right + DEVICE_GAP
    right = x - DEVICE_GAP

    canvas.box("thickgateox", -0.27, -0.52, right + 0.27, height + 0.52)
    inner = (-RING_CLEARANCE, TAP_Y1, right + RING_CLEARANCE, height + RING_TOP_CLEARANCE)
    outer = guard_ring(layout, canvas, *inner)

    # dummy gates to the ring
    for center in dummy_gates:
        canvas.box("metal1", center - 0.14, TAP_METAL[0] + 0.05, center + 0.14, GATE_PAD_Y[1])

    pins = canvas.emit(layout, cell, pya.DTrans())
    return cell, pins, (outer[0], outer[2], outer[3])


def mos_section(layout, canvas, x, kind, devices, tap_key):
    start, height = x, 0.0
    x += 1.0
    for name in devices:
        drain, gate, source = NETS[name][:3]
        right, width, _ = mos(layout, canvas, x, kind, SIZES["mos"][key(name)], drain, gate, source)
        height = max(height, width)
        x = right + DEVICE_GAP
    right = x - DEVICE_GAP
    canvas.box("thickgateox", start + 1.0 - 0.27, -0.52, right + 0.27, height + 0.52)
    if kind == PMOS:
        bottom = tap_strip(layout, canvas, start, right, "ntap1", tap_key)
        canvas.box("nwell", start - 0.62, bottom - 0.62, right + 0.62, height + 0.62)
    else:
        tap_strip(layout, canvas, start, right, "ptap1", tap_key)
    return right


def resistor_section(layout, canvas, x):
    for name in RESISTORS:
        plus, minus = NETS[name][:2]
        size = SIZES["res"][key(name)]
        body = pcell(layout, "rppd", w=microns(size["w"]), l=microns(size["l"]), b=str(size["b"]))
        # turned so that the ends, or the near end for an even b, face the channel
        turn = pya.DTrans(pya.DTrans.R180)
        outline = body.dbbox().transformed(turn)
        place = pya.DTrans(snap(x - outline.left), 0) * turn
        canvas.place(body, place)
        ends = [box.transformed(place) for box in merged_boxes(layout, body, "metal1")]
        ends.sort(key=lambda box: (box.left, -box.top))
        right = outline.right + place.disp.x - outline.left
        points = [end.center() for end in ends]

        # two ends in one column get the far one moved aside, so that their straps stay apart
        if abs(points[0].x - points[1].x) < 0.6:
            far = ends[1]
            aside = snap(max(right, far.right) + 0.5)
            canvas.box("metal1", far.left, far.bottom, aside + 0.145, far.top)
            canvas.box("metal1", aside - 0.145, far.center().y - 0.175, aside + 0.145, far.center().y + 0.175)
            points[1] = pya.DPoint(aside, far.center().y)
            right = aside + 0.145

        for point, net in zip(points, (minus, plus)):
            canvas.pin(point.x, point.y, net)
        x = snap(right + 1.0)
    return x - 1.0


def via_box(cell, layer, x, y):
    half = VIA / 2
    cell.shapes(cell.layout().layer(*LAYERS[layer])).insert(pya.DBox(x - half, y - half, x + half, y + half))


def draw(cell, layer, x0, y0, x1, y1):
    cell.shapes(cell.layout().layer(*LAYERS[layer])).insert(
        pya.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))))


def route(top, lower, upper, channel_y0):
    # the upper row uses Metal4 straps, so that they never meet the Metal2 straps of the lower row
    nets = {net for _, net in lower + upper}
    if nets != set(TRACKS):
        raise RuntimeError(f"k1: nets without a track: {sorted(nets - set(TRACKS))}, "
                           f"tracks without a net: {sorted(set(TRACKS) - nets)}")
    nets = TRACKS
    tracks = {net: snap(channel_y0 + index * TRACK_PITCH) for index, net in enumerate(nets)}
    half, end = STRAP_WIDTH / 2, VIA / 2 + 0.05

    for point, net in lower:
        y = tracks[net]
        via_box(top, "via1", point.x, point.y)
        draw(top, "metal2", point.x - half, point.y - end, point.x + half, y + end)
        via_box(top, "via2", point.x, y)

    for point, net in upper:
        y = tracks[net]
        via_box(top, "via1", point.x, point.y)
        for layer in ("metal2", "metal3"):
            draw(top, layer, point.x - 0.15, point.y - 0.25, point.x + 0.15, point.y + 0.25)
        via_box(top, "via2", point.x, point.y)
        via_box(top, "via3", point.x, point.y)
        draw(top, "metal4", point.x - half, y - end, point.x + half, point.y + end)
        via_box(top, "via3", point.x, y)

    for net, y in tracks.items():
        xs = [point.x for point, name in lower + upper if name == net]
        left, right = min(xs) - end, max(xs) + end
        if right - left < 1.0:
            right = left + 1.0
        draw(top, "metal3", left, y - TRACK_WIDTH / 2, right, y + TRACK_WIDTH / 2)
        if net in PORTS:
            text = pya.DText(net, pya.DTrans(snap(left + 0.2), y))
            top.shapes(top.layout().layer(*LAYERS["metal3_text"])).insert(text)


def main():
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell("k1")

    # lower row
    lower = Canvas()
    pair, pair_pins, (ring_left, ring_right, ring_top) = pair_cell(layout)
    pair_x = -ring_left
    lower.place(pair, pya.DTrans(pair_x, 0))
    lower.pins += [(snap(point.x + pair_x), snap(point.y), net) for point, net in pair_pins]
    mos_section(layout, lower, snap(pair_x + ring_right + SECTION_GAP - 1.0), NMOS, LOWER_NMOS, "lower")
    lower_pins = lower.emit(layout, top, pya.DTrans())

    # upper row, mirrored
    upper = Canvas()
    x = resistor_section(layout, upper, 0.0)
    x = mos_section(layout, upper, snap(x + SECTION_GAP), PMOS, UPPER_PMOS, "well")
    mos_section(layout, upper, snap(x + SECTION_GAP), NMOS, UPPER_NMOS, "upper")

    # channel between the rows
    channel_y0 = snap(max(ring_top, lower.top()) + CHANNEL_MARGIN)
    channel_y1 = channel_y0 + (len(TRACKS) - 1) * TRACK_PITCH
    upper_y = snap(channel_y1 + CHANNEL_MARGIN + upper.top())
    upper_pins = upper.emit(layout, top, pya.DTrans(pya.DTrans.M0, pya.DVector(0, upper_y)))

    route(top, lower_pins, upper_pins, channel_y0)

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUTPUT))
    box = top.dbbox()
    print(f"k1: wrote {OUTPUT}, {box.width():.2f} x {box.height():.2f} um")


main()
