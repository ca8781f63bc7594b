import copy
import importlib.util
import math
from pathlib import Path

import pytest

from sizer import __main__ as cli
from sizer import equations, mismatch, netlist, predict, slope

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("predict_tables", CASES / "predict" / "make_tables.py")
tables = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tables)

KIT = mismatch.load("/opt/pdk")
FRONT_END = netlist.load_sizes(CASES / "slope" / "front_end.toml")
SIZES = {**netlist.load_sizes(CASES / "sizes" / "base.toml"), **FRONT_END}
TT = {"name": "tt", "process": "tt", "vdd": 3.3, "temp": 27}
HOT = {"name": "hot", "process": "ss", "vdd": 3.0, "temp": 125, "res": "wcs", "cap": "wcs"}

# K1's ramp delays of the synthetic runs below follow the model exactly, with 150 mV ns of area
FIXED = 13e-9
AREA = 0.150 * 1e-9
RAMPS_MV_NS = (4, 8, 16, 32, 64, 128)


def model_delay(slope_mv_ns, fixed=FIXED, area=AREA):
    return fixed + math.sqrt(2 * area / (slope_mv_ns / slope.MV_PER_NS))


# charge slope

def test_charge_slope_by_hand():
    # 10 uA through the nmos copy (5 / 5) and the charge source (3 / 5) is 6 uA, and 6 uA into 1 pF
    # is 6 mV/ns
    assert slope.charge_current(FRONT_END) == pytest.approx(6e-6, rel=1e-12)
    assert equations.charge_slope(current=6e-6, capacitance=1e-12) * slope.MV_PER_NS == pytest.approx(6.0)
    charge = slope.charge_point(FRONT_END, KIT, TT)
    assert slope.slope_figures(charge, {"edges": {}}) == {"charge_slope": pytest.approx(6.0, rel=5e-4)}


@pytest.mark.parametrize("key, value, current", [
    ("mpch.m", 4, 8e-6), ("mpr.m", 3, 10e-6), ("mna.w", 2, 12e-6), ("mnr.l", 4, 12e-6), ("mpch.l", 1, 12e-6),
])
def test_charge_current_follows_the_mirror_ratios(key, value, current):
    sizes = copy.deepcopy(FRONT_END)
    device, field = key.split(".")
    sizes["bias_mirror"]["mos"][device][field] = value
    assert slope.charge_current(sizes) == pytest.approx(current, rel=1e-12)


@pytest.mark.parametrize("corner, ratio", [("typ", 1.0), ("wcs", 1.1), ("bcs", 0.9)])
def test_charge_capacitor_follows_the_cap_corner(corner, ratio):
    # the square of 1 pF at cap_typ, 25.765 um, has 1.5 fF/um2 of area and 40 aF/um of edge; the
    # corners move the area part alone
    side = 25.765
    expected = KIT.cmim.carea["typ"] * ratio * side**2 + 4 * side * KIT.cmim.cjsw
    assert slope.charge_capacitance(FRONT_END, KIT, {"cap": corner}) == pytest.approx(expected, rel=1e-12)
    assert slope.charge_capacitance(FRONT_END, KIT, {"cap": "typ"}) == pytest.approx(1e-12, rel=5e-4)


@pytest.mark.parametrize("value", [None, 0, -1.0, "1", math.inf])
def test_charge_capacitor_without_a_design_value_fails(value):
    sizes = copy.deepcopy(FRONT_END)
    if value is None:
        del sizes["charge"]["design"]["capacitance_pf"]
    else:
        sizes["charge"]["design"]["capacitance_pf"] = value
    with pytest.raises(slope.SlopeError, match="charge.design.capacitance_pf must be a positive number"):
        slope.charge_capacitance(sizes, KIT, TT)


@pytest.mark.parametrize("device", ["mnr", "mna", "mpr", "mpch"])
def test_charge_current_without_a_mirror_device_fails(device):
    sizes = copy.deepcopy(FRONT_END)
    del sizes["bias_mirror"]["mos"][device]
    with pytest.raises(slope.SlopeError, match=f"no bias_mirror.mos.{device}"):
        slope.charge_current(sizes)


