import math

import pytest

from conftest import ROOT, run_deck

CASES = ROOT / "tests" / "cases" / "supply"
MISSING = "missing.spice"
IREF_UA = 10.0
RESISTANCE = 16e3
CAPACITANCE = 1e-12


def run_bench(folder, bench, standins, cells=None, replace=None, **knobs):
    standins = dict(standins, **(cells or {}))
    return run_deck(folder, bench, cells=standins, instances={"Xdut": knobs} if knobs else None,
                    replace=replace)


def garbled(folder, name, old, new):
    text = (CASES / name).read_text()
    assert old in text
    path = folder / f"garbled_{name}"
    path.write_text(text.replace(old, new))
    return path


# supply

SUPPLY_STANDINS = {cell: CASES / "none.spice" for cell in
                   ("k1", "bias_mirror", "reference", "differentiator", "input_selector", "charge", "k2",
                    "delay_latch")}
SUPPLY_STANDINS["detector"] = CASES / "detector.spice"


def run_supply(folder, cells=None, replace=None, **knobs):
    return run_bench(folder, "supply.sp", SUPPLY_STANDINS, cells, replace, **knobs)


def test_supply_means_over_the_compare_bits(tmp_path):
    # cmp is high for 50 ns in each of the two bits, a twentieth of the window, and in no other bit.
    # the mean reads the 0.5 ns edges of cmp about 0.04 ns long, 4 nA at 200 uA
    figures, log = run_supply(tmp_path, active="150u", compare="200u", down="0.3u")
    assert figures["idd_ua"] == pytest.approx([150 + 200 / 20 + IREF_UA], abs=0.01), log
    assert figures["iref_ua"] == pytest.approx([IREF_UA], abs=1e-6), log
    assert figures["ipd_ua"] == pytest.approx([0.3], abs=1e-5), log
    assert figures["iref_pd_ua"] == [0.0], log
    assert len(figures["cpu_s"]) == 1


@pytest.mark.parametrize("active, expected", [("389.9u", 399.9), ("390.1u", 400.1)])
def test_supply_at_limit(tmp_path, active, expected):
    figures, log = run_supply(tmp_path, active=active)
    assert figures["idd_ua"] == pytest.approx([expected], abs=1e-3), log


@pytest.mark.parametrize("down", [0.99, 1.01])
def test_powerdown_at_limit(tmp_path, down):
    figures, log = run_supply(tmp_path, down=f"{down}u")
    assert figures["ipd_ua"] == pytest.approx([down], abs=1e-5), log


def test_current_into_vdd_prints_no_supply_figure(tmp_path):
    figures, log = run_supply(tmp_path, active="-50u")
    assert "takes no current in operation" in log, log
    assert "idd_ua" not in figures, log
    assert figures["ipd_ua"] == pytest.approx([0.5], abs=1e-5), log


def test_reversed_reference_prints_no_supply_figure(tmp_path):
    # the reference pulls 10 uA out of the pin, and vdd's 150 uA would hide it in a plain sum
    figures, log = run_supply(tmp_path, replace={"Iref 0 iref_source": "Iref iref_source 0"})
    assert "takes no current in operation" in log, log
    assert "idd_ua" not in figures, log


@pytest.mark.parametrize("cell, case", [("detector", "missing"), ("detector", "garbled"), ("k2", "missing")])
def test_supply_missing_or_garbled_cell_prints_nothing(tmp_path, cell, case):
    if case == "missing":
        path = tmp_path / MISSING
    else:
        path = garbled(tmp_path, "detector.spice", "Bsupply vdd vss I =", "Bsupply vdd vss I")
    figures, log = run_supply(tmp_path, cells={cell: path})
    assert not figures, log


@pytest.mark.parametrize("stop_at", ["3u", "5.5u"])
def test_supply_early_stop_prints_nothing(tmp_path, stop_at):
    figures, log = run_supply(tmp_path, stop_at=stop_at)
    assert "the transient stopped at" in log, log
    assert set(figures) <= {"cpu_s"}, log


# line capacitance

CIN_STANDINS = {cell: CASES / "none.spice" for cell in ("charge", "k2", "delay_latch")}
CIN_STANDINS["detector"] = CASES / "detector_lines.spice"


def run_cin(folder, cells=None, **knobs):
    return run_bench(folder, "cin.sp", CIN_STANDINS, cells, **knobs)


def line_capacitance_pf(driven, other, voff_resistance):
    """capacitance seen from a line at 1 MHz: its filter to voff, and voff loaded by its source
    resistance and the other filter to its grounded line"""
    omega = 2 * math.pi * 1e6
    own = 1 / (1j * omega * CAPACITANCE) + driven
    rest = 1 / (1 / voff_resistance + 1 / (other + 1 / (1j * omega * CAPACITANCE)))
    return (1 / (own + rest)).imag / omega * 1e12


def test_cin_line_and_voff(tmp_path):
    scale, rout = 1.5, 2e3
    figures, log = run_cin(tmp_path, r_scale=scale, rout="2k")
    canh = line_capacitance_pf(RESISTANCE, RESISTANCE * scale, rout)
    canl = line_capacitance_pf(RESISTANCE * scale, RESISTANCE, rout)
    assert figures["line_pf"] == pytest.approx([canh, canl] * 4, abs=1e-5), log

    omega = 2 * math.pi * 1e6
    branches = [1 / rout] + [1 / (resistance + 1 / (1j * omega * CAPACITANCE))
                             for resistance in (RESISTANCE, RESISTANCE * scale)]
    assert figures["voff_kohm"] == pytest.approx([abs(1 / sum(branches)) / 1e3], rel=1e-5), log
    assert len(figures["cpu_s"]) == 1


def test_cin_past_limit(tmp_path):
    # a filter capacitor of C gives C / (1 + (w R C)^2) with voff held, so solve for 2.01 pF
    target, omega = 2.01e-12, 2 * math.pi * 1e6
    factor = (omega * RESISTANCE) ** 2
    capacitance = (1 - math.sqrt(1 - 4 * factor * target**2)) / (2 * factor * target)
    figures, log = run_cin(tmp_path, c=f"{capacitance:.6e}")
    assert figures["line_pf"] == pytest.approx([2.01] * 8, abs=1e-4), log
    assert min(figures["line_pf"]) > 2.0, log


def test_cin_failed_analysis_prints_nothing(tmp_path):
    # the operating point fails in the two states with dir high, and the other six values must not
    # be printed alone
    figures, log = run_cin(tmp_path, fail_above=1)
    assert "an analysis failed" in log, log
    assert set(figures) <= {"cpu_s"}, log


@pytest.mark.parametrize("cell, case", [("detector", "missing"), ("detector", "garbled"),
                                        ("differentiator", "missing"), ("input_selector", "missing"),
                                        ("charge", "missing")])
def test_cin_missing_or_garbled_cell_prints_nothing(tmp_path, cell, case):
    if case == "missing":
        path = tmp_path / MISSING
    else:
        path = garbled(tmp_path, "detector_lines.spice", "\n.ends", "\n")
    figures, log = run_cin(tmp_path, cells={cell: path})
    assert not figures, log
