import math
import os
import re
import subprocess
import sys

import pytest

from conftest import FRONT_END_STANDINS as STANDINS
from conftest import ROOT, printed_values, ramp_width_ns, read_figures, run_deck
from sizer import equations, mismatch

K1_OFFSET = ROOT / "tests" / "cases" / "offset" / "k1_standin.spice"
HEIGHTS = ROOT / "benches" / "pulse_heights.py"
ENVIRONMENT = dict(os.environ, PDK="ihp-sg13g2")

EDGES_NS = (10, 25, 50, 100)
RESISTANCE = 16e3
CAPACITANCE = 1e-12
THRESHOLD = 0.05
VOFF = 1.6


def garble(folder, cell, old, new):
    text = (STANDINS / f"{cell}.spice").read_text()
    assert old in text
    path = folder / f"{cell}_garbled.spice"
    path.write_text(text.replace(old, new))
    return path


# bias mirror

LOADS = {"ib": 1.5, "ich": 1.6, "ik2": 1.5, "ivr": 0.9, "isf": 1.9}
NOMINAL = {"ib_a": 10e-6, "ib_b": 11e-6, "ich_a": 6e-6, "ich_b": 6.5e-6, "ik2": 9e-6, "ivr": 8e-6, "isf": 12e-6}


def mirrored_ua(nominal, supply, load, knee, slope):
    return nominal * 1e6 * (1 + slope * (supply - 3.3)) * min(max((supply - load) / knee, 0), 1)


@pytest.mark.parametrize("knee", [0.4, 1.2])
def test_bias_currents_headroom_and_powerdown(tmp_path, knee):
    slope, own, leak = 0.05, 20e-6, 5e-12
    knobs = {name: f"{value * 1e6:g}u" for name, value in NOMINAL.items()}
    knobs |= {"knee": knee, "supply_slope": slope, "own": "20u", "leak": "5p"}
    figures, log = run_deck(tmp_path, "bias.sp", instances={"Xdut": knobs})

    # the 10 uA of iref leaves through vss, so it counts as the cell's own
    assert figures["own_ua"] == pytest.approx([(own + 10e-6 + leak) * 1e6], abs=2e-5), log

    for name, outputs in (("ib_ua", ("ib_a", "ib_b")), ("ich_ua", ("ich_a", "ich_b")), ("ik2_ua", ("ik2",)),
                          ("ivr_ua", ("ivr",)), ("isf_ua", ("isf",))):
        load = LOADS[name[:-3]]
        expected = [mirrored_ua(NOMINAL[output], supply, load, knee, slope)
                    for supply in (3.0, 3.6) for output in outputs]
        assert figures[name] == pytest.approx(expected, rel=1e-6), (name, log)

    # 1% below full current where supply - v(ib_a) = 0.99 knee, at 3.0 V
    assert figures["headroom_v"] == pytest.approx([3.0 - 0.99 * knee - 1.5], abs=1e-4), log
    assert figures["pd_pa"] == pytest.approx([5.0], abs=1e-3), log
    assert figures["pd_iref_pa"] == pytest.approx([0.0], abs=1e-3), log


# voff reference

def settle_ns(edge_ns, at_ns, height, rise_ns=1, hold_ns=2, decay_ns=20):
    """time from the edge until a bump of the stand-in has decayed to 1 mV"""
    return at_ns + rise_ns + hold_ns + decay_ns * math.log(abs(height) / 1e-3) - edge_ns


def test_reference_excursion_settling_and_supply(tmp_path):
    bumps = {"first_at": "120n", "first_height": "5m", "second_at": "630n", "second_height": "-3m"}
    figures, log = run_deck(tmp_path, "reference.sp",
                            instances={"Xreference": bumps, "Xbias": {"supply_slope": 0.05}})
    assert figures["voff_excursion_mv"] == pytest.approx([5.0, 3.0], abs=1e-3), log
    assert figures["voff_settle_ns"] == pytest.approx(
        [settle_ns(100, 120, 5e-3), settle_ns(600, 630, -3e-3)], abs=0.02), log

    # voff is 0.6 V above the drop of the ivr output across 100 kOhm, and that output is 10 uA
    # at 3.3 V and grows by 5% per volt
    expected = [0.6 + 100e3 * 10e-6 * (1 + 0.05 * (supply - 3.3)) for supply in (3.0, 3.6)]
    assert figures["voff_v"] == pytest.approx(expected, abs=1e-6), log


