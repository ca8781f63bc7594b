import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import pya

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
    "via4": (66, 0),
    "metal5": (67, 0),
}

MODELS = {"sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV", "rppd": "rppd", "ptap1": "ptap1", "ntap1": "ntap1"}
NMOS, PMOS = "nmosHV", "pmosHV"
UP, DOWN = 1, -1

# device rows, in um
DEVICE_GAP = 0.35
SECTION_GAP = 1.3
TAP_MIN = 0.78
TGO_MARGIN = 0.52
TGO_SPACE = 0.9
NWELL_MARGIN = 0.62
ROW_GAP = 0.4
RESISTOR_GAP = 0.45
RESISTOR_ASIDE = 0.8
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

# routing: Metal2 rises from the row below a channel, Metal4 descends from the row above it,
# Metal3 tracks run along the channel and Metal5 risers join the tracks of one net
TRACK_PITCH = 0.42
WIRE = 0.2
PAD_LENGTH = 0.72
END = VIA / 2 + 0.05
CHANNEL_MARGIN = 0.4
SHARE_GAP = 0.6
APART_GAP = 2.0
RISER_CLEARANCE = 0.5
CROSSING_CLEARANCE = 1.0


def snap(value):
    return round(value / GRID) * GRID


def microns(value):
    return f"{value:g}u"


def key(name):
    return name[1:].lower()


def read_sizes(path="design/sizes.toml"):
    return tomllib.loads(Path(path).read_text())


def schematic_devices(path, cell):
    """Nets and model of each device instance of a generated schematic, by instance name."""
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"{cell}: no schematic {path}; run make netlist first")
    devices = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields or not fields[0].startswith("X"):
            continue
        model = next((index for index, field in enumerate(fields) if field in MODELS), None)
        if model is None:
            raise RuntimeError(f"{cell}: unknown device line in {path}: {line}")
        devices[fields[0]] = (fields[1:model], MODELS[fields[model]])
    return devices


def check_placed(cell, path, devices, placed):
    missing, extra = sorted(set(devices) - set(placed)), sorted(set(placed) - set(devices))
    if missing or extra:
        raise RuntimeError(f"{cell}: devices of {path} not placed: {missing}, placed but not in it: {extra}")
    twice = sorted({name for name in placed if placed.count(name) > 1})
    if twice:
        raise RuntimeError(f"{cell}: devices placed twice: {twice}")


def pcell(layout, name, **params):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"no PCell {name} in SG13_dev; is KLAYOUT_PATH set to the kit?")
    return cell


def merged_boxes(layout, cell, layer):
    region = pya.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[layer]))).merged()
    boxes = [polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()]
    return sorted(boxes, key=lambda box: (box.left, box.bottom))


@dataclass
class Pin:
    x: float
    y: float
    net: str
    device: str
    terminal: str
    inward: tuple
    side: int = 0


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

    def pin(self, x, y, net, device, terminal, inward, side=0):
        self.pins.append(Pin(snap(x), snap(y), net, device, terminal, inward, side))

    def emit(self, layout, cell, trans):
        for layer, box in self.boxes:
            cell.shapes(layout.layer(*LAYERS[layer])).insert(box.transformed(trans))
        for child, placement in self.instances:
            cell.insert(pya.DCellInstArray(child.cell_index(), trans * placement))


def draw(cell, layer, x0, y0, x1, y1):
    cell.shapes(cell.layout().layer(*LAYERS[layer])).insert(
        pya.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1))))