def test_differentiator_at_the_corner():
    resistance, capacitance = slope.differentiator(FRONT_END, KIT, TT)
    assert resistance == pytest.approx(16e3, rel=1e-4)
    assert capacitance == pytest.approx(1e-12, rel=5e-4)
    hot_resistance, hot_capacitance = slope.differentiator(FRONT_END, KIT, HOT)
    assert hot_resistance == pytest.approx(KIT.rppd.resistance(3, 184.985, 0, "wcs", 125), rel=1e-12)
    assert hot_capacitance == pytest.approx(slope.charge_capacitance(FRONT_END, KIT, HOT), rel=1e-12)


def test_differentiator_without_its_design_fails():
    sizes = copy.deepcopy(FRONT_END)
    del sizes["differentiator"]["design"]["tau_ns"]
    with pytest.raises(slope.SlopeError, match="differentiator.design.tau_ns: missing design value"):
        slope.differentiator(sizes, KIT, TT)


# pair slope

def test_pair_slope_at_50_ns_by_hand():
    # 16 kOhm, 1 pF, nothing on the node, 50 mV and 50 ns: tau 16 ns and a plateau of 320 mV. the
    # filter width grows by 1 - 16/50 + 1/(exp(50/16) - 1) - 16 x 50 / (50 x 270) = 0.666697. the
    # crossing has 270 mV / 16 ns = 16.875 mV/ns and moves by -320 / (50 x 16) = -0.4 mV/ns per ns,
    # so 100 mV ns of area adds sqrt(50) x 16.875^-1.5 x 0.4 = 0.040802 to the rising delay
    filter_slope = 1 - 16 / 50 + 1 / (math.exp(50 / 16) - 1) - 16 * 0.05 / (50 * 0.27)
    delay_slope = math.sqrt(100 / 2) * 16.875**-1.5 * 0.4
    assert filter_slope == pytest.approx(0.666697, abs=1e-6)
    assert delay_slope == pytest.approx(0.040802, abs=1e-6)

    pulse = {"resistance": 16e3, "capacitance": 1e-12, "node_capacitance": 0.0, "swing": 1.0,
             "rise_time": 50e-9, "threshold": 0.05}
    assert equations.loaded_width_slope(**pulse) == pytest.approx(filter_slope, rel=1e-9)
    assert equations.rise_crossing_slope(**pulse) * slope.MV_PER_NS == pytest.approx(16.875, rel=1e-12)
    width_slope = equations.delayed_width_slope(**pulse, area=0.100 * 1e-9)
    assert width_slope == pytest.approx(filter_slope - delay_slope, rel=1e-9)

    # twice 6 mV/ns for each ns of width, of which voff leaves (0.5 - 0.2) / 0.6 in the difference
    voff = slope.VoffShare(own=0.5, other=0.2, stiff=0.6)
    assert voff.factor == pytest.approx(0.5, rel=1e-12)
    edge = slope.Edge(rise_time=50e-9, crossing_slope=0.0, filter_slope=filter_slope, width_slope=width_slope,
                      voff=voff)
    assert edge.pair_width_slope == pytest.approx(0.5 * 0.625895, rel=2e-6)
    figures = slope.slope_figures({"charge_slope": 6e6}, {"edges": {"pair_slope_50": edge}})
    assert figures["pair_slope_50"] == pytest.approx(2 * 6 * 0.5 * 0.625895, rel=2e-6)
    assert figures["charge_slope"] == pytest.approx(6.0)


class Run:
    """stands in for the sign-off figures of a corner"""

    def __init__(self, node=0.2e-12, fixed=FIXED, area=AREA):
        self.node, self.delay = node, slope.RampDelay(fixed=fixed, area=area, points=())

    def node_capacitance(self, corner):
        return self.node

    def ramp_delay(self, corner):
        return self.delay


# transconductance of the voff follower in the tests below
FOLLOWER = 70e-6


def test_pair_point_uses_the_corner_and_the_node():
    pair = slope.pair_point(FRONT_END, KIT, HOT, 0.05, Run(), ["pair_slope_10", "pair_slope_100"], FOLLOWER)
    resistance, capacitance = slope.differentiator(FRONT_END, KIT, HOT)
    assert list(pair["edges"]) == ["pair_slope_10", "pair_slope_100"]
    for figure, edge in pair["edges"].items():
        pulse = {"resistance": resistance, "capacitance": capacitance, "node_capacitance": 0.2e-12, "swing": 1.0,
                 "rise_time": slope.EDGES_NS[figure] * 1e-9, "threshold": 0.05}
        assert edge.width_slope == pytest.approx(equations.delayed_width_slope(**pulse, area=AREA), rel=1e-12)
        assert edge.filter_slope == pytest.approx(equations.loaded_width_slope(**pulse), rel=1e-12)