@pytest.mark.parametrize("early, late", [(4e-3, 2e-3), (2e-3, 4e-3)])
def test_reference_two_bumps_in_one_window(tmp_path, early, late):
    # the largest excursion and the last time out of the 1 mV band, wherever they lie in the window
    bumps = {"first_at": "110n", "first_height": early, "second_at": "300n", "second_height": late,
             "third_at": "620n", "third_height": "2m"}
    figures, log = run_deck(tmp_path, "reference.sp", instances={"Xreference": bumps})
    assert figures["voff_excursion_mv"] == pytest.approx([4.0, 2.0], abs=1e-3), log
    assert figures["voff_settle_ns"] == pytest.approx(
        [settle_ns(100, 300, late), settle_ns(600, 620, 2e-3)], abs=0.02), log


def test_reference_quiet_window_settles_at_once(tmp_path):
    figures, log = run_deck(tmp_path, "reference.sp",
                            instances={"Xreference": {"first_at": "120n", "first_height": "5m"}})
    assert figures["voff_settle_ns"][0] == pytest.approx(settle_ns(100, 120, 5e-3), abs=0.02), log
    assert figures["voff_settle_ns"][1:] in ([], [0.0]), log


# pulse widths, heights and delays

def width_slope(resistance, edge_ns, threshold=THRESHOLD):
    """width per ns of edge between the base edge and the one 1 ns slower, as the bench takes it"""
    return ramp_width_ns(resistance, edge_ns + 1, threshold) - ramp_width_ns(resistance, edge_ns, threshold)


def rise_after_edge_ns(resistance, edge_ns, threshold=THRESHOLD):
    rising, _ = equations.threshold_crossings(resistance=resistance, capacitance=CAPACITANCE, swing=1.0,
                                              rise_time=edge_ns * 1e-9, threshold=threshold)
    return rising * 1e9


def fall_after_edge_ns(resistance, edge_ns):
    _, falling = equations.threshold_crossings(resistance=resistance, capacitance=CAPACITANCE, swing=1.0,
                                               rise_time=edge_ns * 1e-9, threshold=THRESHOLD)
    return falling * 1e9 - edge_ns


def least_squares_slope(widths):
    count = len(EDGES_NS)
    edge_sum = sum(EDGES_NS)
    square_sum = sum(edge * edge for edge in EDGES_NS)
    cross_sum = sum(edge * width for edge, width in zip(EDGES_NS, widths))
    return (count * cross_sum - edge_sum * sum(widths)) / (count * square_sum - edge_sum**2)


def canl_scale_for(difference_ns, edge_ns=10):
    """canl resistance over canh resistance that makes the canh width exceed the canl width by
    difference_ns, by bisection on the ramp response"""
    def excess(scale):
        return ramp_width_ns(RESISTANCE, edge_ns) - ramp_width_ns(RESISTANCE * scale, edge_ns) - difference_ns

    low, high = 0.9, 1.1
    for _ in range(60):
        middle = (low + high) / 2
        if (excess(low) > 0) == (excess(middle) > 0):
            low = middle
        else:
            high = middle
    return (low + high) / 2


def risetime_errors(figures, edge):
    """width differences over the mean printed slope of their path, path a first"""
    slopes = figures[f"width_slope_{edge}_ns_per_ns"]
    means = [(slopes[0] + slopes[1]) / 2] * 2 + [(slopes[2] + slopes[3]) / 2] * 2
    return [difference / mean for difference, mean in zip(figures[f"width_diff_{edge}_ns"], means)]


