import subprocess
import sys

import pytest

from conftest import ROOT, ramp_width_ns, run_deck

SCRIPT = ROOT / "benches" / "study" / "ideal_bias.py"


def run(tmp_path, text):
    source = tmp_path / "k1.spice"
    source.write_text(text)
    out = tmp_path / "held.spice"
    result = subprocess.run([sys.executable, str(SCRIPT), str(source), str(out)], capture_output=True, text=True)
    return result, out


def test_every_bias_consumer_is_held(tmp_path):
    result, out = run(tmp_path, (ROOT / "netlist" / "k1.spice").read_text())
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    for device in ("XM3", "XM7", "XM15", "XM16", "XM4", "XM8", "XMOS", "XM9", "XM10", "XM11", "XM12"):
        node = f"held_{device.lower()}"
        assert f"\n{device} " in text and f" {node} " in text
        assert f"Cheld_{device.lower()} {node} vss 100p" in text
    for line in text.splitlines():
        if line.startswith(("XMBC ", "XMNP2 ", "XMCD ")):
            assert line.split()[2] == "ibias", line
        if line.startswith(("XMBB ", "XMNP1 ")):
            assert line.split()[2] == "vbn", line
    assert text.rstrip().endswith(".ends")


def test_missing_consumer_fails(tmp_path):
    text = "\n".join(line for line in (ROOT / "netlist" / "k1.spice").read_text().splitlines()
                     if not line.startswith("XM16 "))
    result, out = run(tmp_path, text)
    assert result.returncode == 1
    assert "XM16" in result.stderr
    assert not out.exists()


def test_consumer_on_another_gate_fails(tmp_path):
    text = (ROOT / "netlist" / "k1.spice").read_text().replace("XM3 t1 ibias t0", "XM3 t1 vbn t0")
    result, out = run(tmp_path, text)
    assert result.returncode == 1
    assert "XM3" in result.stderr and "ibias" in result.stderr
    assert not out.exists()


def test_missing_netlist_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "ideal_bias" in result.stderr


# the k1_polarity bench on the behavioural stand-in, which draws no input current, so the loaded
# and the buffered figures agree
THRESHOLD = 0.05
RESISTANCE = 16e3
EDGES = (10, 25, 50, 100)


def polarity(tmp_path, instances):
    return run_deck(tmp_path, "k1_polarity.sp", instances=instances)


@pytest.mark.parametrize("late, sign", [("Xneg", -1), ("Xpos", 1)])
def test_lead_difference_either_way(tmp_path, late, sign):
    delays = {f"{late}_loaded": {"delay": "1.3n"}, f"{late}_buffered": {"delay": "1.3n"}}
    figures, log = polarity(tmp_path, delays)
    for edge in EDGES:
        for kind in ("loaded", "buffered"):
            assert figures[f"lead_diff_{kind}_{edge}_ns"] == [pytest.approx(sign * 0.3, abs=0.03)], log
            assert figures[f"width_diff_{kind}_{edge}_ns"] == [pytest.approx(0, abs=0.03)], log


@pytest.mark.parametrize("shift", [0.01, -0.01])
def test_width_difference_from_a_threshold_shift(tmp_path, shift):
    shifted = {"inn_shift": f"{shift}"}
    figures, log = polarity(tmp_path, {"Xneg_loaded": shifted, "Xneg_buffered": shifted})
    for edge in EDGES:
        expected = ramp_width_ns(RESISTANCE, edge, THRESHOLD) - ramp_width_ns(RESISTANCE, edge, THRESHOLD + shift)
        # the stand-in's output crossing on the slow tail of a 10 ns pulse lands up to 0.07 ns off
        # with the bench's 1 ns steps, 2% of the difference
        for kind in ("loaded", "buffered"):
            assert figures[f"width_diff_{kind}_{edge}_ns"] == [pytest.approx(expected, rel=0.03)], log
    assert abs(figures["width_diff_loaded_50_ns"][0]) > 0.5


def test_excursions_of_a_still_bias(tmp_path):
    figures, log = polarity(tmp_path, {})
    for edge in EDGES:
        for name in ("ibias_rise_positive", "ibias_rise_negative", "tail_rise_positive", "tail_fall_negative"):
            assert figures[f"{name}_{edge}_mv"] == [pytest.approx(0, abs=1e-6)], log


def test_missing_pulse_prints_nothing(tmp_path):
    figures, log = polarity(tmp_path, {"Xneg_buffered": {"mute_from": "850n", "mute_to": "1200n"}})
    assert "k1_polarity: out_nb has no pulse inside slot 2" in log, log
    assert not [name for name in figures if name.endswith(("_ns", "_mv"))], figures


def test_transient_stopped_early_prints_nothing(tmp_path):
    figures, log = polarity(tmp_path, {"Xpos_loaded": {"stop_at": "1.2u"}})
    assert not [name for name in figures if name.endswith(("_ns", "_mv"))], figures
