import math

import pytest
from scipy.integrate import quad
from scipy.optimize import brentq

from conftest import ROOT, ramp_width_ns, run_deck
from sizer import equations

CASES = ROOT / "tests" / "cases" / "risetime"
CELLS = {name: CASES / "empty.spice" for name in (
    "k1", "bias_mirror", "reference", "differentiator", "input_selector", "charge", "k2", "delay_latch")}
CELLS["detector"] = CASES / "detector.spice"

RESISTANCE = 16e3
CAPACITANCE = 1e-12
CURRENT = 6e-6
THRESHOLD = 0.05
SHARPNESS = 0.01
SUPPLY = 3.3

# the stand-in's charge follows its comparator outputs, whose edges fall between the bench's time
# points, so the arithmetic is checked on runs with a finer step: 0.25 ns for 50 ns edges, and 0.1 ns
# for 10 ns edges, whose pulses rise within 0.1 ns. a 0.2 ns step stalled ngspice at a breakpoint
# of the stand-in
FINE = {"tran 0.5n 15.4u 0 5n": "tran 0.1n 15.4u 0 0.25n"}
FINER = {"tran 0.5n 15.4u 0 5n": "tran 0.05n 15.4u 0 0.1n"}
SEARCH_FINE = {"tran 0.5n 7.36u 0 5n": "tran 0.1n 7.36u 0 0.25n"}
FIGURES = ("error_ns", "slope_mv_ns", "slope_type_mv_ns", "swing_ns_pct", "diff_mv", "diff_slower_mv",
           "diff_swing_mv", "hsr_equal_v", "hsr_slower_v", "hsr_swing_v")


def run_risetime(folder, step=FINE, edge=None, **knobs):
    return run_deck(folder, "risetime.sp", cells=CELLS, instances={"Xdut": knobs} if knobs else None,
                    params={"edge": edge} if edge else None, replace=step)


def run_search(folder, edge=None, **knobs):
    return run_deck(folder, "risetime_search.sp", cells=CELLS, instances={"Xdut": knobs} if knobs else None,
                    params={"edge": edge} if edge else None, replace=SEARCH_FINE)


def no_figures(figures):
    return not any(name in figures for name in FIGURES + ("search_ns",))


def pair_slope(edge_ns):
    """mV per ns of canh rise time: one pulse of each path on the canh capacitor"""
    growth = ramp_width_ns(RESISTANCE, edge_ns + 1) - ramp_width_ns(RESISTANCE, edge_ns)
    return 2 * CURRENT / CAPACITANCE * growth * 1e-9 * 1e3


def soft_width_ns(edge_ns, threshold=THRESHOLD, swing=1.0, resistance=RESISTANCE):
    """time integral of the stand-in's comparator output (0 to 1) behind the exact ramp response,
    in ns"""
    crossings = equations.threshold_crossings(resistance=resistance, capacitance=CAPACITANCE, swing=swing,
                                              rise_time=edge_ns * 1e-9, threshold=threshold)

    def level(time_ns):
        pulse = equations.ramp_response(resistance=resistance, capacitance=CAPACITANCE, swing=swing,
                                        rise_time=edge_ns * 1e-9, elapsed=time_ns * 1e-9)
        return 0.5 * (math.tanh((pulse - threshold) / SHARPNESS) - math.tanh(-threshold / SHARPNESS))

    end = 400.0
    points = [edge_ns] + [time * 1e9 for time in crossings]
    return quad(level, 0, end, points=points, limit=400, epsabs=1e-9)[0]


def shifted_error_ns(shift, edge_ns=50):
    """error of a pair whose canh pulses meet a threshold raised by shift"""
    level = THRESHOLD + shift
    offset = soft_width_ns(edge_ns, level) - soft_width_ns(edge_ns)
    return offset / (soft_width_ns(edge_ns + 1, level) - soft_width_ns(edge_ns, level))


