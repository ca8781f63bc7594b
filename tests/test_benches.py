import math

import pytest

from conftest import ROOT, printed_values, run_deck

STANDIN = ROOT / "tests" / "cases" / "offset" / "k1_standin.spice"


def run_bench(tmp_path, bench, include=STANDIN, **params):
    """the K1 benches on a stand-in, with the last value printed under each name"""
    figures, log = run_deck(tmp_path, bench, cells={"k1": include}, instances={"Xdut": params} if params else None)
    return {name: values[-1] for name, values in figures.items()}, log


@pytest.mark.parametrize("threshold, offset", [(50, 2.0), (50, -2.0), (45, 6.1), (55, -6.1)])
def test_offset_reads_offset_and_threshold(tmp_path, threshold, offset):
    figures, log = run_bench(tmp_path, "offset.sp", threshold=f"{threshold}m", offset=f"{offset}m")
    assert figures["vos_mv"] == pytest.approx(offset, abs=0.02), log
    assert figures["threshold_mv"] == pytest.approx(threshold, abs=0.02), log


def test_offset_supply_current(tmp_path):
    # only the 10 uA reference flows from vdd in the stand-in
    figures, log = run_bench(tmp_path, "offset.sp")
    assert figures["supply_ua"] == pytest.approx(10.0, abs=0.01), log


def test_offset_polarity_sign(tmp_path):
    # a comparator whose own threshold does not move with flip has no threshold at all
    figures, log = run_bench(tmp_path, "offset.sp", threshold="0", offset="3m")
    assert figures["vos_mv"] == pytest.approx(3.0, abs=0.02), log
    assert figures["threshold_mv"] == pytest.approx(0.0, abs=0.02), log


@pytest.mark.parametrize("offset", [1.2345, 1.2395, 1.2445, -3.3333])
def test_offset_trip_resolution(tmp_path, offset):
    # with a transition of 1 uV every trip point lies within half of the 20 uV last step
    figures, log = run_bench(tmp_path, "offset.sp", threshold="50m", offset=f"{offset}m", sharpness="1u")
    common, threshold, offset = 1.6, 0.05, offset / 1000
    expected = {"trip_a": common + threshold + offset, "trip_b": common - threshold - offset,
                "trip_c": common - threshold + offset, "trip_d": common + threshold - offset}
    for name, value in expected.items():
        assert printed_values(log, name)[-1] == pytest.approx(value, abs=10.5e-6), log
    assert "vos_mv" in figures, log


@pytest.mark.parametrize("threshold", ["300m", "395m", "-395m"])
def test_offset_finds_far_trip_points(tmp_path, threshold):
    figures, log = run_bench(tmp_path, "offset.sp", threshold=threshold, offset="0")
    assert figures["threshold_mv"] == pytest.approx(float(threshold[:-1]), abs=0.02), log
    assert figures["vos_mv"] == pytest.approx(0.0, abs=0.02), log


@pytest.mark.parametrize("threshold", ["405m", "-405m", "0.6"])
def test_offset_without_trip_in_range_prints_nothing(tmp_path, threshold):
    figures, log = run_bench(tmp_path, "offset.sp", threshold=threshold, offset="0")
    assert "vos_mv" not in figures and "threshold_mv" not in figures, log
    assert "lies outside its window" in log, log


# a trip point midway between two coarse points (55 mV) puts the inn windows of the second
# sweep 15 mV either side of the mirror of the inp trip point
@pytest.mark.parametrize("skew", [14.3, -14.3])
def test_offset_inn_trip_inside_window(tmp_path, skew):
    figures, log = run_bench(tmp_path, "offset.sp", threshold="55m", offset="0", skew=f"{skew}m")
    assert figures["vos_mv"] == pytest.approx(skew / 2, abs=0.02), log
    assert figures["threshold_mv"] == pytest.approx(55.0, abs=0.02), log
    assert figures["polarity_mv"] == pytest.approx(-skew / 2, abs=0.02), log


@pytest.mark.parametrize("skew", [15.3, -15.3])
def test_offset_inn_trip_outside_window_prints_nothing(tmp_path, skew):
    figures, log = run_bench(tmp_path, "offset.sp", threshold="55m", offset="0", skew=f"{skew}m")
    assert "vos_mv" not in figures, log
    assert "lies outside its window" in log, log


def test_offset_stopped_sweep_prints_nothing(tmp_path):
    # the sweep fails at inp = 1.75 V, after the trip point at 1.65 V was passed
    figures, log = run_bench(tmp_path, "offset.sp", threshold="50m", offset="0", stop_at="1.75")
    assert "vos_mv" not in figures and "supply_ua" not in figures, log
    assert "stopped after" in log, log


def test_offset_without_netlist_prints_nothing(tmp_path):
    figures, log = run_bench(tmp_path, "offset.sp", include=tmp_path / "missing.spice")
    assert "vos_mv" not in figures, log


def test_offset_garbled_netlist_prints_nothing(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(STANDIN.read_text().replace("Bcore core 0 V =", "Bcore core 0 V"))
    figures, log = run_bench(tmp_path, "offset.sp", include=garbled)
    assert "vos_mv" not in figures, log


def test_delay_against_rc(tmp_path):
    # the stand-in output is an rc of tau plus the bench's 50 fF, crossing half supply at tau ln 2
    tau = 10e-9
    expected = (tau + tau / 10e-12 * 50e-15) * math.log(2) * 1e9
    figures, log = run_bench(tmp_path, "delay.sp", tau="10n")
    assert figures["rise_ns"] == pytest.approx(expected, abs=0.1), log
    assert figures["fall_ns"] == pytest.approx(expected, abs=0.1), log


@pytest.mark.parametrize("rise, fall", [(4e-9, 10e-9), (10e-9, 4e-9)])
def test_delay_unequal_edges(tmp_path, rise, fall):
    figures, log = run_bench(tmp_path, "delay.sp", tau_rise=rise, tau_fall=fall)
    load = 1 + 50e-15 / 10e-12
    assert figures["rise_ns"] == pytest.approx(rise * load * math.log(2) * 1e9, abs=0.1), log
    assert figures["fall_ns"] == pytest.approx(fall * load * math.log(2) * 1e9, abs=0.1), log


def test_delay_without_trip_prints_nothing(tmp_path):
    figures, log = run_bench(tmp_path, "delay.sp", threshold="0.6")
    assert "rise_ns" not in figures and "fall_ns" not in figures, log
