import math
import re
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from . import compare, equations, frontend, netlist

# iref, the reference current sunk into the detector
REFERENCE = 10e-6

# bus swing of an edge, in V
SWING = 1.0

# figures, their rows in the sign-off configuration and their units
FIGURES = {
    "charge_slope": "mV/ns",
    "pair_slope_10": "mV/ns",
    "pair_slope_50": "mV/ns",
    "pair_slope_100": "mV/ns",
}
EDGES_NS = {"pair_slope_10": 10, "pair_slope_50": 50, "pair_slope_100": 100}

# the risetime bench's capacitor difference per ns of canh rise time, a row run at several edges.
# Each capacitor of the detector holds one pulse of each path, as in the pair bench, so it is the
# pair slope of the same edge
CAPACITOR_FIGURE = "capacitor_slope"

# rows of the sign-off run that the pair slopes read
RAMP_FIGURE = re.compile(r"^delay\.ramp_rise_(\d+(?:\.\d+)?)_ns$")
NODE_FIGURE = "pulse.node_pf"
LEAST_RAMPS = 3

# V/s to mV/ns
MV_PER_NS = 1e-6


class SlopeError(Exception):
    pass


# bias plan

def mirror_factor(table, key, name):
    entry = table.get("mos", {}).get(name)
    if not isinstance(entry, dict) or not all(field in entry for field in ("w", "l")):
        raise SlopeError(f"sizes: no {key}.mos.{name} with w and l")
    return entry["w"] * entry.get("m", 1) / entry["l"]


def mirror_output(sizes, output):
    """Current of a bias mirror output: iref through the nmos copy into the pmos reference, then
    out through the output's source, each by its W m / L."""
    table = sizes.get("bias_mirror")
    if not isinstance(table, dict):
        raise SlopeError("sizes: no bias_mirror table")
    nmos = mirror_factor(table, "bias_mirror", "mna") / mirror_factor(table, "bias_mirror", "mnr")
    pmos = mirror_factor(table, "bias_mirror", output) / mirror_factor(table, "bias_mirror", "mpr")
    return REFERENCE * nmos * pmos


def follower_current(sizes):
    """bias of the voff follower"""
    return mirror_output(sizes, "mpsf")


def charge_current(sizes):
    """charge current of one path"""
    return mirror_output(sizes, "mpch")


# capacitors and the differentiator at a corner

def square_capacitance(sizes, kit, corner, cell, key):
    """A cap_cmim square of a cell's design value in pF, drawn as frontend.square_cap draws it,
    at the corner's cap corner."""
    value = sizes.get(cell, {}).get("design", {}).get(key)
    if not netlist.is_number(value) or not math.isfinite(value) or value <= 0:
        raise SlopeError(f"sizes: {cell}.design.{key} must be a positive number, not {value!r}")
    side = frontend.on_grid(kit.cmim.square_side(value * 1e-12))
    return kit.cmim.capacitance(side, side, corner.get("cap", "typ"))


def charge_capacitance(sizes, kit, corner):
    """one charge capacitor"""
    return square_capacitance(sizes, kit, corner, "charge", "capacitance_pf")


def differentiator(sizes, kit, corner):
    """R and C of the differentiator at the corner, from the sizes that the netlist derives."""
    problems = netlist.Problems()
    derived, _ = frontend.derive(netlist.CELLS["differentiator"], sizes, problems, kit)
    if problems:
        raise SlopeError("sizes: " + "; ".join(problems.lines))
    table = derived["differentiator"]
    resistor, capacitor = table["res"]["rh"], table["cap"]["ch"]
    resistance = kit.rppd.resistance(resistor["w"], resistor["l"], resistor["b"], corner.get("res", "typ"),
                                     corner["temp"])
    return resistance, kit.cmim.capacitance(capacitor["w"], capacitor["l"], corner.get("cap", "typ"))


def decoupling(sizes, kit, corner):
    """the voff decoupling capacitor"""
    return square_capacitance(sizes, kit, corner, "reference", "decoupling_pf")


# the two filter nodes and voff