def decision_point_ns(shift, current, k2_offset, edge_ns=50):
    """canh rise time above canl's where caph - capl crosses -k2_offset"""
    def stored(late):
        width = soft_width_ns(edge_ns + late, THRESHOLD + shift) - soft_width_ns(edge_ns)
        return 2 * current / CAPACITANCE * width * 1e-9 + k2_offset
    return brentq(stored, -3, 3, xtol=1e-6)


# known answers

@pytest.mark.parametrize("edge", [10, 50])
def test_equal_edges_give_no_error_and_the_ramp_slope(tmp_path, edge):
    figures, log = run_risetime(tmp_path, step=FINER if edge < 20 else FINE, edge=f"{edge}n")
    slope = pair_slope(edge)
    assert figures["slope_mv_ns"] == pytest.approx([slope], rel=0.005), log
    assert figures["slope_type_mv_ns"] == pytest.approx([slope] * 2, rel=0.005), log
    assert figures["diff_slower_mv"] == pytest.approx(figures["slope_type_mv_ns"], rel=1e-4), log
    assert figures["error_ns"] == pytest.approx([0, 0], abs=0.005), log
    assert figures["diff_mv"] == pytest.approx([0, 0], abs=0.05), log

    # 5% more swing on canh is 5% less threshold for its pulses
    growth = ramp_width_ns(RESISTANCE, edge + 1) - ramp_width_ns(RESISTANCE, edge)
    swing = (ramp_width_ns(RESISTANCE, edge, threshold=THRESHOLD / 1.05) - ramp_width_ns(RESISTANCE, edge)) / growth / 5
    assert figures["swing_ns_pct"] == pytest.approx([swing] * 2, rel=0.005), log
    assert swing > 0.25

    # canh holds more in the slower and the swing pairs, so hsr is low after both compares
    assert figures["hsr_slower_v"] == pytest.approx([0, 0], abs=0.01), log
    assert figures["hsr_swing_v"] == pytest.approx([0, 0], abs=0.01), log
    assert len(figures["cpu_s"]) == 1, log


@pytest.mark.parametrize("shift_rd, shift_dr", [(-1e-3, 1.5e-3), (1.5e-3, -1e-3)])
def test_canh_threshold_shift_reads_per_type(tmp_path, shift_rd, shift_dr):
    # a lower canh threshold widens the canh pulses, which the detector reads as a slower canh
    figures, log = run_risetime(tmp_path, shift_rd=shift_rd, shift_dr=shift_dr)
    expected = [shifted_error_ns(shift_rd), shifted_error_ns(shift_dr)]
    assert figures["error_ns"] == pytest.approx(expected, abs=0.005), log
    assert (expected[0] > 0.5 and expected[1] < -0.8) or (expected[0] < -0.8 and expected[1] > 0.5)
    slope = figures["slope_type_mv_ns"]
    assert figures["diff_mv"] == pytest.approx([expected[0] * slope[0], expected[1] * slope[1]], rel=0.01), log
    high = [0 if value > 0 else SUPPLY for value in expected]
    assert figures["hsr_equal_v"] == pytest.approx(high, abs=0.01), log


def test_error_just_past_the_limit(tmp_path):
    shift_rd = brentq(lambda shift: shifted_error_ns(shift) - 1.05, -3e-3, 0, xtol=1e-9)
    shift_dr = brentq(lambda shift: shifted_error_ns(shift) + 1.05, 0, 3e-3, xtol=1e-9)
    figures, log = run_risetime(tmp_path, shift_rd=shift_rd, shift_dr=shift_dr)
    assert figures["error_ns"] == pytest.approx([1.05, -1.05], abs=0.01), log
    assert figures["error_ns"][0] > 1 and figures["error_ns"][1] < -1


def test_path_offsets_cancel_by_the_swap(tmp_path):
    figures, log = run_risetime(tmp_path, offset_a="2m", offset_b="-1m")
    assert figures["error_ns"] == pytest.approx([0, 0], abs=0.01), log
    assert figures["slope_mv_ns"][0] == pytest.approx(pair_slope(50), rel=0.02), log