# path a sees canh in slots 0 and 1 and canl in 2 and 3, path b the opposite, so that the printed
# widths of an edge go h h l l (path a) and l l h h (path b). the slopes come from slots with swap
# low at 10 and 50 ns (path a on canh) and swap high at 25 and 100 ns (path a on canl). a soft K1
# output (sharpness 50 mV) keeps the crossings well sampled at 1 ns steps, which the slopes need
@pytest.mark.parametrize("delay_a, delay_b, scale", [(1, 3, 1.25), (1, 3, 0.8), (3, 1, 1.25), (3, 1, 0.8)])
def test_pulse_against_ramp_response(tmp_path, delay_a, delay_b, scale):
    figures, log = run_deck(tmp_path, "pulse.sp", instances={
        "Xdifferentiator": {"r_scale": scale},
        "Xk1_a": {"delay": f"{delay_a}n", "sharpness": "50m"},
        "Xk1_b": {"delay": f"{delay_b}n", "sharpness": "50m"},
    })
    canh = [ramp_width_ns(RESISTANCE, edge) for edge in EDGES_NS]
    canl = [ramp_width_ns(RESISTANCE * scale, edge) for edge in EDGES_NS]
    for index, edge in enumerate(EDGES_NS):
        high, low = canh[index], canl[index]
        assert figures[f"width_{edge}_ns"] == pytest.approx([high, high, low, low, low, low, high, high], abs=0.08), log
        assert figures[f"width_diff_{edge}_ns"] == pytest.approx([high - low] * 4, abs=0.02), log

        slope_h, slope_l = width_slope(RESISTANCE, edge), width_slope(RESISTANCE * scale, edge)
        slope_a, slope_b = (slope_h, slope_l) if index % 2 == 0 else (slope_l, slope_h)
        assert figures[f"width_slope_{edge}_ns_per_ns"] == pytest.approx([slope_a] * 2 + [slope_b] * 2, abs=0.01), log
        expected = [(high - low) / slope_a] * 2 + [(high - low) / slope_b] * 2
        assert figures[f"risetime_error_{edge}_ns"] == pytest.approx(expected, rel=0.02), log
        assert figures[f"risetime_error_{edge}_ns"] == pytest.approx(risetime_errors(figures, edge), rel=1e-4), log

        # canh through its path minus canl through the other, path a measuring canh in slots 0 and 1
        lead = rise_after_edge_ns(RESISTANCE, edge) - rise_after_edge_ns(RESISTANCE * scale, edge)
        expected = [lead + delay_a - delay_b] * 2 + [lead + delay_b - delay_a] * 2
        assert figures[f"lead_diff_{edge}_ns"] == pytest.approx(expected, abs=0.01), log

        peak_h = equations.ramp_peak(resistance=RESISTANCE, capacitance=CAPACITANCE, swing=1.0, rise_time=edge * 1e-9)
        peak_l = equations.ramp_peak(resistance=RESISTANCE * scale, capacitance=CAPACITANCE, swing=1.0,
                                     rise_time=edge * 1e-9)
        for name, peak in (("h_rise", peak_h), ("h_fall", peak_h), ("l_rise", peak_l), ("l_fall", peak_l)):
            assert figures[f"height_{name}_{edge}_mv"] == pytest.approx([peak * 1e3], rel=3e-4), (name, log)

        # the output delay adds to the later fall of the two lines
        latest = max(fall_after_edge_ns(RESISTANCE, edge), fall_after_edge_ns(RESISTANCE * scale, edge))
        assert figures[f"delay_{edge}_ns"] == pytest.approx([latest + max(delay_a, delay_b)], abs=0.03), log

    slope_h, slope_l = least_squares_slope(canh), least_squares_slope(canl)
    expected = [slope_h, slope_l, slope_h, slope_l, slope_l, slope_h, slope_l, slope_h]
    assert figures["slope_ns_per_ns"] == pytest.approx(expected, abs=1e-3), log