def test_voff_carries_the_decoupling_and_both_k1_inputs():
    # the 2 pF square, 36.46 um at cap_typ, with the area part 10% up at wcs
    side = 36.46
    decoupling = KIT.cmim.carea["typ"] * 1.1 * side**2 + 4 * side * KIT.cmim.cjsw
    pair = slope.pair_point(FRONT_END, KIT, HOT, 0.05, Run(), ["pair_slope_50"], FOLLOWER)
    assert pair["decoupling"] == pytest.approx(decoupling, rel=1e-12)
    assert pair["voff_conductance"] == FOLLOWER
    resistance, capacitance = slope.differentiator(FRONT_END, KIT, HOT)
    expected = slope.voff_share(resistance, capacitance, 0.2e-12, FOLLOWER, decoupling + 0.4e-12, 50e-9, 0.05)
    voff = pair["edges"]["pair_slope_50"].voff
    assert (voff.own, voff.other, voff.stiff) == pytest.approx((expected.own, expected.other, expected.stiff), rel=1e-9)


def test_node_capacitance_lowers_the_width_slope():
    bare = slope.pair_point(FRONT_END, KIT, TT, 0.05, Run(node=0.0), ["pair_slope_50"], FOLLOWER)
    loaded = slope.pair_point(FRONT_END, KIT, TT, 0.05, Run(node=0.2e-12), ["pair_slope_50"], FOLLOWER)
    assert loaded["edges"]["pair_slope_50"].filter_slope < bare["edges"]["pair_slope_50"].filter_slope


def test_pulse_below_the_threshold_fails():
    with pytest.raises(slope.SlopeError, match="tt, 100 ns edges: threshold must lie below the pulse height"):
        slope.pair_point(FRONT_END, KIT, TT, 0.2, Run(), ["pair_slope_10", "pair_slope_100"], FOLLOWER)


# voff term

# the filter of the tt corner, 2 pF and two K1 inputs on voff, and K1's threshold
FILTER = {"resistance": 16e3, "capacitance": 1e-12, "node_capacitance": 0.2e-12, "voff_capacitance": 2.4e-12}
THRESHOLD = 0.046


def share(conductance, rise_time=50e-9, threshold=THRESHOLD):
    return slope.voff_share(**FILTER, conductance=conductance, rise_time=rise_time, threshold=threshold)


@pytest.mark.parametrize("rise_time", [10e-9, 50e-9])
def test_held_voff_leaves_the_whole_change(rise_time):
    held = share(1e3 / FILTER["resistance"], rise_time)
    assert held.own == pytest.approx(held.stiff, abs=2e-3)
    assert held.other == pytest.approx(0.0, abs=2e-3)
    assert held.factor == pytest.approx(1.0, abs=5e-3)


def test_follower_voff_narrows_the_canh_change_and_widens_canl():
    # 70 uS leaves about a third of the stiff change, as the pair bench's 0.37 and 0.19 ns per ns
    # against 0.56 with an ideal voff do at tt, 50 ns
    voff = share(70e-6)
    assert 0 < voff.other < voff.own < voff.stiff
    assert 0.15 < voff.factor < 0.5


@pytest.mark.parametrize("first, second", [(40e-6, 120e-6), (120e-6, 40e-6), (70e-6, 75e-6), (75e-6, 70e-6)])
def test_stiffer_voff_leaves_a_larger_share(first, second):
    assert (share(first).factor > share(second).factor) == (first > second)


@pytest.mark.parametrize("threshold", [0.5, -0.01])
def test_threshold_outside_the_pulse_fails(threshold):
    with pytest.raises(slope.SlopeError, match="does not rise through the threshold and fall back"):
        share(70e-6, threshold=threshold)


def test_pair_point_names_the_edge_of_a_voff_failure(monkeypatch):
    # with equal edges voff stays put, so the pulse equations fail first on a real threshold
    def failing(*arguments):
        raise slope.SlopeError("a modelled pulse does not rise through the threshold and fall back")

    monkeypatch.setattr(slope, "voff_share", failing)
    with pytest.raises(slope.SlopeError, match="tt, 10 ns edges: a modelled pulse does not rise"):
        slope.pair_point(FRONT_END, KIT, TT, 0.05, Run(), ["pair_slope_10"], FOLLOWER)


