import math
import re
import shutil
import subprocess

import pytest

from conftest import ROOT, read_figures, run_deck
from sizer import slope

INTEGRATOR = ROOT / "tests" / "cases" / "slope" / "k1_integrator.spice"
RC = ROOT / "tests" / "cases" / "offset" / "k1_standin.spice"
RISE_SLOPES = (4, 8, 16, 32, 64, 128)
FALL_SLOPES = (2, 4, 8)
RAMPS = [f"ramp_rise_{slope}_ns" for slope in RISE_SLOPES] + [f"ramp_fall_{slope}_ns" for slope in FALL_SLOPES]


def run_delay(tmp_path, include=INTEGRATOR, **params):
    figures, log = run_deck(tmp_path, "delay.sp", cells={"k1": include},
                            instances={"Xdut": params} if params else None)
    return {name: values[-1] for name, values in figures.items()}, log


def area_law(fixed, area, slope_mv_ns):
    return (fixed + math.sqrt(2 * area / (slope_mv_ns * 1e6))) * 1e9


# the stand-in's integrator is resolved to about 0.04 ns by the bench's 0.1 ns steps
@pytest.mark.parametrize("fixed, area", [(5e-9, 20e-12), (8e-9, 50e-12)])
def test_ramp_delays_follow_the_area_law(tmp_path, fixed, area):
    figures, log = run_delay(tmp_path, area=area, fixed=fixed)
    for slope in RISE_SLOPES:
        assert figures[f"ramp_rise_{slope}_ns"] == pytest.approx(area_law(fixed, area, slope), abs=0.05), log
    for slope in FALL_SLOPES:
        assert figures[f"ramp_fall_{slope}_ns"] == pytest.approx(area_law(fixed, area, slope), abs=0.05), log

    # the 20 mV steps need area / 20 mV, and the step's own 0.1 ns edge adds half of 0.05 ns
    step = (fixed + area / 20e-3) * 1e9 + 0.025
    assert figures["rise_ns"] == pytest.approx(step, abs=0.05), log
    assert figures["fall_ns"] == pytest.approx(step, abs=0.05), log


def test_ramp_delays_of_a_fixed_delay_share_one_value(tmp_path):
    # the rc stand-in switches its core at the trip point and then takes tau ln 2 with the 50 fF load
    tau = 10e-9
    expected = (tau + tau / 10e-12 * 50e-15) * math.log(2) * 1e9
    figures, log = run_delay(tmp_path, include=RC, tau="10n")
    for name in RAMPS:
        assert figures[name] == pytest.approx(expected, abs=0.1), (name, log)


def test_stopped_transients_leave_their_figures_out(tmp_path):
    # at 150 ns the steps (400 ns) and the 2 mV/ns fall (crossing at 146 ns, 60 ns window) stop,
    # and every other ramp has finished
    figures, log = run_delay(tmp_path, stop_at="150n")
    assert "rise_ns" not in figures and "fall_ns" not in figures, log
    assert "ramp_fall_2_ns" not in figures, log
    assert set(RAMPS) - {"ramp_fall_2_ns"} <= set(figures), log
    assert "the transient of the steps stopped at" in log
    assert "the transient of the 2 mV/ns fall ramp stopped at" in log


def test_output_that_never_falls_leaves_the_falls_out(tmp_path):
    # held high from 0 s on, out rises at once, before any crossing, and never falls
    figures, log = run_delay(tmp_path, hold_from="0")
    assert not set(RAMPS) & set(figures), log
    assert "rise_ns" not in figures and "fall_ns" not in figures, log
    assert "did not cross half supply after the 4 mV/ns rise ramp" in log
    assert "did not cross half supply after the 8 mV/ns fall ramp" in log
    assert "the output did not follow the steps" in log


def test_late_output_leaves_the_slow_ramps_out(tmp_path):
    # 58 ns and 20 mV ns of area: 61.2 and 60.2 ns behind 4 and 8 mV/ns, beyond the 60 ns window,
    # and 59.6 ns behind 16 mV/ns
    figures, log = run_delay(tmp_path, area="20p", fixed="58n")
    assert not {"ramp_rise_4_ns", "ramp_rise_8_ns"} & set(figures), log
    assert not {f"ramp_fall_{slope}_ns" for slope in FALL_SLOPES} & set(figures), log
    assert figures["ramp_rise_16_ns"] == pytest.approx(area_law(58e-9, 20e-12, 16), abs=0.05), log
    assert figures["rise_ns"] == pytest.approx(59.025, abs=0.05), log