# a pulse on inn trips K1 inn_shift above the threshold and leaves inn_delay later, so that each
# path has a width, a slope and a delay of its own for each polarity. path a has its positive
# pulse in slots 0 and 3, path b in slots 1 and 2. the crossings of the stand-in carry up to 0.02 ns
# at 1 ns steps, and thresholds below 50 mV are left out, because its slow tails then carry 0.06 ns
@pytest.mark.parametrize("threshold, shift, skew", [(0.05, 0.025, 0.4), (0.075, -0.025, -0.4)])
def test_pulse_polarity_of_k1(tmp_path, threshold, shift, skew):
    k1 = {"threshold": threshold, "sharpness": "50m", "inn_shift": shift, "inn_delay": f"{skew}n"}
    figures, log = run_deck(tmp_path, "pulse.sp", instances={"Xk1_a": k1, "Xk1_b": k1})
    for edge in EDGES_NS:
        difference = ramp_width_ns(RESISTANCE, edge, threshold) - ramp_width_ns(RESISTANCE, edge, threshold + shift)
        assert figures[f"width_diff_{edge}_ns"] == pytest.approx([difference, -difference] * 2, abs=0.03), log

        positive = width_slope(RESISTANCE, edge, threshold)
        negative = width_slope(RESISTANCE, edge, threshold + shift)
        assert figures[f"width_slope_{edge}_ns_per_ns"] == pytest.approx([positive, negative] * 2, abs=0.012), log
        error = difference / ((positive + negative) / 2)
        assert figures[f"risetime_error_{edge}_ns"] == pytest.approx([error, -error] * 2, rel=0.02), log
        assert figures[f"risetime_error_{edge}_ns"] == pytest.approx(risetime_errors(figures, edge), rel=1e-4), log

        lead = (rise_after_edge_ns(RESISTANCE, edge, threshold) - rise_after_edge_ns(RESISTANCE, edge, threshold + shift)
                - skew)
        assert figures[f"lead_diff_{edge}_ns"] == pytest.approx([lead, -lead] * 2, abs=0.03), log


@pytest.mark.parametrize("difference, vdd", [(0.085, 3.3), (-0.085, 3.3), (0.075, 3.3), (-0.075, 3.3),
                                             (0.085, 3.0), (-0.075, 3.0)])
def test_pulse_width_difference_at_limit(tmp_path, difference, vdd):
    scale = canl_scale_for(difference)
    figures, log = run_deck(tmp_path, "pulse.sp", instances={"Xdifferentiator": {"r_scale": f"{scale:.9f}"}},
                            params={"vdd": vdd})
    for index, edge in enumerate(EDGES_NS):
        expected = ramp_width_ns(RESISTANCE, edge) - ramp_width_ns(RESISTANCE * scale, edge)
        assert figures[f"width_diff_{edge}_ns"] == pytest.approx([expected] * 4, abs=0.004), log
        assert len(figures[f"risetime_error_{edge}_ns"]) == 4, log
        assert figures[f"risetime_error_{edge}_ns"] == pytest.approx(risetime_errors(figures, edge), rel=1e-4), log

    # the 10 ns rows lie outside +-0.08 ns on the side of their sign, or inside
    values = figures["width_diff_10_ns"]
    if difference > 0.08:
        assert min(values) > 0.08, log
    elif difference < -0.08:
        assert max(values) < -0.08, log
    else:
        assert max(abs(value) for value in values) < 0.08, log


@pytest.mark.parametrize("skew", [0.105, -0.105, 0.095])
def test_pulse_lead_difference_at_limit(tmp_path, skew):
    k1 = {"inn_delay": f"{skew}n"}
    figures, log = run_deck(tmp_path, "pulse.sp", instances={"Xk1_a": {**k1, "delay": "1n"}, "Xk1_b": k1})
    values = figures["lead_diff_50_ns"]
    assert values == pytest.approx([-skew, skew] * 2, abs=0.003), log
    if abs(skew) > 0.1:
        assert min(abs(value) for value in values) > 0.1, log
    else:
        assert max(abs(value) for value in values) < 0.1, log


def test_pulse_missing_inside_run_prints_nothing(tmp_path):
    # slot 5 runs from 2.0 to 2.4 us
    figures, log = run_deck(tmp_path, "pulse.sp", instances={"Xk1_a": {"mute_from": "2000n", "mute_to": "2400n"}})
    assert not figures, log
    assert "pulse: path a has no pulse inside slot 5" in log, log