@pytest.mark.parametrize("conductance", [1e-9, -1e-9])
def test_voff_without_a_path_to_its_level_is_unstable(conductance):
    arguments = (FILTER["resistance"], FILTER["capacitance"], FILTER["node_capacitance"], conductance,
                 FILTER["voff_capacitance"])
    if conductance > 0:
        assert slope.FrontEnd(*arguments).rates.real.max() < 0
    else:
        with pytest.raises(slope.SlopeError, match="not stable"):
            slope.FrontEnd(*arguments)


# K1's delay behind a ramp

def ramp_points(slopes=RAMPS_MV_NS, **model):
    return [(value / slope.MV_PER_NS, model_delay(value, **model)) for value in slopes]


def test_fit_recovers_the_model():
    delay = slope.fit_ramp_delay(ramp_points(), "tt")
    assert delay.fixed == pytest.approx(FIXED, rel=1e-9)
    assert delay.area == pytest.approx(AREA, rel=1e-9)
    assert delay.worst_residual == pytest.approx(0.0, abs=1e-15)


def test_fit_does_not_depend_on_the_order_of_the_ramps():
    forward = slope.fit_ramp_delay(ramp_points(), "tt")
    backward = slope.fit_ramp_delay(list(reversed(ramp_points())), "tt")
    assert (backward.fixed, backward.area) == pytest.approx((forward.fixed, forward.area), rel=1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_residual_is_the_largest_in_size(order):
    points = ((4e6, 20e-9, 20.2e-9), (8e6, 18e-9, 17.7e-9), (16e6, 16e-9, 16.1e-9))[::order]
    delay = slope.RampDelay(fixed=0.0, area=AREA, points=points)
    assert delay.worst_residual == pytest.approx(0.3e-9, rel=1e-9)


def test_fit_needs_three_ramps():
    assert slope.fit_ramp_delay(ramp_points(RAMPS_MV_NS[:3]), "tt").area == pytest.approx(AREA, rel=1e-9)
    with pytest.raises(slope.SlopeError, match="tt: 2 ramp delays, at least 3 are needed"):
        slope.fit_ramp_delay(ramp_points(RAMPS_MV_NS[:2]), "tt")


def test_fit_needs_two_slopes():
    with pytest.raises(slope.SlopeError, match="a single slope"):
        slope.fit_ramp_delay([(8e6, 20e-9), (8e6, 21e-9), (8e6, 22e-9)], "tt")


@pytest.mark.parametrize("change", [0.0, 1e-12, 1e-9])
def test_delay_that_does_not_grow_as_the_ramp_slows_fails(change):
    # each steeper ramp takes change longer
    points = [(value / slope.MV_PER_NS, 15e-9 + change * index) for index, value in enumerate(RAMPS_MV_NS)]
    with pytest.raises(slope.SlopeError, match="does not grow as the ramp slows"):
        slope.fit_ramp_delay(points, "tt")


def test_delay_that_grows_a_little_as_the_ramp_slows_passes():
    points = [(value / slope.MV_PER_NS, 15e-9 - 1e-12 * index) for index, value in enumerate(RAMPS_MV_NS)]
    assert slope.fit_ramp_delay(points, "tt").area > 0


# figures of a sign-off run

ROWS = {
    **{f"k1_delay_ramp_rise_{value}": {"figure": f"delay.ramp_rise_{value}_ns"} for value in RAMPS_MV_NS},
    "k1_delay_ramp_fall_2": {"figure": "delay.ramp_fall_2_ns"},
    "k1_delay_rise": {"figure": "delay.rise_ns"},
    "pulse_node_capacitance": {"figure": "pulse.node_pf"},
}


def values_text(corners=("tt", "hot"), node_pf=0.2, node_corners=None, changes=None):
    """a values.csv of a sign-off run, with the line of a (row, corner) replaced by changes"""
    lines = {}
    for corner in corners:
        for value in RAMPS_MV_NS:
            lines[(f"k1_delay_ramp_rise_{value}", corner)] = f"{model_delay(value) * 1e9:.9g},ns,layout"
        lines[("k1_delay_ramp_fall_2", corner)] = "30.0,ns,layout"
        lines[("k1_delay_rise", corner)] = "25.0,ns,layout"
    for corner in corners if node_corners is None else node_corners:
        lines[("pulse_node_capacitance", corner)] = f"{node_pf},pF,schematic"
    text = ["row,where,value,unit,netlist"]
    for (row, corner), rest in lines.items():
        line = f"{row},{corner},{rest}"
        text.append((changes or {}).get((row, corner), line))
    return "\n".join(line for line in text if line is not None) + "\n"


def signoff_figures(tmp_path, text=None, rows=ROWS):
    path = tmp_path / "values.csv"
    path.write_text(values_text() if text is None else text)
    return slope.SignoffFigures(path, rows)


def test_signoff_figures_by_corner(tmp_path):
    figures = signoff_figures(tmp_path)
    assert sorted(figures.ramps.values()) == [value / slope.MV_PER_NS for value in RAMPS_MV_NS]
    assert figures.node_capacitance("hot") == pytest.approx(0.2e-12)
    assert figures.ramp_delay("hot").area == pytest.approx(AREA, rel=1e-6)


def test_node_capacitance_of_zero_passes(tmp_path):
    assert signoff_figures(tmp_path, values_text(node_pf=0.0)).node_capacitance("tt") == 0.0


def test_negative_node_capacitance_fails(tmp_path):
    figures = signoff_figures(tmp_path, values_text(node_pf=-0.001))
    with pytest.raises(slope.SlopeError, match="pulse_node_capacitance at tt is negative"):
        figures.node_capacitance("tt")


@pytest.mark.parametrize("changes, message", [
    ({("k1_delay_ramp_rise_8", "hot"): None}, "no k1_delay_ramp_rise_8 at hot"),
    ({("pulse_node_capacitance", "hot"): None}, "no pulse_node_capacitance at hot"),
    ({("k1_delay_ramp_rise_16", "hot"): "k1_delay_ramp_rise_16,hot,14000,ps,layout"},
     "k1_delay_ramp_rise_16 at hot is in ps, not ns"),
    ({("pulse_node_capacitance", "hot"): "pulse_node_capacitance,hot,200,fF,schematic"},
     "pulse_node_capacitance at hot is in fF, not pF"),
])
def test_missing_or_misnamed_figure_fails(tmp_path, changes, message):
    figures = signoff_figures(tmp_path, values_text(changes=changes))
    assert figures.node_capacitance("tt") == pytest.approx(0.2e-12)
    with pytest.raises(slope.SlopeError, match=message):
        figures.ramp_delay("hot")
        figures.node_capacitance("hot")


@pytest.mark.parametrize("changes, message", [
    ({("k1_delay_ramp_rise_32", "tt"): "k1_delay_ramp_rise_32,tt,fast,ns,layout"}, "'fast' is not a number"),
    ({("k1_delay_ramp_rise_32", "tt"): "k1_delay_ramp_rise_32,tt,nan,ns,layout"}, "'nan' is not finite"),
    ({("k1_delay_ramp_rise_32", "tt"): "k1_delay_ramp_rise_32,tt,16.7,ns"}, "row 5 has 4 fields, not 5"),
    ({("k1_delay_ramp_rise_4", "tt"): "k1_delay_ramp_rise_4,tt,22.1,ns,layout\nk1_delay_ramp_rise_4,tt,22.2,ns,layout"},
     "k1_delay_ramp_rise_4 at tt is given twice"),
])
def test_garbled_values_fail(tmp_path, changes, message):
    with pytest.raises(slope.SlopeError, match=message):
        signoff_figures(tmp_path, values_text(changes=changes))


def test_values_without_their_header_fail(tmp_path):
    with pytest.raises(slope.SlopeError, match="the header is not row,where,value,unit,netlist"):
        signoff_figures(tmp_path, values_text().replace("row,where,value,unit,netlist", "row,where,value"))


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(slope.SlopeError, match="values.csv: no such file"):
        slope.SignoffFigures(tmp_path / "values.csv", ROWS)


@pytest.mark.parametrize("removed, message", [
    ([name for name in ROWS if name.startswith("k1_delay_ramp_rise")], "no row of delay.ramp_rise_N_ns"),
    (["pulse_node_capacitance"], "no row of pulse.node_pf"),
])
def test_configuration_without_the_rows_fails(tmp_path, removed, message):
    rows = {name: row for name, row in ROWS.items() if name not in removed}
    with pytest.raises(slope.SlopeError, match=message):
        signoff_figures(tmp_path, rows=rows)


# the predict command

CONFIG = """
[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "hot"
process = "ss"
vdd = 3.0
temp = 125
res = "wcs"
cap = "wcs"

[[spec]]
name = "k1_offset_sigma"
figure = "offset.vos_mv"
corners = ["tt"]

[[spec]]
name = "k1_threshold"
figure = "offset.threshold_mv"
corners = ["tt", "hot"]

[[spec]]
name = "k1_current"
figure = "offset.supply_ua"
corners = ["tt"]

[[spec]]
name = "charge_slope"
figure = "charge.slope_mv_ns"
corners = ["tt", "hot"]

[[spec]]
name = "pair_slope_10"
figure = "pair.slope_10_mv_ns"
corners = ["tt", "hot"]

[[spec]]
name = "pair_slope_50"
figure = "pair.slope_50_mv_ns"
corners = ["tt", "hot"]

[[spec]]
name = "pair_slope_100"
figure = "pair.slope_100_mv_ns"
corners = ["tt"]

[[spec]]
name = "capacitor_slope"
figure = "risetime.slope_mv_ns"
corners = ["tt", "hot"]
at = { edge = ["10n", "25n", "50n", "100n"] }

[[spec]]
name = "pulse_node_capacitance"
figure = "pulse.node_pf"
corners = ["tt", "hot"]
""" + "".join(f"""
[[spec]]
name = "k1_delay_ramp_rise_{value}"
figure = "delay.ramp_rise_{value}_ns"
corners = ["tt", "hot"]
""" for value in RAMPS_MV_NS)


@pytest.fixture(scope="module")
def synthetic(tmp_path_factory):
    folder = tmp_path_factory.mktemp("slope")
    tables.write_tables(folder / "gmid", [{"name": "tt", "vdd": 3.3}, {"name": "hot", "vdd": 3.0}], step=0.02)
    (folder / "config.toml").write_text(CONFIG)
    (folder / "values.csv").write_text(values_text())
    return folder


def command(synthetic, tmp_path, values=None, config=None):
    sizes = tmp_path / "sizes.toml"
    sizes.write_text((CASES / "sizes" / "base.toml").read_text() + "\n" + (CASES / "slope" / "front_end.toml").read_text())
    out = tmp_path / "k1.csv"
    status = cli.main(["predict", "--sizes", str(sizes), "--config", str(config or synthetic / "config.toml"),
                       "--tables", str(synthetic / "gmid"), "--slopes", str(values or synthetic / "values.csv"),
                       "--out", str(out)])
    return status, out


def test_command_adds_the_slopes_to_the_table(synthetic, tmp_path, capsys):
    status, out = command(synthetic, tmp_path)
    assert status == 0, capsys.readouterr().err
    rows = [line.split(",") for line in out.read_text().splitlines()[2:]]
    assert [(corner, figure) for corner, figure, _, _ in rows] == [
        ("tt", "k1_offset_sigma"), ("tt", "k1_threshold"), ("tt", "k1_current"), ("hot", "k1_threshold"),
        ("tt", "charge_slope"), ("tt", "pair_slope_10"), ("tt", "pair_slope_50"), ("tt", "pair_slope_100"),
        ("tt edge=10n", "capacitor_slope"), ("tt edge=50n", "capacitor_slope"), ("tt edge=100n", "capacitor_slope"),
        ("hot", "charge_slope"), ("hot", "pair_slope_10"), ("hot", "pair_slope_50"),
        ("hot edge=10n", "capacitor_slope"), ("hot edge=50n", "capacitor_slope"), ("hot edge=100n", "capacitor_slope")]
    assert {unit for _, figure, _, unit in rows if "slope" in figure} == {"mV/ns"}

    # the pair slope at hot from its parts: K1's own predicted threshold, the corner's filter and
    # charge capacitor, the node capacitance, the ramp fit of the values, and the follower's 10 uA
    # at 0.5 uA/um on the closed forms of the synthetic tables
    values = {(corner, figure): float(value) for corner, figure, value, _ in rows}
    resistance, capacitance = slope.differentiator(FRONT_END, KIT, HOT)
    threshold = values[("hot", "k1_threshold")] * 1e-3
    width_slope = equations.delayed_width_slope(
        resistance=resistance, capacitance=capacitance, node_capacitance=0.2e-12, swing=1.0, rise_time=50e-9,
        threshold=threshold, area=AREA)
    follower = tables.gm_id(tables.vgs_at(2, 10e-6 / 20)) * 10e-6
    voff_capacitance = slope.decoupling(FRONT_END, KIT, HOT) + 0.4e-12
    factor = slope.voff_share(resistance, capacitance, 0.2e-12, follower, voff_capacitance, 50e-9, threshold).factor
    charge = 6e-6 / slope.charge_capacitance(FRONT_END, KIT, HOT) * slope.MV_PER_NS
    assert values[("hot", "charge_slope")] == pytest.approx(charge, rel=1e-5)
    assert values[("hot", "pair_slope_50")] == pytest.approx(2 * charge * width_slope * factor, rel=1e-3)

    # the detector's capacitor slope is the pair slope of the same corner and edge, and at hot the
    # 100 ns edge is worked out for it alone
    for corner in ("tt", "hot"):
        for edge in (10, 50):
            assert values[(f"{corner} edge={edge}n", "capacitor_slope")] == values[(corner, f"pair_slope_{edge}")]
    assert values[("tt edge=100n", "capacitor_slope")] == values[("tt", "pair_slope_100")]
    assert 0 < values[("hot edge=100n", "capacitor_slope")] != values[("tt edge=100n", "capacitor_slope")]


def test_command_without_slopes_keeps_to_k1(synthetic, tmp_path, capsys):
    sizes = tmp_path / "sizes.toml"
    sizes.write_text((CASES / "sizes" / "base.toml").read_text())
    out = tmp_path / "k1.csv"
    status = cli.main(["predict", "--sizes", str(sizes), "--config", str(synthetic / "config.toml"),
                       "--tables", str(synthetic / "gmid"), "--out", str(out)])
    assert status == 0, capsys.readouterr().err
    assert [line.split(",")[1] for line in out.read_text().splitlines()[2:]] == [
        "k1_offset_sigma", "k1_threshold", "k1_current", "k1_threshold"]


def test_charge_slope_needs_no_delay_at_its_corner(synthetic, tmp_path, capsys):
    config = tmp_path / "config.toml"
    config.write_text(CONFIG.replace('name = "pair_slope_10"\nfigure = "pair.slope_10_mv_ns"\ncorners = ["tt", "hot"]',
                                     'name = "pair_slope_10"\nfigure = "pair.slope_10_mv_ns"\ncorners = ["tt"]')
                      .replace('name = "pair_slope_50"\nfigure = "pair.slope_50_mv_ns"\ncorners = ["tt", "hot"]',
                               'name = "pair_slope_50"\nfigure = "pair.slope_50_mv_ns"\ncorners = ["tt"]')
                      .replace('figure = "risetime.slope_mv_ns"\ncorners = ["tt", "hot"]',
                               'figure = "risetime.slope_mv_ns"\ncorners = ["tt"]'))
    values = tmp_path / "values.csv"
    values.write_text(values_text(corners=("tt",)))
    status, out = command(synthetic, tmp_path, values=values, config=config)
    assert status == 0, capsys.readouterr().err
    assert "hot,charge_slope," in out.read_text()


def test_command_with_a_corner_missing_from_the_values_writes_nothing(synthetic, tmp_path, capsys):
    values = tmp_path / "values.csv"
    values.write_text(values_text(changes={("k1_delay_ramp_rise_128", "hot"): None}))
    status, out = command(synthetic, tmp_path, values=values)
    assert status == 1
    assert "no k1_delay_ramp_rise_128 at hot" in capsys.readouterr().err
    assert not out.exists()


def test_command_without_the_values_file_writes_nothing(synthetic, tmp_path, capsys):
    status, out = command(synthetic, tmp_path, values=tmp_path / "none.csv")
    assert status == 1
    assert "none.csv: no such file" in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.parametrize("row", ["charge_slope", "capacitor_slope"])
def test_command_without_a_slope_row_writes_nothing(synthetic, tmp_path, capsys, row):
    config = tmp_path / "config.toml"
    config.write_text(CONFIG.replace(f'name = "{row}"', 'name = "renamed"'))
    status, out = command(synthetic, tmp_path, config=config)
    assert status == 1
    assert f"has no row {row}" in capsys.readouterr().err
    assert not out.exists()


# the pair bench runs outside the sign-off configuration, so a pair slope without its row is
# predicted at the corners of the capacitor slope
def test_pair_slope_without_its_row_takes_the_capacitor_corners(synthetic, tmp_path, capsys):
    config = tmp_path / "config.toml"
    config.write_text(CONFIG.replace('name = "pair_slope_100"', 'name = "renamed"'))
    status, out = command(synthetic, tmp_path, config=config)
    assert status == 0, capsys.readouterr().err
    rows = [line.split(",") for line in out.read_text().splitlines()[2:]]
    assert [corner for corner, figure, _, _ in rows if figure == "pair_slope_100"] == ["tt", "hot"]


def test_row_with_undefined_corner_fails(synthetic, tmp_path, capsys):
    config = tmp_path / "config.toml"
    config.write_text(CONFIG.replace('figure = "pair.slope_100_mv_ns"\ncorners = ["tt"]',
                                     'figure = "pair.slope_100_mv_ns"\ncorners = ["tt", "nokit"]'))
    status, out = command(synthetic, tmp_path, config=config)
    assert status == 1
    assert "row pair_slope_100 names corner nokit" in capsys.readouterr().err


def test_sizes_without_the_charge_cell_fail(synthetic, tmp_path, capsys):
    sizes = copy.deepcopy(SIZES)
    del sizes["charge"]
    with pytest.raises(predict.PredictError, match="charge.design.capacitance_pf"):
        predict.predict_slopes(sizes, synthetic / "config.toml", predict.Tables(synthetic / "gmid"), KIT,
                               synthetic / "values.csv")


def test_capacitor_slope_at_a_corner_of_its_own(synthetic, tmp_path, capsys):
    config = tmp_path / "config.toml"
    config.write_text(CONFIG.replace('figure = "risetime.slope_mv_ns"\ncorners = ["tt", "hot"]',
                                     'figure = "risetime.slope_mv_ns"\ncorners = ["hot"]')
                      .replace('at = { edge = ["10n", "25n", "50n", "100n"] }', 'at = { edge = ["100n"] }'))
    status, out = command(synthetic, tmp_path, config=config)
    assert status == 0, capsys.readouterr().err
    rows = [line.split(",")[:2] for line in out.read_text().splitlines()[2:]]
    assert [corner for corner, figure in rows if figure == "capacitor_slope"] == ["hot edge=100n"]
    assert ["hot", "pair_slope_100"] not in rows


# edges of the capacitor slope's row

@pytest.mark.parametrize("edges, expected", [
    (["10n", "25n", "50n", "100n"], [("edge=10n", "pair_slope_10"), ("edge=50n", "pair_slope_50"),
                                     ("edge=100n", "pair_slope_100")]),
    (["1e-08", "100N"], [("edge=1e-08", "pair_slope_10"), ("edge=100N", "pair_slope_100")]),
    ("50n", [("edge=50n", "pair_slope_50")]),
    (["25n"], []),
])
def test_capacitor_edges(edges, expected):
    assert slope.capacitor_edges({"name": "capacitor_slope", "at": {"edge": edges}}) == expected


@pytest.mark.parametrize("row, message", [
    ({"name": "capacitor_slope"}, "has no at"),
    ({"name": "capacitor_slope", "at": {"vdd": [3.0]}}, "has no at"),
    ({"name": "capacitor_slope", "at": {"edge": []}}, "has no at"),
    ({"name": "capacitor_slope", "at": {"edge": ["10n", "fast"]}}, "edge 'fast' is not a time"),
    ({"name": "capacitor_slope", "at": {"edge": ["-10n"]}}, "edge '-10n' is not a time"),
])
def test_capacitor_edges_that_cannot_be_read_fail(row, message):
    with pytest.raises(slope.SlopeError, match=message):
        slope.capacitor_edges(row)


def test_signoff_figures_pass_over_other_settings(tmp_path):
    # a row run at a setting is not the figure of the bare corner
    text = values_text(changes={("pulse_node_capacitance", "hot"):
                                "pulse_node_capacitance,hot vdd=3.0,0.2,pF,schematic"})
    figures = signoff_figures(tmp_path, text)
    with pytest.raises(slope.SlopeError, match="no pulse_node_capacitance at hot"):
        figures.node_capacitance("hot")