# a run that cannot be measured prints no figure

def test_missing_pulse_prints_nothing(tmp_path):
    # path a is muted through the recessive-to-dominant edge of bit 6, the third of the slower pair
    figures, log = run_risetime(tmp_path, step=None, mute_from="10.05u", mute_to="10.3u")
    assert "takes no pulse in bit 6" in log
    assert no_figures(figures), figures
    assert len(figures["cpu_s"]) == 1


def test_early_stop_prints_nothing(tmp_path):
    figures, log = run_risetime(tmp_path, step=None, stop_at="12.6u")
    assert "transient stopped" in log
    assert no_figures(figures), figures


def test_swapped_lines_read_a_negative_slope_and_print_nothing(tmp_path):
    figures, log = run_risetime(tmp_path, step=None, lines_swapped=1)
    assert "does not grow with the canh rise time" in log
    assert no_figures(figures), figures


@pytest.mark.parametrize("edge, passes", [("100n", True), ("101n", False), ("50", False)])
def test_edge_outside_the_bits(tmp_path, edge, passes):
    # "50" is 50 s, the unit left off
    figures, log = run_risetime(tmp_path, step=None, edge=edge)
    assert ("error_ns" in figures) is passes, log
    assert ("lies outside 1 to 100 ns" in log) is not passes
    assert no_figures(figures) is not passes


def test_garbled_edge_prints_nothing(tmp_path):
    figures, log = run_risetime(tmp_path, step=None, edge="5On")
    assert no_figures(figures), figures


@pytest.mark.parametrize("left, passes", [("19m", True), ("21m", False)])
def test_pair_left_after_clear(tmp_path, left, passes):
    figures, log = run_risetime(tmp_path, step=None, clear_left=left)
    assert ("error_ns" in figures) is passes, log
    assert ("is not cleared before bit 0" in log) is not passes


@pytest.mark.parametrize("current, passes", [("1.4u", True), ("1.2u", False)])
def test_least_charge_of_a_bit(tmp_path, current, passes):
    # one 50 ns pulse of 76.3 ns: 0.107 and 0.092 V into 1 pF
    figures, log = run_risetime(tmp_path, step=None, current=current)
    assert ("error_ns" in figures) is passes, log
    assert ("takes no pulse" in log) is not passes


def widest_pulse_ns(resistance=RESISTANCE):
    """union of the two pulses of the widest bit: canh 1 ns slower, or canh with 5% more swing"""
    slower = equations.threshold_crossings(resistance=resistance, capacitance=CAPACITANCE, swing=1.0,
                                           rise_time=51e-9, threshold=THRESHOLD)
    taller = equations.threshold_crossings(resistance=resistance, capacitance=CAPACITANCE, swing=1.05,
                                           rise_time=50e-9, threshold=THRESHOLD)
    canl = equations.threshold_crossings(resistance=resistance, capacitance=CAPACITANCE, swing=1.0,
                                         rise_time=50e-9, threshold=THRESHOLD)
    return max(max(slower[1], canl[1]) - min(slower[0], canl[0]),
               max(taller[1], canl[1]) - min(taller[0], canl[0])) * 1e9


@pytest.mark.parametrize("drift_mv, passes", [(19, True), (21, False)])
def test_idle_pair_drift(tmp_path, drift_mv, passes):
    # the idle pair takes idle_leak while either K1 output is high
    leak = drift_mv * 1e-3 * CAPACITANCE / (widest_pulse_ns() * 1e-9)
    figures, log = run_risetime(tmp_path, idle_leak=f"{leak * 1e9:.4f}n")
    assert ("error_ns" in figures) is passes, log
    assert ("idle pair moves" in log) is not passes