class FrontEnd:
    """Small-signal model of both differentiators returning into voff. chf and clf carry the node
    capacitance, voff the follower's transconductance and its capacitance to ground. Its state is
    (chf, clf, voff), and the lines are its inputs."""

    def __init__(self, resistance, capacitance, node_capacitance, conductance, voff_capacitance):
        node = capacitance + node_capacitance
        matrix = np.array([
            [-1 / (resistance * node), 0, 1 / (resistance * node)],
            [0, -1 / (resistance * node), 1 / (resistance * node)],
            [1 / (resistance * voff_capacitance), 1 / (resistance * voff_capacitance),
             -(conductance + 2 / resistance) / voff_capacitance]])
        self.rates, self.vectors = np.linalg.eig(matrix)
        if not np.all(self.rates.real < 0):
            raise SlopeError("the front-end model is not stable")
        self.inverse = np.linalg.inv(self.vectors)
        self.coupling = capacitance / node

    def ramps(self, high_rate, low_rate, elapsed):
        """state after constant line slopes from time zero, at each elapsed time"""
        elapsed = np.maximum(elapsed, 0)[:, None]
        growth = np.expm1(self.rates[None, :] * elapsed) / self.rates[None, :]
        drive = self.inverse @ np.array([self.coupling * high_rate, self.coupling * low_rate, 0.0])
        return np.real((growth * drive[None, :]) @ self.vectors.T)

    def pulses(self, high_edge, low_edge, times):
        """chf - voff and voff - clf for canh rising by 1 V in high_edge and canl falling by 1 V in
        low_edge, both from time zero"""
        times = np.atleast_1d(np.asarray(times, dtype=float))
        state = (self.ramps(SWING / high_edge, 0, times) - self.ramps(SWING / high_edge, 0, times - high_edge)
                 + self.ramps(0, -SWING / low_edge, times) - self.ramps(0, -SWING / low_edge, times - low_edge))
        return state[:, 0] - state[:, 2], state[:, 2] - state[:, 1]

    def widths(self, high_edge, low_edge, threshold, step=0.1e-9):
        """time that each pulse spends above the threshold"""
        span = 20 * max(high_edge, low_edge) + 400e-9
        grid = np.arange(0, span, step)
        found = []
        for index, pulse in enumerate(self.pulses(high_edge, low_edge, grid)):
            above = pulse > threshold
            if not above.any() or above[0] or above[-1]:
                raise SlopeError("a modelled pulse does not rise through the threshold and fall back")
            rise = int(np.argmax(above))
            fall = rise + int(np.argmax(~above[rise:]))

            def level(time, index=index):
                return self.pulses(high_edge, low_edge, time)[index][0] - threshold

            found.append(brentq(level, grid[fall - 1], grid[fall], xtol=1e-16)
                         - brentq(level, grid[rise - 1], grid[rise], xtol=1e-16))
        return found


@dataclass(frozen=True)
class VoffShare:
    """Width change per unit of canh rise time, with canl unchanged: of the canh pulse, of the canl
    pulse, and of the canh pulse with voff held stiff. factor is the share of the stiff change that
    reaches the difference of the two."""

    own: float
    other: float
    stiff: float

    @property
    def factor(self):
        return (self.own - self.other) / self.stiff


def voff_share(resistance, capacitance, node_capacitance, conductance, voff_capacitance, rise_time, threshold,
               step=1e-9):
    """A slower canh moves voff with the current C dVSYM/dt that the two filters no longer cancel,
    which narrows the canh pulse and widens the canl pulse by about as much. The widths are those
    at the filter nodes, with an ideal comparator."""
    model = FrontEnd(resistance, capacitance, node_capacitance, conductance, voff_capacitance)
    stiff = FrontEnd(resistance, capacitance, node_capacitance, 1e6 / resistance, voff_capacitance)
    high, low = model.widths(rise_time, rise_time, threshold)
    high_slow, low_slow = model.widths(rise_time + step, rise_time, threshold)
    held, _ = stiff.widths(rise_time, rise_time, threshold)
    held_slow, _ = stiff.widths(rise_time + step, rise_time, threshold)
    return VoffShare(own=(high_slow - high) / step, other=(low_slow - low) / step, stiff=(held_slow - held) / step)


# K1's delay behind a ramp

@dataclass(frozen=True)
class RampDelay:
    """K1's rising delay behind a ramp, t_0 + sqrt(2 A / s), fitted to the delay bench's ramps."""

    fixed: float
    area: float
    # (slope in V/s, measured delay and fitted delay in s)
    points: tuple

    @property
    def worst_residual(self):
        return max(abs(measured - fitted) for _, measured, fitted in self.points)


def fit_ramp_delay(points, where):
    """Least-squares fit of delay = t_0 + k / sqrt(s), with A = k^2 / 2, to (slope, delay) pairs."""
    if len(points) < LEAST_RAMPS:
        raise SlopeError(f"{where}: {len(points)} ramp delays, at least {LEAST_RAMPS} are needed")
    xs = [1 / math.sqrt(slope) for slope, _ in points]
    ys = [delay for _, delay in points]
    mean_x, mean_y = sum(xs) / len(xs), sum(ys) / len(ys)
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread == 0:
        raise SlopeError(f"{where}: the ramps have a single slope")
    gain = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    fixed = mean_y - gain * mean_x
    if gain <= 0:
        raise SlopeError(f"{where}: K1's delay does not grow as the ramp slows")
    fitted = tuple((slope, delay, fixed + gain / math.sqrt(slope)) for slope, delay in sorted(points))
    return RampDelay(fixed=fixed, area=gain**2 / 2, points=fitted)


# figures of the sign-off run

def signoff_rows(rows):
    """Rows of the ramp delays (name to slope in V/s) and the row of the filter node capacitance."""
    ramps = {}
    node = None
    for name, row in rows.items():
        match = RAMP_FIGURE.match(str(row.get("figure", "")))
        if match:
            ramps[name] = float(match.group(1)) / MV_PER_NS
        elif row.get("figure") == NODE_FIGURE:
            node = name
    if not ramps:
        raise SlopeError("the sign-off configuration has no row of delay.ramp_rise_N_ns")
    if node is None:
        raise SlopeError(f"the sign-off configuration has no row of {NODE_FIGURE}")
    return ramps, node