@pytest.mark.parametrize("instances, message", [
    ({"Xk1_a": {"mute_from": "6000n", "mute_to": "6400n"}}, "pulse: path a has no pulse inside slot 15"),
    ({"Xk1_b": {"mute_from": "7200n", "mute_to": "7600n"}}, "pulse: path b has no pulse inside slot 18"),
    ({"Xk1_a": {"mute_from": "9200n", "mute_to": "9600n"}}, "pulse: path a has no pulse inside slot 23"),
    ({"Xk1_b": {"threshold": "0.2"}}, "pulse: path b has no pulse inside slot 12"),
    ({"Xk1_a": {"stop_at": "3000n"}}, "pulse: the transient stopped at"),
    ({"Xk1_b": {"stop_at": "8000n"}}, "pulse: the transient stopped at"),
], ids=["slot_15_muted", "slower_slot_18_muted", "last_slot_muted", "threshold_over_100ns_height",
        "transient_stopped", "transient_stopped_in_slower_slots"])
def test_pulse_missing_at_end_prints_nothing(tmp_path, instances, message):
    figures, log = run_deck(tmp_path, "pulse.sp", instances=instances)
    assert not figures, log
    assert message in log, log


# a pulse cut short in a slower slot gives a width that falls with the edge. slot 16 (11 ns,
# dominant) is held against slot 0, slot 21 (51 ns, recessive) against slot 9
@pytest.mark.parametrize("instances, message", [
    ({"Xk1_a": {"mute_from": "6540n", "mute_to": "6800n"}}, "pulse: the width of path a does not grow from slot 0 to slot 16"),
    ({"Xk1_b": {"mute_from": "8560n", "mute_to": "8800n"}}, "pulse: the width of path b does not grow from slot 9 to slot 21"),
], ids=["path_a", "path_b"])
def test_pulse_falling_width_prints_nothing(tmp_path, instances, message):
    figures, log = run_deck(tmp_path, "pulse.sp", instances=instances)
    assert not figures, log
    assert message in log, log


# pulse heights against the exact ramp response

FILTER_NETLIST = """\
* filter
.subckt differentiator canh canl chf clf voff vdd vss
XCH chf canh cap_cmim w=25u l=25u
XCL clf canl cap_cmim w=25u l=25u
XRH chf voff vss rppd w=3u l=180u b=0
XRL clf voff vss rppd w=3u l=180u b=0
.ends
"""


@pytest.fixture(scope="module")
def filter_values():
    # tt is res_typ and cap_typ at 27 C
    kit = mismatch.load()
    return kit.rppd.resistance(3.0, 180.0, 0, corner="typ", temp=27.0), kit.cmim.capacitance(25.0, 25.0, corner="typ")


def run_heights(folder, log_text, netlist_text=FILTER_NETLIST, corner="tt"):
    log = folder / "run.log"
    if log_text is not None:
        log.write_text(log_text)
    netlist = folder / "differentiator.spice"
    if netlist_text is not None:
        netlist.write_text(netlist_text)
    result = subprocess.run([sys.executable, str(HEIGHTS), "--log", str(log), "--corner", corner,
                             "--netlist", str(netlist)], cwd=ROOT, capture_output=True, text=True,
                            timeout=60, env=ENVIRONMENT)
    return result.returncode, read_figures(result.stdout), result.stdout + result.stderr


def heights_log(values):
    """the echo lines of pulse.sp for heights given by (line, direction, edge)"""
    return "".join(f"height_{line}_{direction}_{edge}_mv = {value:.6f}\n"
                   for (line, direction, edge), value in values.items())


def exact_heights(resistance, capacitance):
    return {(line, direction, edge): equations.ramp_peak(resistance=resistance, capacitance=capacitance, swing=1.0,
                                                         rise_time=edge * 1e-9) * 1e3
            for edge in EDGES_NS for line in "hl" for direction in ("rise", "fall")}


