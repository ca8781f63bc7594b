import pytest

from conftest import ROOT, ramp_width_ns, run_deck

STANDIN = ROOT / "tests" / "cases" / "pair" / "charge.spice"
EDGES_NS = (10, 25, 50, 100)
RESISTANCE = 16e3
CURRENT = 6e-6
# the stand-in's current follows the K1 output, whose edges fall between the bench's time points,
# so the arithmetic is checked on a run with a finer step
FINE = {"tran 0.5n 12.2u 0 1n": "tran 0.05n 12.2u 0 0.1n"}


def run_pair(folder, fine=True, **knobs):
    instances = {}
    for instance in ("Xcharge", "Xk1_a", "Xk1_b", "Xdifferentiator"):
        values = knobs.get(instance)
        if values:
            instances[instance] = values
    return run_deck(folder, "pair.sp", cells={"charge": STANDIN}, instances=instances,
                    replace=FINE if fine else None)


def pair_slope(edge_ns, current=CURRENT, scale_b=1.0):
    """mV per ns of canh rise time: one pulse of each path on the canh capacitor"""
    growth = ramp_width_ns(RESISTANCE, edge_ns + 1) - ramp_width_ns(RESISTANCE, edge_ns)
    return current * (1 + scale_b) / 1e-12 * growth * 1e-9 * 1e3


def test_equal_edges_give_no_difference_and_the_ramp_slope(tmp_path):
    figures, log = run_pair(tmp_path)
    for edge in EDGES_NS:
        assert figures[f"slope_{edge}_mv_ns"] == pytest.approx([pair_slope(edge)], rel=0.005), (edge, log)
        assert figures[f"slope_type_{edge}_mv_ns"] == pytest.approx([pair_slope(edge)] * 2, rel=0.005), log
        assert figures[f"diff_{edge}_ns"] == pytest.approx([0, 0], abs=0.005), log
    assert len(figures["cpu_s"]) == 1


def test_wider_canl_pulses_read_as_a_slower_canl(tmp_path):
    # a 1% larger canl resistor widens every canl pulse, and the pair reads it in ns of canh rise time
    figures, log = run_pair(tmp_path, Xdifferentiator={"r_scale": 1.01})
    for edge in EDGES_NS:
        wider = ramp_width_ns(RESISTANCE * 1.01, edge) - ramp_width_ns(RESISTANCE, edge)
        difference_mv = -2 * CURRENT / 1e-12 * wider * 1e-9 * 1e3
        assert figures[f"diff_{edge}_mv"] == pytest.approx([difference_mv] * 2, rel=0.02), (edge, log)
        expected = difference_mv / figures[f"slope_{edge}_mv_ns"][0]
        assert figures[f"diff_{edge}_ns"] == pytest.approx([expected] * 2, rel=0.02), (edge, log)
        assert expected < -0.3


def test_path_current_mismatch_cancels_by_the_swap(tmp_path):
    figures, log = run_pair(tmp_path, Xcharge={"scale_b": 1.05})
    for edge in EDGES_NS:
        assert figures[f"diff_{edge}_ns"] == pytest.approx([0, 0], abs=0.005), log
        assert figures[f"slope_{edge}_mv_ns"] == pytest.approx([pair_slope(edge, scale_b=1.05)], rel=0.005), log


def test_top_voltage_is_the_largest_capacitor(tmp_path):
    figures, log = run_pair(tmp_path, fine=False)
    tops = [figures[f"top_{edge}_v"][0] for edge in EDGES_NS]
    for edge, top in zip(EDGES_NS, tops):
        # canh is 1 ns slower, so its capacitors end highest: two pulses of the slower edge
        width = ramp_width_ns(RESISTANCE, edge + 1)
        assert top == pytest.approx(2 * CURRENT * width * 1e-9 / 1e-12, rel=0.03), (edge, log)
    assert tops == sorted(tops)


def test_swapped_lines_read_a_negative_slope_and_print_nothing(tmp_path):
    figures, log = run_pair(tmp_path, fine=False, Xcharge={"lines_swapped": 1})
    assert "does not grow with the canh rise time" in log
    assert not any(name.startswith(("slope", "diff", "top")) for name in figures), figures


def test_missing_pulse_prints_nothing(tmp_path):
    # path a is muted through the third slot of the 50 ns equal-edge case
    figures, log = run_pair(tmp_path, fine=False, Xk1_a={"mute_from": "6.9u", "mute_to": "7.2u"})
    assert "takes no pulse" in log
    assert not any(name.startswith(("slope", "diff", "top")) for name in figures), figures


def test_early_stop_prints_nothing(tmp_path):
    figures, log = run_pair(tmp_path, fine=False, Xk1_a={"stop_at": "9u"})
    assert "transient stopped" in log
    assert not any(name.startswith(("slope", "diff", "top")) for name in figures), figures


@pytest.mark.parametrize("left, passes", [("19m", True), ("21m", False)])
def test_pair_left_after_clear(tmp_path, left, passes):
    figures, log = run_pair(tmp_path, fine=False, Xcharge={"clear_left": left})
    assert ("slope_50_mv_ns" in figures) is passes, log
    assert ("is not cleared" in log) is not passes


@pytest.mark.parametrize("leak, passes", [("58n", True), ("64n", False)])
def test_idle_pair_drift(tmp_path, leak, passes):
    # about 19 and 21 mV over a slot of 330 ns into 1 pF
    figures, log = run_pair(tmp_path, fine=False, Xcharge={"idle_leak": leak})
    assert ("slope_50_mv_ns" in figures) is passes, log
    assert ("idle pair moves" in log) is not passes


@pytest.mark.parametrize("current, passes", [("2.1u", True), ("1.7u", False)])
def test_least_charge_of_a_slot(tmp_path, current, passes):
    # the 10 ns pulses of the stand-in are 52.4 ns wide: 0.11 and 0.089 V into 1 pF
    figures, log = run_pair(tmp_path, fine=False, Xcharge={"current": current})
    assert ("slope_50_mv_ns" in figures) is passes, log
    assert ("takes no pulse" in log) is not passes