class SignoffFigures:
    """K1's ramp delays and the filter node capacitance of a sign-off run, by corner."""

    def __init__(self, path, rows):
        self.path = path
        self.ramps, self.node = signoff_rows(rows)
        try:
            self.values = compare.read_values(path, set(self.ramps) | {self.node})
        except compare.CompareError as error:
            raise SlopeError(str(error)) from None
        for (row, (corner, settings)), found in self.values.items():
            if len(found) > 1:
                where = " ".join([corner] + [f"{name}={value}" for name, value in settings])
                raise SlopeError(f"{path}: {row} at {where} is given twice")

    def value(self, row, corner, unit):
        found = self.values.get((row, (corner, ())))
        if not found:
            raise SlopeError(f"{self.path}: no {row} at {corner}")
        value, given, _, _ = found[0]
        if given != unit:
            raise SlopeError(f"{self.path}: {row} at {corner} is in {given}, not {unit}")
        return value

    def ramp_delay(self, corner):
        points = [(slope, self.value(row, corner, "ns") * 1e-9) for row, slope in sorted(self.ramps.items())]
        return fit_ramp_delay(points, f"{self.path}, {corner}")

    def node_capacitance(self, corner):
        value = self.value(self.node, corner, "pF")
        if value < 0:
            raise SlopeError(f"{self.path}: {self.node} at {corner} is negative ({value:g} pF)")
        return value * 1e-12


def capacitor_edges(row):
    """(where suffix, pair figure) of each edge of the capacitor slope's row that has a pair slope.
    Edges without one (25 ns) are not predicted."""
    edges = row.get("at", {}).get("edge") if isinstance(row.get("at"), dict) else None
    if isinstance(edges, (str, int, float)):
        edges = [edges]
    if not edges:
        raise SlopeError(f"row {row.get('name')} has no at = {{ edge = [...] }}")
    figures = {edge: figure for figure, edge in EDGES_NS.items()}
    found = []
    for edge in edges:
        seconds = compare.spice_number(str(edge))
        if seconds is None or seconds <= 0:
            raise SlopeError(f"row {row.get('name')}: edge {edge!r} is not a time")
        figure = figures.get(round(seconds * 1e9, 6))
        if figure:
            found.append((f"edge={edge}", figure))
    return found


# figures

@dataclass(frozen=True)
class Edge:
    rise_time: float
    crossing_slope: float
    filter_slope: float
    width_slope: float
    voff: VoffShare

    @property
    def pair_width_slope(self):
        """change of the canh width minus the canl width per unit of canh rise time: K1's width
        slope times the share of a width change at the filter node that voff leaves in the
        difference"""
        return self.width_slope * self.voff.factor


def charge_point(sizes, kit, corner):
    current = charge_current(sizes)
    capacitance = charge_capacitance(sizes, kit, corner)
    return {"current": current, "charge_capacitance": capacitance,
            "charge_slope": equations.charge_slope(current=current, capacitance=capacitance)}


def pair_point(sizes, kit, corner, threshold, run, figures, conductance):
    """The filter pulse and K1's delay at a corner, and the width slope at each edge of figures.
    conductance is that of the voff follower, whose node also carries the decoupling capacitor and
    the K1 input that each selector ties to voff."""
    resistance, capacitance = differentiator(sizes, kit, corner)
    point = {"resistance": resistance, "capacitance": capacitance,
             "node_capacitance": run.node_capacitance(corner["name"]), "threshold": threshold,
             "delay": run.ramp_delay(corner["name"]), "edges": {}, "voff_conductance": conductance,
             "decoupling": decoupling(sizes, kit, corner)}
    voff_capacitance = point["decoupling"] + 2 * point["node_capacitance"]
    pulse = {"resistance": resistance, "capacitance": capacitance, "node_capacitance": point["node_capacitance"],
             "swing": SWING, "threshold": threshold}
    for figure in figures:
        rise_time = EDGES_NS[figure] * 1e-9
        try:
            point["edges"][figure] = Edge(
                rise_time=rise_time,
                crossing_slope=equations.rise_crossing_slope(**pulse, rise_time=rise_time),
                filter_slope=equations.loaded_width_slope(**pulse, rise_time=rise_time),
                width_slope=equations.delayed_width_slope(**pulse, rise_time=rise_time, area=point["delay"].area),
                voff=voff_share(resistance, capacitance, point["node_capacitance"], conductance, voff_capacitance,
                                rise_time, threshold))
        except (ValueError, SlopeError) as error:
            raise SlopeError(f"{corner['name']}, {EDGES_NS[figure]} ns edges: {error}") from None
    return point


def slope_figures(charge, pair):
    """Each capacitor holds one pulse of each path, so the pair difference grows by twice the
    charge slope times the width difference for each unit of rise time."""
    figures = {"charge_slope": charge["charge_slope"] * MV_PER_NS}
    for figure, edge in pair["edges"].items():
        figures[figure] = 2 * charge["charge_slope"] * edge.pair_width_slope * MV_PER_NS
    return figures