def test_heights_from_pulse_bench(tmp_path, filter_values):
    resistance, capacitance = filter_values
    node, scale = 0.1e-12, 1.02
    _, log = run_deck(tmp_path, "pulse.sp", instances={"Xdifferentiator": {
        "r": f"{resistance:.6f}", "c": f"{capacitance:.6e}", "node": "0.1p", "r_scale": scale}})
    status, figures, output = run_heights(tmp_path, log)
    assert status == 0, output
    assert figures["filter_kohm"] == pytest.approx([resistance / 1e3], abs=1e-4), output
    assert figures["filter_pf"] == pytest.approx([capacitance * 1e12], abs=1e-4), output
    assert figures["node_pf"] == pytest.approx([node * 1e12], abs=0.002), output

    # the node capacitance slows the filter without changing its plateau R C dV/dt
    expected = []
    for edge in EDGES_NS:
        rise_time = edge * 1e-9
        exact = equations.ramp_peak(resistance=resistance, capacitance=capacitance, swing=1.0, rise_time=rise_time)
        for line_resistance in (resistance, resistance, resistance * scale, resistance * scale):
            loaded = line_resistance * (capacitance + node)
            height = line_resistance * capacitance / rise_time * -math.expm1(-rise_time / loaded)
            expected.append((height / exact - 1) * 100)
    assert figures["height_error_pct"] == pytest.approx(expected, abs=0.03), output


@pytest.mark.parametrize("sign", [-1, 1])
def test_heights_past_limit(tmp_path, filter_values, sign):
    # every height 5.05% off the exact one but the 50 ns canl fall, 4.95% off
    exact = exact_heights(*filter_values)
    heights = {key: value * (1 + sign * 0.0505) for key, value in exact.items()}
    heights[("l", "fall", 50)] = exact[("l", "fall", 50)] * (1 + sign * 0.0495)
    status, figures, output = run_heights(tmp_path, heights_log(heights))
    assert status == 0, output
    expected = [sign * 5.05] * 16
    expected[11] = sign * 4.95
    assert figures["height_error_pct"] == pytest.approx(expected, abs=1e-3), output
    assert sum(abs(error) > 5.0 for error in figures["height_error_pct"]) == 15, output


def drop_key(values, key):
    return {name: value for name, value in values.items() if name != key}


@pytest.mark.parametrize("case", ["no_log", "missing_height", "garbled_height", "twice", "no_netlist",
                                  "no_rh_line", "unknown_corner", "empty_log"])
def test_heights_bad_input_prints_nothing(tmp_path, filter_values, case):
    heights = exact_heights(*filter_values)
    log_text, netlist_text, corner = heights_log(heights), FILTER_NETLIST, "tt"
    if case == "no_log":
        log_text = None
    elif case == "missing_height":
        log_text = heights_log(drop_key(heights, ("h", "fall", 25)))
    elif case == "garbled_height":
        log_text = log_text.replace("height_l_rise_50_mv = ", "height_l_rise_50_mv = 1.2.")
    elif case == "twice":
        log_text += heights_log({("h", "rise", 100): heights[("h", "rise", 100)]})
    elif case == "no_netlist":
        netlist_text = None
    elif case == "no_rh_line":
        netlist_text = FILTER_NETLIST.replace("XRH chf voff vss rppd w=3u l=180u b=0\n", "")
    elif case == "unknown_corner":
        corner = "nocorner"
    elif case == "empty_log":
        log_text = ""
    status, figures, output = run_heights(tmp_path, log_text, netlist_text, corner)
    assert status == 1, output
    assert not figures, output


def test_heights_nan_prints_nothing(tmp_path, filter_values):
    log_text = re.sub(r"(?m)^(height_h_rise_25_mv = ).*$", r"\1nan", heights_log(exact_heights(*filter_values)))
    status, figures, output = run_heights(tmp_path, log_text)
    assert status == 1, output
    assert not figures, output


# gate voltages for a bus step

@pytest.mark.parametrize("bump", [0.0, 5.0])
def test_bus_step_gate_extremes(tmp_path, bump):
    # without a bump the extremes are those of chf on inp_a, the first node. a voff bump of 5 V up
    # at 300 ns and down at 800 ns moves them to inn_a and inp_b, which carry voff
    bumps = {"first_at": "300n", "first_height": bump, "second_at": "800n", "second_height": -bump, "decay": "5n"}
    figures, log = run_deck(tmp_path, "bus_step.sp", instances={"Xreference": bumps})
    peak = equations.ramp_peak(resistance=RESISTANCE, capacitance=CAPACITANCE, swing=5.0, rise_time=10e-9)
    highest, lowest = max(VOFF + peak, VOFF + bump), min(VOFF - peak, VOFF - bump)
    assert figures["gate_max_v"] == pytest.approx([highest], abs=1e-3), log
    assert figures["gate_min_v"] == pytest.approx([lowest], abs=1e-3), log
    assert figures["gate_over_vdd_v"] == pytest.approx([highest - 3.3], abs=1e-3), log
    assert figures["gate_under_vss_v"] == pytest.approx([-lowest], abs=1e-3), log
    assert figures["chf_max_v"] == pytest.approx([VOFF + peak], abs=1e-3), log
    assert figures["chf_min_v"] == pytest.approx([VOFF - peak], abs=1e-3), log
    assert figures["voff_max_v"] == pytest.approx([VOFF + bump], abs=1e-3), log
    assert figures["voff_min_v"] == pytest.approx([VOFF - bump], abs=1e-3), log