@pytest.mark.parametrize("end_ns, passes", [(188, True), (190, False)])
def test_pulse_left_at_the_end_of_the_slot(tmp_path, end_ns, passes):
    # a larger filter resistor stretches the pulses, whose latest end is placed 1 ns either side of
    # 249 ns into the bit, 189 ns after the edge starts
    def latest_end(resistance):
        ends = [equations.threshold_crossings(resistance=resistance, capacitance=CAPACITANCE, swing=swing,
                                              rise_time=edge * 1e-9, threshold=THRESHOLD)[1]
                for edge, swing in ((51, 1.0), (50, 1.05))]
        return max(ends) * 1e9 - end_ns

    resistance = brentq(latest_end, 16e3, 100e3, xtol=1)
    figures, log = run_risetime(tmp_path, r=f"{resistance / 1e3:.4f}k")
    assert ("error_ns" in figures) is passes, log
    assert ("is still on at 249 ns" in log) is not passes


# the search on hsr

def test_search_finds_the_decision_point(tmp_path):
    # 1.4 uA leaves 0.107 V of each pulse, just above the search's 0.1 V, and hsr rises to 92% of
    # vdd, just above its 90%. the K2 offset places both decision points near the middle between
    # two trial points of the bisection, out of the stand-in's 10 uV decision band
    shifts, current, k2_offset = (-0.4e-3, 0.7e-3), 1.4e-6, 0.35e-3
    figures, log = run_search(tmp_path, shift_rd=shifts[0], shift_dr=shifts[1], current="1.4u",
                              k2_offset="0.35m", k2_swing=0.92)
    expected = [decision_point_ns(shift, current, k2_offset) for shift in shifts]
    assert figures["search_ns"] == pytest.approx(expected, abs=0.03), log
    # without the K2 offset the points lie at -error_ns
    assert expected[0] < -shifted_error_ns(shifts[0]) < expected[0] + 0.5
    assert expected[1] < -shifted_error_ns(shifts[1]) < expected[1] + 0.5
    assert len(figures["cpu_s"]) == 1


def test_search_without_a_change_of_hsr_prints_nothing(tmp_path):
    # K2 reads canh as the slower line over the whole range
    figures, log = run_search(tmp_path, k2_offset="-1")
    assert "hsr does not change from -0.8 to 0.8 ns for recessive to dominant" in log
    assert "hsr does not change from -0.8 to 0.8 ns for dominant to recessive" in log
    assert no_figures(figures), figures


@pytest.mark.parametrize("point_ns, passes", [(0.725, True), (0.825, False), (-0.725, True), (-0.825, False)])
def test_search_bracket_ends(tmp_path, point_ns, passes):
    # the K2 offset places both decision points midway between two trial points, just inside or just
    # past an end of the bracket
    offset = -2 * CURRENT / CAPACITANCE * (soft_width_ns(50 + point_ns) - soft_width_ns(50)) * 1e-9
    figures, log = run_search(tmp_path, k2_offset=f"{offset * 1e3:.6f}m")
    assert ("search_ns" in figures) is passes, log
    if passes:
        assert figures["search_ns"] == pytest.approx([point_ns] * 2, abs=0.03), log
    else:
        assert "hsr does not change from -0.8 to 0.8 ns for recessive to dominant" in log
        assert "hsr does not change from -0.8 to 0.8 ns for dominant to recessive" in log
        assert no_figures(figures), figures


@pytest.mark.parametrize("knobs, says", [
    ({"current": "1.2u"}, "a capacitor takes no pulse in bit 0 of run 0"),
    ({"mute_from": "6.05u", "mute_to": "6.3u"}, "a capacitor takes no pulse in bit 2 of run 0"),
    ({"k2_swing": 0.88}, "hsr has not settled"),
    ({"stop_at": "5.6u"}, "transient stopped"),
])
def test_search_fails_on_a_run_it_cannot_read(tmp_path, knobs, says):
    figures, log = run_search(tmp_path, **knobs)
    assert says in log
    assert no_figures(figures), figures


@pytest.mark.parametrize("edge", ["9.5n", "101n", "50"])
def test_search_edge_outside_its_range(tmp_path, edge):
    figures, log = run_search(tmp_path, edge=edge)
    assert "lies outside 10 to 100 ns" in log
    assert no_figures(figures), figures