def via(cell, layer, x, y):
    draw(cell, layer, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


# devices

@dataclass
class Item:
    """One placed group of a row: its canvas, extent and the boxes that set the row's outline."""
    canvas: Canvas
    left: float
    right: float
    bottom: float
    top: float
    kind: str
    activ: pya.DBox = None


def mos(layout, x, name, kind, size, nets, flip=False):
    """MOS device with a gate contact below every finger and a pad above every strip, the
    source at the left unless flip."""
    drain, gate, source = nets
    canvas = Canvas()
    device = pcell(layout, kind, w=microns(size["w"]), l=microns(size["l"]), ng=str(size["ng"]))
    activ = device.dbbox_per_layer(layout.layer(*LAYERS["activ"]))
    height = activ.height()
    strips = merged_boxes(layout, device, "metal1")
    fingers = merged_boxes(layout, device, "gatpoly")
    start = x
    for _ in range(size["m"]):
        if flip:
            x0 = snap(x + activ.right)
            canvas.place(device, pya.DTrans(pya.DTrans.M90, pya.DVector(x0, 0)))

            def at(value):
                return x0 - value
        else:
            x0 = snap(x - activ.left)
            canvas.place(device, pya.DTrans(x0, 0))

            def at(value):
                return x0 + value
        for index, strip in enumerate(strips):
            center = at(strip.center().x)
            canvas.box("metal1", center - 0.145, height - DIFF_PAD_BELOW, center + 0.145, height + DIFF_PAD_ABOVE)
            terminal, net = ("source", source) if index % 2 == 0 else ("drain", drain)
            canvas.pin(center, height + DIFF_PIN_ABOVE, net, name, terminal, (0, -1))
        for finger in fingers:
            center = at(finger.center().x)
            canvas.box("gatpoly", at(finger.left), GATE_POLY_Y0, at(finger.right), 0)
            canvas.box("cont", center - CONT / 2, GATE_CONT_Y[0], center + CONT / 2, GATE_CONT_Y[1])
            canvas.box("metal1", center - 0.145, GATE_PAD_Y[0], center + 0.145, GATE_PAD_Y[1])
            if gate is not None:
                canvas.pin(center, GATE_PIN_Y, gate, name, "gate", (0, 1))
        right = snap(x + activ.width())
        x = right + DEVICE_GAP
    margin = NWELL_MARGIN if kind == PMOS else TGO_MARGIN
    return Item(canvas, start, right, -margin, height + margin, kind, pya.DBox(start, 0, right, height))


def tap_column(layout, x, name, kind, size, net):
    """Substrate or well tie standing in a row, w across and l along the row height."""
    canvas = Canvas()
    w, l = snap(size["w"]), snap(size["l"])
    if w < TAP_MIN - 1e-9 or l < TAP_MIN - 1e-9:
        raise RuntimeError(f"{name}: tap of {w:g} x {l:g} um is below the {TAP_MIN:g} um that the kit draws")
    canvas.place(pcell(layout, kind, w=microns(w), l=microns(l)), pya.DTrans(snap(x), 0))
    canvas.pin(x + w / 2, l - 0.3, net, name, "tap", (0, -1))
    margin = NWELL_MARGIN if kind == "ntap1" else TGO_MARGIN
    return Item(canvas, x, snap(x + w), -margin, l + margin, kind, pya.DBox(x, 0, snap(x + w), l))


def resistor_stack(layout, x, names, sizes, devices):
    """rppd resistors lying along the row, one above the other, with both ends of every
    resistor at the right and every pin leaving downwards. Each resistor ends further right
    than the one below it, so that its straps pass clear of the ends below."""
    canvas = Canvas()
    y, right, left = 0.0, x, x
    for index, name in enumerate(names):
        size = sizes[key(name)]
        if size["b"] % 2 == 0:
            raise RuntimeError(f"{name}: a resistor stack needs both ends at one side, so an odd b")
        plus, minus = devices[name][0][:2]
        body = pcell(layout, "rppd", w=microns(size["w"]), l=microns(size["l"]), b=str(size["b"]))
        turn = pya.DTrans(pya.DTrans.R90)
        outline = body.dbbox().transformed(turn)
        shift = 2 * RESISTOR_ASIDE * index
        place = pya.DTrans(snap(x + shift - outline.left), snap(y - outline.bottom)) * turn
        canvas.place(body, place)
        ends = sorted((box.transformed(place) for box in merged_boxes(layout, body, "metal1")),
                      key=lambda box: box.bottom)
        lower, upper = ends[0], ends[-1]
        aside = snap(upper.right + RESISTOR_ASIDE - 0.145)
        canvas.box("metal1", upper.left, upper.bottom, aside + 0.145, upper.top)
        canvas.pin(lower.center().x, lower.center().y, minus, name, "minus", (-1, 0))
        canvas.pin(aside, upper.center().y, plus, name, "plus", (-1, 0))
        top = y + outline.height()
        right = max(right, aside + 0.145, x + shift + outline.width())
        y = snap(top + RESISTOR_GAP)
    return Item(canvas, left, snap(right), 0.0, snap(y - RESISTOR_GAP), "rppd")


# the kit's LVS takes a closed ring for one ptap1 with the area band times centre line and twice
# the centre line for perimeter, so its size is the rectangle of that area and perimeter
def ring_band(size, name="tap.ring"):
    w, l = size["w"], size["l"]
    band = snap(w * l / (w + l))
    if abs(band * (w + l) - w * l) > 1e-6 or band < TAP_MIN:
        raise RuntimeError(f"{name} gives a band of {w * l / (w + l):g} um, "
                           f"not a multiple of {GRID:g} um of at least {TAP_MIN:g} um")
    return band, w + l


def guard_ring(layout, canvas, x0, y0, x1, y1, size, net, device):
    """Closed ring of four ptap1 around the inner box, widened to the right to the size's centre line."""
    band, length = ring_band(size)
    extra = (length - 2 * (x1 - x0 + y1 - y0) - 4 * band) / 2
    if extra < -1e-9 or abs(extra - snap(extra)) > 1e-6:
        raise RuntimeError(f"tap.ring centre line of {length:g} um does not fit the pair "
                           f"(it needs {length - 2 * extra:g} um or more, in steps of {2 * GRID:g} um)")
    x1 = snap(x1 + extra)

    outer = (x0 - band, y0 - band, x1 + band, y1 + band)
    for left, bottom, width, height in ((outer[0], outer[1], outer[2] - outer[0], band),
                                        (outer[0], y1, outer[2] - outer[0], band),
                                        (outer[0], y0, band, y1 - y0),
                                        (x1, y0, band, y1 - y0)):
        tie = pcell(layout, "ptap1", w=microns(snap(width)), l=microns(snap(height)))
        canvas.place(tie, pya.DTrans(snap(left), snap(bottom)))

    # the metal of two taps ends too close at each joint, so a strap as wide as the
    # taps' own metal runs the length of each side
    inset = 0.07
    for left in (outer[0], x1):
        canvas.box("metal1", left + inset, outer[1] + 0.1, left + band - inset, outer[3] - 0.1)
    canvas.pin(outer[0] + band / 2, y0 - band / 2, net, device, "tap", (1, 0))
    return outer


# rows

class Parts:
    """Makes the row items of a cell from its schematic and sizes: a MOS device or a tap by
    instance name, a resistor stack by a tuple of names, and any item of the cell's own
    through special, a map of name to (kind, function(layout, x))."""

    def __init__(self, devices, sizes, special=None):
        self.devices = devices
        self.sizes = sizes
        self.special = special or {}

    def kind(self, entry):
        if isinstance(entry, tuple):
            return "rppd"
        if entry in self.special:
            return self.special[entry][0]
        if entry not in self.devices:
            raise RuntimeError(f"{entry} is placed but not in the schematic")
        return self.devices[entry][1]

    def make(self, layout, x, entry):
        kind = self.kind(entry)
        if entry in self.special:
            return self.special[entry][1](layout, x)
        if kind == "rppd":
            return resistor_stack(layout, x, entry, self.sizes["res"], self.devices)
        nets = self.devices[entry][0]
        if kind in ("ptap1", "ntap1"):
            return tap_column(layout, x, entry, kind, self.sizes["tap"][key(entry)], nets[0])
        return mos(layout, x, entry, kind, self.sizes["mos"][key(entry)], nets[:3])


def group(kind):
    if kind in (PMOS, "ntap1"):
        return "well"
    return "rppd" if kind == "rppd" else "substrate"


@dataclass
class Row:
    """Devices of one row, left to right, and the channel that each terminal joins:
    sides maps a terminal (gate, drain, source, tap, plus, minus, or * for the rest) to UP or
    DOWN, turn maps a device to its own such map. A mirrored row has its gates at the top."""
    name: str
    items: list
    sides: dict
    turn: dict = field(default_factory=dict)
    mirror: bool = False


@dataclass
class BuiltRow:
    row: Row
    canvas: Canvas
    pins: list
    left: float
    right: float
    bottom: float
    top: float
    oxide: list


def side_of(row, pin):
    sides = dict(row.sides)
    sides.update(row.turn.get(pin.device, {}))
    side = sides.get(pin.terminal, sides.get("*"))
    if side not in (UP, DOWN):
        raise RuntimeError(f"row {row.name}: no channel for {pin.device} {pin.terminal}")
    return side


def build_row(layout, row, parts):
    """Places the items of a row from x = 0, with an n-well around each PMOS section."""
    canvas = Canvas()
    x, previous, items = 0.0, None, []
    for entry in row.items:
        current = group(parts.kind(entry))
        if previous is not None and current != previous:
            x = snap(x - DEVICE_GAP + SECTION_GAP)
        item = parts.make(layout, x, entry)
        items.append(item)
        previous = current
        x = snap(item.right + (RESISTOR_GAP if current == "rppd" else DEVICE_GAP))

    tallest = max((item.activ.height() for item in items if item.kind in (NMOS, PMOS)), default=0.0)
    for item, entry in zip(items, row.items):
        if item.kind in ("ptap1", "ntap1") and item.activ.height() > tallest + 1e-9:
            raise RuntimeError(f"tap.{key(entry)}.l = {item.activ.height():g} um is taller than the devices "
                               f"of row {row.name} ({tallest:g} um)")

    run = []
    for item in items + [None]:
        if item is not None and group(item.kind) == "well":
            run.append(item)
            continue
        if run:
            box = pya.DBox()
            for member in run:
                box += member.activ
            canvas.box("nwell", box.left - NWELL_MARGIN, box.bottom - NWELL_MARGIN,
                       box.right + NWELL_MARGIN, box.top + NWELL_MARGIN)
            run = []

    pins = []
    for item in items:
        canvas.boxes += item.canvas.boxes
        canvas.instances += item.canvas.instances
        pins += item.canvas.pins
    bottom = min(item.bottom for item in items)
    top = max(item.top for item in items)
    oxide = []
    for item in items:
        if item.kind == "rppd":
            oxide.append(None)
        elif oxide and oxide[-1] and item.left - TGO_MARGIN - oxide[-1][1] < TGO_SPACE:
            oxide[-1] = (oxide[-1][0], item.right + TGO_MARGIN)
        else:
            oxide.append((item.left - TGO_MARGIN, item.right + TGO_MARGIN))
    oxide = [span for span in oxide if span]
    return BuiltRow(row, canvas, pins, min(item.left for item in items), max(item.right for item in items),
                    bottom, top, oxide)


# channel routing

@dataclass
class Track:
    net: str
    channel: int
    low: float
    high: float
    row: int = 0
    y: float = 0.0


def overlaps(a_low, a_high, b_low, b_high, gap):
    return a_low < b_high + gap and b_low < a_high + gap


class Router:
    """Tracks and risers of every channel. order lists every net, bottom first where two
    tracks overlap; apart holds pairs of nets that may not lie on adjacent tracks; shielded
    holds pairs that may share no channel and whose risers may not cross each other's tracks."""

    def __init__(self, channels, pins, order, apart, shielded):
        self.channels = channels
        self.pins = pins
        self.order = order
        self.apart = {frozenset(pair) for pair in apart}
        self.shielded = {frozenset(pair) for pair in shielded}
        unknown = sorted({pin.net for pin in pins} - set(order))
        if unknown:
            raise RuntimeError(f"nets without a place in the track order: {unknown}")

    def channel_nets(self, channel):
        return {pin.net for pin in self.pins if pin.channel == channel}

    def spans(self):
        spans = {}
        for pin in self.pins:
            low, high = spans.get((pin.channel, pin.net), (pin.x, pin.x))
            spans[(pin.channel, pin.net)] = (min(low, pin.x), max(high, pin.x))
        return spans

    def check_shielded(self):
        for channel in range(self.channels):
            nets = self.channel_nets(channel)
            for pair in self.shielded:
                if pair <= nets:
                    raise RuntimeError(f"nets {sorted(pair)} share channel {channel}")

    def place_risers(self, x_low, x_high):
        """One Metal5 riser for every net with tracks in two or more channels, at the place that
        lengthens its tracks least and that keeps clear of the Metal4 straps of its channels, of
        other risers, and of the straps and tracks of nets that must stay apart from it."""
        spans = self.spans()
        nets = {}
        for (channel, net) in spans:
            nets.setdefault(net, []).append(channel)
        candidates = [snap(x_low + index * 0.05) for index in range(int((x_high - x_low) / 0.05) + 1)]
        risers = []
        for net in self.order:
            channels = sorted(nets.get(net, []))
            if len(channels) < 2:
                continue
            low, high = channels[0], channels[-1]
            blocked = []
            for pin in self.pins:
                pair = frozenset((net, pin.net))
                if pin.side == DOWN and pin.channel in channels:
                    blocked.append((pin.x, RISER_CLEARANCE))
                elif pair in self.apart | self.shielded and low <= pin.channel <= high:
                    blocked.append((pin.x, CROSSING_CLEARANCE))
            for other_x, other_low, other_high, other in risers:
                if overlaps(low, high, other_low, other_high, 0):
                    pair = frozenset((net, other))
                    blocked.append((other_x, APART_GAP if pair in self.apart | self.shielded else RISER_CLEARANCE))
            for channel in range(low + 1, high):
                for other in self.channel_nets(channel) - {net}:
                    if frozenset((net, other)) in self.shielded:
                        other_low, other_high = spans[(channel, other)]
                        blocked += [(x, 0.0) for x in candidates
                                    if overlaps(x, x, other_low, other_high, CROSSING_CLEARANCE)]
            blocked.sort()
            best = None
            for x in candidates:
                if any(abs(x - place) < clearance - 1e-9 or (clearance == 0.0 and x == place)
                       for place, clearance in blocked):
                    continue
                cost = sum(max(0.0, spans[(channel, net)][0] - x) + max(0.0, x - spans[(channel, net)][1])
                           for channel in channels)
                middle = sum(sum(spans[(channel, net)]) / 2 for channel in channels) / len(channels)
                score = (round(cost, 3), abs(x - middle))
                if best is None or score < best[0]:
                    best = (score, x)
            if best is None:
                raise RuntimeError(f"no free place for a riser of {net} between channels {channels}")
            risers.append((best[1], low, high, net))
        self.risers = risers
        return risers

    def assign_tracks(self):
        spans = self.spans()
        for x, low, high, net in self.risers:
            for channel in range(low, high + 1):
                if (channel, net) in spans:
                    a, b = spans[(channel, net)]
                    spans[(channel, net)] = (min(a, x), max(b, x))
        tracks = {}
        for channel in range(self.channels):
            placed = []
            for net in self.order:
                if (channel, net) not in spans:
                    continue
                low, high = spans[(channel, net)]
                track = Track(net, channel, low, high)
                row = 0
                for other in placed:
                    if overlaps(low, high, other.low, other.high, SHARE_GAP):
                        row = max(row, other.row + 1)
                while not self.fits(track, row, placed):
                    row += 1
                track.row = row
                placed.append(track)
                tracks[(channel, net)] = track
        self.tracks = tracks
        return tracks

    def fits(self, track, row, placed):
        for other in placed:
            pair = frozenset((track.net, other.net))
            if other.row == row and overlaps(track.low, track.high, other.low, other.high,
                                             APART_GAP if pair in self.apart else SHARE_GAP):
                return False
            if pair in self.apart and abs(other.row - row) == 1 \
                    and overlaps(track.low, track.high, other.low, other.high, SHARE_GAP):
                return False
        return True

    def rows_of(self, channel):
        rows = [track.row for track in self.tracks.values() if track.channel == channel]
        return max(rows) + 1 if rows else 0


def floor(layout, top, built, router_args, ports):
    """Stacks the rows with a channel below, between and above them, and routes them."""
    pins = []
    for index, row in enumerate(built):
        for pin in row.pins:
            pin = Pin(pin.x, pin.y, pin.net, pin.device, pin.terminal, pin.inward)
            mirrored = row.row.mirror
            local = pin.inward
            pin.side = side_of(row.row, pin)
            pin.inward = (local[0], -local[1]) if mirrored else local
            pin.row = index
            pin.channel = index + 1 if pin.side == UP else index
            pins.append(pin)

    router = Router(len(built) + 1, pins, *router_args)
    router.check_shielded()
    x_low = min(row.left for row in built)
    x_high = max(row.right for row in built)
    router.place_risers(x_low, x_high)
    router.assign_tracks()

    # rows and channels from the bottom
    y = 0.0
    channel_y = []
    placements = []
    for index in range(len(built) + 1):
        count = router.rows_of(index)
        if count:
            first = y + CHANNEL_MARGIN + WIRE / 2
            channel_y.append(first)
            y = first + (count - 1) * TRACK_PITCH + WIRE / 2 + CHANNEL_MARGIN
        else:
            channel_y.append(y)
            y += ROW_GAP if 0 < index < len(built) else 0.0
        if index == len(built):
            break
        row = built[index]
        if row.row.mirror:
            trans = pya.DTrans(pya.DTrans.M0, pya.DVector(0, snap(y + row.top)))
        else:
            trans = pya.DTrans(pya.DVector(0, snap(y - row.bottom)))
        placements.append((trans, y, y + row.top - row.bottom))
        y = snap(y + row.top - row.bottom)

    for track in router.tracks.values():
        track.y = snap(channel_y[track.channel] + track.row * TRACK_PITCH)

    for row, (trans, _, _) in zip(built, placements):
        row.canvas.emit(layout, top, trans)
    for pin in pins:
        trans = placements[pin.row][0]
        point = trans * pya.DPoint(pin.x, pin.y)
        pin.x, pin.y = snap(point.x), snap(point.y)

    draw_routes(top, router, pins, ports)
    thick_oxide(top, built, placements)
    return router, placements


def draw_routes(top, router, pins, ports):
    half = WIRE / 2
    for pin in pins:
        track = router.tracks[(pin.channel, pin.net)]
        via(top, "via1", pin.x, pin.y)
        if pin.side == UP:
            upper = max(track.y + END, pin.y - END + PAD_LENGTH)
            draw(top, "metal2", pin.x - half, pin.y - END, pin.x + half, upper)
            via(top, "via2", pin.x, track.y)
            continue
        dx, dy = pin.inward
        for layer in ("metal2", "metal3"):
            if dx:
                draw(top, layer, pin.x - dx * END, pin.y - half, pin.x + dx * (PAD_LENGTH - END), pin.y + half)
            else:
                draw(top, layer, pin.x - half, pin.y - dy * END, pin.x + half, pin.y + dy * (PAD_LENGTH - END))
        via(top, "via2", pin.x, pin.y)
        via(top, "via3", pin.x, pin.y)
        lower = min(track.y - END, pin.y + END - PAD_LENGTH)
        draw(top, "metal4", pin.x - half, lower, pin.x + half, pin.y + END)
        via(top, "via3", pin.x, track.y)

    for x, low, high, net in router.risers:
        ys = [router.tracks[(channel, net)].y for channel in range(low, high + 1) if (channel, net) in router.tracks]
        for y in ys:
            via(top, "via3", x, y)
            draw(top, "metal4", x - half, y - PAD_LENGTH / 2, x + half, y + PAD_LENGTH / 2)
            via(top, "via4", x, y)
        draw(top, "metal5", x - half, min(ys) - END, x + half, max(ys) + END)

    for track in router.tracks.values():
        left, right = track.low - END, track.high + END
        if right - left < PAD_LENGTH:
            right = left + PAD_LENGTH
        draw(top, "metal3", left, track.y - half, right, track.y + half)

    labelled = set()
    for track in sorted(router.tracks.values(), key=lambda track: (track.channel, track.row)):
        if track.net in ports and track.net not in labelled:
            text = pya.DText(track.net, pya.DTrans(snap(track.low), track.y))
            top.shapes(top.layout().layer(*LAYERS["metal3_text"])).insert(text)
            labelled.add(track.net)
    missing = sorted(set(ports) - labelled)
    if missing:
        raise RuntimeError(f"ports without a track: {missing}")


def thick_oxide(top, built, placements):
    """ThickGateOx over every MOS device of a row, joined across the channel to the next row
    with MOS devices, and kept off the resistors."""
    dbu = top.layout().dbu
    region = pya.Region()
    spans = []
    for row, (_, bottom, upper) in zip(built, placements):
        span = None
        for left, right in row.oxide:
            region.insert(pya.DBox(snap(left), snap(bottom), snap(right), snap(upper)).to_itype(dbu))
            span = (min(span[0], left), max(span[1], right)) if span else (left, right)
        spans.append((span, bottom, upper))
    for (below, _, below_top), (above, above_bottom, _) in zip(spans, spans[1:]):
        if below and above:
            left, right = min(below[0], above[0]), max(below[1], above[1])
            region.insert(pya.DBox(snap(left), snap(below_top), snap(right), snap(above_bottom)).to_itype(dbu))
    top.shapes(top.layout().layer(*LAYERS["thickgateox"])).insert(region.merged())


def report(router, built, placements):
    for index, row in enumerate(built):
        print(f"  row {row.row.name}: x {row.left:.2f}..{row.right:.2f}, y {placements[index][1]:.2f}..{placements[index][2]:.2f}")
    for channel in range(router.channels):
        tracks = sorted((track for track in router.tracks.values() if track.channel == channel),
                        key=lambda track: (track.row, track.low))
        print(f"  channel {channel}: {router.rows_of(channel)} rows: "
              + " ".join(f"{track.net}@{track.row}[{track.low:.1f},{track.high:.1f}]" for track in tracks))
    for x, low, high, net in router.risers:
        print(f"  riser {net} x {x:.2f} channels {low}..{high}")