# offset deck at the ends of voff and iref, as k1_common_mode runs it

@pytest.mark.parametrize("voff", [1.38, 1.79])
@pytest.mark.parametrize("ibias", ["9.5u", "10.5u"])
def test_common_mode_ends(tmp_path, voff, ibias):
    threshold, offset = 0.05, 0.002
    figures, log = run_deck(tmp_path, "offset.sp", cells={"k1": K1_OFFSET},
                            instances={"Xdut": {"threshold": "50m", "offset": "2m", "sharpness": "1u"}},
                            params={"voff": voff, "ibias": ibias})
    expected = {"trip_a": voff + threshold + offset, "trip_b": voff - threshold - offset,
                "trip_c": voff - threshold + offset, "trip_d": voff + threshold - offset}
    for name, value in expected.items():
        assert printed_values(log, name)[-1] == pytest.approx(value, abs=10.5e-6), (name, log)

    # only the ibias source draws from vdd in the stand-in
    assert figures["supply_ua"] == pytest.approx([float(ibias[:-1])], abs=1e-3), log
    assert figures["vos_mv"] == pytest.approx([2.0], abs=0.02), log
    assert figures["threshold_mv"] == pytest.approx([50.0], abs=0.02), log


@pytest.mark.parametrize("voff, threshold", [(1.38, 44.9), (1.79, 55.1)])
def test_common_mode_threshold_past_limit(tmp_path, voff, threshold):
    figures, log = run_deck(tmp_path, "offset.sp", cells={"k1": K1_OFFSET},
                            instances={"Xdut": {"threshold": f"{threshold}m", "offset": "0"}},
                            params={"voff": voff, "ibias": "10u"})
    assert figures["threshold_mv"] == pytest.approx([threshold], abs=0.02), log
    assert not 45.0 <= figures["threshold_mv"][0] <= 55.0, log


# a missing or garbled cell leaves every bench without a figure

@pytest.mark.parametrize("bench, cell, old, new", [
    ("bias.sp", "bias_mirror", None, None),
    ("bias.sp", "bias_mirror", "Bib_a vdd ib_a I =", "Bib_a vdd ib_a I"),
    ("reference.sp", "reference", None, None),
    ("reference.sp", "reference", "Bsource source vss V =", "Bsource source vss V"),
    ("pulse.sp", "differentiator", None, None),
    ("pulse.sp", "differentiator", "Ch chf canh {c}", "Ch chf canh {c"),
    ("pulse.sp", "k1", "Bcore_inp core_inp 0 V =", "Bcore_inp core_inp 0 V"),
    ("bus_step.sp", "input_selector", None, None),
    ("bus_step.sp", "input_selector", "Bpos pos 0 V =", "Bpos pos 0 V"),
])
def test_missing_or_garbled_cell_prints_nothing(tmp_path, bench, cell, old, new):
    path = tmp_path / "missing.spice" if old is None else garble(tmp_path, cell, old, new)
    figures, log = run_deck(tmp_path, bench, cells={cell: path})
    assert not figures, log


# a transient that stops early leaves the later edges or steps out, so no figure is printed
@pytest.mark.parametrize("bench, instances", [
    ("reference.sp", {"Xreference": {"stop_at": "800n"}}),
    ("bus_step.sp", {"Xk1_a": {"stop_at": "1300n"}}),
])
def test_stopped_transient_prints_nothing(tmp_path, bench, instances):
    figures, log = run_deck(tmp_path, bench, instances=instances)
    assert "the transient stopped at" in log, log
    assert not figures, log