@pytest.mark.parametrize("threshold", ["0.6", "-0.6"])
def test_without_trip_point_prints_nothing(tmp_path, threshold):
    figures, log = run_delay(tmp_path, threshold=threshold)
    assert not set(RAMPS + ["rise_ns", "fall_ns"]) & set(figures), log


def test_missing_netlist_prints_nothing(tmp_path):
    figures, log = run_delay(tmp_path, include=tmp_path / "missing.spice")
    assert not set(RAMPS + ["rise_ns", "fall_ns"]) & set(figures), log


def test_garbled_netlist_prints_nothing(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(INTEGRATOR.read_text().replace("Bdrive drive 0 V =", "Bdrive drive 0 V"))
    figures, log = run_delay(tmp_path, include=garbled)
    assert not set(RAMPS + ["rise_ns", "fall_ns"]) & set(figures), log


# voff term of the pair slope against a second simulation with ideal parts. the deck prints each
# width to 1e-4 ns, and a run at 1 ps steps and reltol 1e-7 printed the same widths at 10 and 50 ns

FRONT_END = ROOT / "tests" / "cases" / "slope" / "voff_front_end.spice"
FRONT_END_CASES = {
    "tt, 50 ns": {"r": 16e3, "c": 1e-12, "cn": 0.2e-12, "g": 70e-6, "cv": 2.4e-12, "threshold": 0.046,
                  "edge": 50e-9, "stop": 300e-9},
    "ss_hot, 10 ns": {"r": 17.96e3, "c": 1.1e-12, "cn": 0.203e-12, "g": 56e-6, "cv": 2.6e-12, "threshold": 0.0546,
                      "edge": 10e-9, "stop": 250e-9},
}
WIDTH_TOLERANCE_NS = 0.01


def run_front_end(folder, **params):
    assert shutil.which("ngspice"), "ngspice is not installed"
    lines = "".join(f".param {name}={value!r}\n" for name, value in params.items())
    text, count = re.subn(r"(?m)^\.end\s*\Z", lines + ".end\n", FRONT_END.read_text())
    assert count == 1
    (folder / FRONT_END.name).write_text(text)
    result = subprocess.run(["ngspice", "-b", FRONT_END.name], cwd=folder, capture_output=True, text=True, timeout=60)
    log = result.stdout + result.stderr
    return {name: values[-1] for name, values in read_figures(result.stdout).items()}, log


@pytest.mark.parametrize("case", FRONT_END_CASES)
def test_front_end_widths_match_ngspice(tmp_path, case):
    params = FRONT_END_CASES[case]
    figures, log = run_front_end(tmp_path, **params)
    model = slope.FrontEnd(params["r"], params["c"], params["cn"], params["g"], params["cv"])
    edge, threshold = params["edge"], params["threshold"]
    equal = [width * 1e9 for width in model.widths(edge, edge, threshold)]
    slow = [width * 1e9 for width in model.widths(edge + 1e-9, edge, threshold)]

    simulated = {name: figures.get(f"{name}_ns") for name in
                 ("high_width_equal", "low_width_equal", "high_width_slow", "low_width_slow")}
    assert None not in simulated.values(), log
    modelled = dict(zip(simulated, equal + slow))
    for name, value in simulated.items():
        assert modelled[name] == pytest.approx(value, abs=WIDTH_TOLERANCE_NS), (name, modelled, simulated)

    # the canh pulse widens and the canl pulse widens less, in ngspice and in the model alike
    for side in ("high", "low"):
        change = simulated[f"{side}_width_slow"] - simulated[f"{side}_width_equal"]
        assert modelled[f"{side}_width_slow"] - modelled[f"{side}_width_equal"] == pytest.approx(
            change, abs=WIDTH_TOLERANCE_NS), side
    assert 0 < simulated["low_width_slow"] - simulated["low_width_equal"] < \
        simulated["high_width_slow"] - simulated["high_width_equal"]


def test_front_end_deck_without_the_fall_prints_no_width(tmp_path):
    # the 50 ns pulses are still above the threshold at 90 ns
    figures, log = run_front_end(tmp_path, **{**FRONT_END_CASES["tt, 50 ns"], "stop": 90e-9})
    assert not [name for name in figures if "_width_" in name], log
    assert "out of interval" in log
