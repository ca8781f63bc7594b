import os
import re
import shutil
import subprocess
import tomllib

import pytest

from conftest import DELETE, KIT, ROOT, device_line, microns, read_figures, render_cell, run_deck, sizes_writer
from sizer import mismatch
from sizer.__main__ import main

SIZES = ROOT / "design" / "sizes.toml"
CASES = ROOT / "tests" / "cases" / "k2"
STANDIN = CASES / "k2.spice"
NETLIST = ROOT / "netlist" / "k2.spice"
VDD = 3.3

# the stand-in's edges fall between the bench's time points, so its arithmetic is checked on runs
# with a finer step
FINE = {"tran 0.1n $stop 0 2n": "tran 0.1n $stop 0 0.2n"}


@pytest.fixture
def write_design(tmp_path):
    return sizes_writer(tmp_path, SIZES)


def render(sizes, out, capsys):
    return render_cell(sizes, "k2", out, capsys)


def spec_row(name):
    with open(ROOT / "signoff" / "k2.toml", "rb") as handle:
        rows = [row for row in tomllib.load(handle)["spec"] if row["name"] == name]
    assert len(rows) == 1, name
    return rows[0]


# derived sizes

def test_storage_capacitors_from_design_values(write_design, tmp_path, capsys):
    out = tmp_path / "k2.spice"
    status, err = render(write_design(), out, capsys)
    assert status == 0, err
    text = out.read_text()
    kit = mismatch.load("/opt/pdk")

    area = 0.0
    for stage, picofarad in ((1, 0.35), (2, 0.1), (3, 0.1)):
        sides = [device_line(text, f"XC{stage}{side}") for side in "AB"]
        assert sides[0] == sides[1]
        width, length = microns(sides[0]["w"]), microns(sides[0]["l"])
        assert width == length
        assert kit.cmim.capacitance(width, length) == pytest.approx(picofarad * 1e-12, rel=5e-4)
        area += 2 * width * length
    assert f"* derived offset storage: {area:.0f} um2 of cap_cmim, two of each capacitor" in text
    assert area < 800
    assert "--cell k2" in text


def test_storage_follows_its_design_value(write_design, tmp_path, capsys):
    out = tmp_path / "k2.spice"
    status, err = render(write_design({"k2.design.stage2_pf": 0.2}), out, capsys)
    assert status == 0, err
    side = microns(device_line(out.read_text(), "XC2A")["w"])
    assert mismatch.load("/opt/pdk").cmim.capacitance(side, side) == pytest.approx(0.2e-12, rel=5e-4)
    assert microns(device_line(out.read_text(), "XC3A")["w"]) < side


@pytest.mark.parametrize("changes, message", [
    ({"k2.cap.cs1.w": 15}, "k2.cap.cs1.w: is derived by sizer"),
    ({"k2.cap.cs3.l": 8}, "k2.cap.cs3.l: is derived by sizer"),
    ({"k2.design.stage1_pf": DELETE}, "k2.design.stage1_pf: missing design value"),
    ({"k2.design.stage2_pf": 0}, "k2.design.stage2_pf: design value must be positive"),
    ({"k2.design.stage3_pf": "0.1p"}, "k2.design.stage3_pf: design value must be a number"),
    ({"k2.design.gain": 2}, "k2.design.gain: unknown key"),
    ({"k2.mos.ms.l": 0.44}, "k2.mos.ms.l: 0.44 um is below the sg13_hv minimum length"),
    ({"k2.mos.mp1.w": 0.29}, "k2.mos.mp1.w: finger width w/ng = 0.29 um is below"),
    ({"k2.mos.mxn": DELETE}, "k2.mos.mxn: missing device table"),
    ({"k2.mos.mxn.m": DELETE}, "k2.mos.mxn.m: missing size"),
    ({"k2.mos.md": {"w": 0.3, "l": 0.6, "ng": 1, "m": 1}}, "k2.mos.md: unknown table, the template has no such device"),
    ({"k2.res.rl": {"w": 1, "l": 10, "b": 0}}, "k2.res: unknown table"),
    ({"k2": DELETE}, "k2: missing table"),
])
def test_refuses_bad_k2_sizes(write_design, tmp_path, capsys, changes, message):
    out = tmp_path / "k2.spice"
    status, err = render(write_design(changes), out, capsys)
    assert status != 0
    assert message in err
    assert not out.exists()


# 1.5 fF/um2 and 40 aF/um: a 1.13 um square holds 2.0963 fF and a 1.15 um square 2.1678 fF, either
# side of the 1.14 um least cap_cmim
@pytest.mark.parametrize("capacitance_pf, side", [(0.0020963, None), (0.0021678, "1.15u")])
def test_storage_at_the_least_cap_cmim(write_design, tmp_path, capsys, capacitance_pf, side):
    out = tmp_path / "k2.spice"
    status, err = render(write_design({"k2.design.stage3_pf": capacitance_pf}), out, capsys)
    if side is None:
        assert status != 0
        assert "k2.cap.cs3: 1.13 um square for 0.0020963 pF is below the cap_cmim minimum of 1.14 um" in err
    else:
        assert status == 0, err
        assert device_line(out.read_text(), "XC3A")["w"] == side


def test_netlist_is_written_as_committed(tmp_path, monkeypatch, capsys):
    shutil.copytree(ROOT / "sizer" / "templates", tmp_path / "sizer" / "templates")
    (tmp_path / "design").mkdir()
    shutil.copy(SIZES, tmp_path / "design" / "sizes.toml")
    monkeypatch.chdir(tmp_path)
    assert main(["netlist", "--cell", "k2"]) == 0, capsys.readouterr().err
    assert (tmp_path / "netlist" / "k2.spice").read_text() == NETLIST.read_text()


# gate lengths at the kit's rating for the full supply

def short_gates(text):
    """devices below 0.6 um (nmos) or 0.5 um (pmos)"""
    least = {"sg13_hv_nmos": 0.6, "sg13_hv_pmos": 0.5}
    short = []
    for line in text.splitlines():
        parts = line.split()
        if line.startswith("XM") and len(parts) > 5 and parts[5] in least:
            sizes = dict(part.split("=") for part in parts[6:])
            if microns(sizes["l"]) < least[parts[5]] - 1e-9:
                short.append(parts[0])
    return short


def test_every_device_is_at_its_rated_length():
    assert not short_gates(NETLIST.read_text())
    assert len([line for line in NETLIST.read_text().splitlines() if line.startswith("XM")]) > 100


@pytest.mark.parametrize("changes, short", [
    ({"k2.mos.ms.l": 0.595}, ["XMIA", "XMIB", "XMS1A", "XMS1B", "XMS2A", "XMS2B", "XMS3A", "XMS3B"]),
    ({"k2.mos.mep.l": 0.495}, ["XMEP"]),
    ({"k2.mos.ms.l": 0.6, "k2.mos.mep.l": 0.5}, []),
])
def test_short_gates_are_found(write_design, tmp_path, capsys, changes, short):
    out = tmp_path / "k2.spice"
    status, err = render(write_design(changes), out, capsys)
    assert status == 0, err
    assert sorted(short_gates(out.read_text())) == short


# the bench on the stand-in

def run_bench(folder, fine=True, params=None, **knobs):
    return run_deck(folder, "k2.sp", cells={"k2": STANDIN}, instances={"Xdut": knobs} if knobs else None,
                    params=params, replace=FINE if fine else None)


# the stand-in's charge lands on 1 pF, so 1 fC reads as 1 mV. the bench takes the kick at the
# connection off the offset, which is then the difference that the capacitors must hold before
# cmp. the largest delay is that of rising hsr in the first case and of falling hsr in the second
@pytest.mark.parametrize("knobs", [
    {"offset_low": 0.08, "offset_high": -0.12, "kick_low": 0.05, "kick_high": 0.12, "rise_delay": 3, "fall_delay": 1},
    {"offset_low": -0.06, "offset_high": 0.1, "kick_low": 0.12, "kick_high": 0.05, "rise_delay": 1, "fall_delay": 3},
], ids=["rise_and_high_kick_larger", "fall_and_low_kick_larger"])
def test_bench_reads_the_standin(tmp_path, knobs):
    figures, log = run_bench(tmp_path, idd="21u", idd_cmp="6u", pd_leak="7p",
                             **{name: f"{value}m" if "offset" in name else f"{value}f" if "kick" in name
                                else f"{value}n" for name, value in knobs.items()})
    assert figures["offset_mv"] == pytest.approx([knobs["offset_high"] - knobs["kick_high"]], abs=1e-3), log
    assert figures["offset_low_mv"] == pytest.approx([knobs["offset_low"] - knobs["kick_low"]], abs=1e-3), log

    # c2 of the stand-in takes the decision at the end of the latch edge, 0.25 ns after its middle
    delay = max(knobs["rise_delay"], knobs["fall_delay"]) + 0.25
    assert figures["latch_ns"] == pytest.approx([delay], abs=0.01), log
    kick = max(knobs["kick_low"], knobs["kick_high"])
    assert figures["kickback_mv"] == pytest.approx([kick], rel=0.005), log
    assert figures["kickback_ns"] == pytest.approx([kick / 6.7], rel=0.005), log

    # latch is low for 50 ns of each 500 ns slot, and ik2 adds 10 uA
    assert figures["idd_ua"] == pytest.approx([21 + 0.1 * 6 + 10], abs=0.01), log
    assert figures["decision_ok"] == [1, 1, 1, 1], log
    assert figures["pd_na"] == pytest.approx([0.007], rel=1e-3), log
    assert figures["pd_hsr_v"] == pytest.approx([0], abs=1e-6), log
    assert len(figures["cpu_s"]) == 1, log


def test_mismatch_runs_stop_after_the_offset(tmp_path):
    figures, log = run_bench(tmp_path, params={"decisions": 0}, offset_high="0.2m", offset_low="-0.3m")
    assert set(figures) == {"offset_mv", "cpu_s"}, log
    assert figures["offset_mv"] == pytest.approx([0.2], abs=2e-4), log


# the stand-in's memory moves its offset towards the last decision, which the small inputs of 0.3
# mV right after 100 mV of the other sign must outweigh
@pytest.mark.parametrize("memory, ok", [("0.29m", 1), ("0.31m", 0)])
def test_decision_at_its_limit(tmp_path, memory, ok):
    figures, log = run_bench(tmp_path, memory=memory)
    assert figures["decision_ok"] == [ok] * 4, log
    assert spec_row("k2_decision")["min"] == 1


# hsr is read 50 ns after latch, so a slower hsr also fails the decisions that it changes: the
# stand-in is slow on rising hsr (slots 4 and 8) and quick on falling hsr (slots 6 and 10)
@pytest.mark.parametrize("delay, ok", [(49.5, [1, 1, 1, 1]), (50.5, [0, 1, 0, 1])])
def test_latch_delay_at_its_limit(tmp_path, delay, ok):
    figures, log = run_bench(tmp_path, rise_delay=f"{delay - 0.25}n")
    if all(ok):
        assert figures["latch_ns"] == pytest.approx([delay], abs=0.1), log
        assert figures["latch_ns"][0] <= spec_row("k2_latch_delay")["max"]
    else:
        assert "latch_ns" not in figures, log
        assert "k2: hsr does not change within 50 ns of latch in slot 4" in log, log
    assert figures["decision_ok"] == ok, log


@pytest.mark.parametrize("idd, ok", [("39.3u", True), ("39.5u", False)])
def test_current_at_its_limit(tmp_path, idd, ok):
    figures, log = run_bench(tmp_path, idd=idd, idd_cmp="6u")
    assert (figures["idd_ua"][0] <= spec_row("k2_current")["max"]) == ok, log


@pytest.mark.parametrize("level, ok", [(0.09, True), (0.11, False)])
def test_powerdown_hsr_at_its_limit(tmp_path, level, ok):
    figures, log = run_bench(tmp_path, pd_hsr=level)
    assert figures["pd_hsr_v"] == pytest.approx([level], abs=1e-6), log
    assert (figures["pd_hsr_v"][0] <= spec_row("k2_powerdown_hsr")["max"]) == ok


# hsr that az disturbs, that changes before latch or that never changes fails every decision
@pytest.mark.parametrize("knobs", [{"az_glitch": 1}, {"transparent": 1}, {"dead": 1}],
                         ids=["az_glitch", "changes_before_latch", "stuck"])
def test_disturbed_hsr_fails_the_decisions(tmp_path, knobs):
    figures, log = run_bench(tmp_path, **knobs)
    assert figures["decision_ok"] == [0] * 4, log
    if "az_glitch" not in knobs:
        assert "latch_ns" not in figures, log


@pytest.mark.parametrize("knobs, params, message", [
    ({"stop_at": "3u"}, None, "k2: the transient stopped at"),
    ({"stop_at": "800n"}, {"decisions": 0}, "k2: the transient stopped at"),
    ({"amp_stuck": 1}, None, "k2: the output stage does not cross once on the ramp up of slot 1"),
    ({"amp_stuck": 1}, {"decisions": 0}, "k2: the output stage does not cross once on the ramp down of slot 1"),
], ids=["transient_stopped", "mismatch_run_stopped", "no_crossing", "no_crossing_mismatch_run"])
def test_broken_runs_print_no_figure(tmp_path, knobs, params, message):
    figures, log = run_bench(tmp_path, fine=False, params=params, **knobs)
    assert set(figures) <= {"cpu_s"}, log
    assert message in log, log


def test_missing_cell_prints_no_figure(tmp_path):
    figures, log = run_deck(tmp_path, "k2.sp", cells={"k2": tmp_path / "missing.spice"})
    assert set(figures) <= {"cpu_s"}, log


# the decks of tests/cases/k2, on the stand-in or on the cell

def run_case(folder, name, cell=None, seed=None, knobs=None, replace=None, params=None):
    """Runs a deck of tests/cases/k2 on the stand-in, or with cell="netlist" on netlist/k2.spice at tt
    (with the kit's mismatch and seed when one is given)."""
    assert shutil.which("ngspice"), "ngspice is not installed"
    path = ROOT / "benches" / name if name == "k2.sp" else CASES / name
    text = path.read_text()
    for old, new in (replace or {}).items():
        assert text.count(old) == 1, f"{name} does not hold {old!r} exactly once"
        text = text.replace(old, new)
    if cell is None:
        text = re.sub(r"(?m)^\.lib .*\n", "", text)
        text = text.replace(".include ../netlist/k2.spice", f".include {STANDIN}")
    else:
        variant = "_mismatch" if seed else ""
        for library, section in (("cornerMOShv", "mos_tt"), ("cornerRES", "res_typ"), ("cornerCAP", "cap_typ")):
            text = text.replace(f".lib {library}.lib {section}\n",
                                f".lib {KIT / 'models' / (library + '.lib')} {section}{variant}\n")
        text = text.replace(".include ../netlist/k2.spice", f".include {NETLIST}")
        (folder / ".spiceinit").write_text("".join(
            f"osdi {KIT / 'osdi' / osdi}\n" for osdi in ("psp103.osdi", "r3_cmc.osdi")))
    if knobs:
        extra = " ".join(f"{key}={value}" for key, value in knobs.items())
        text, count = re.subn(r"(?m)^(Xdut .*)$", rf"\1 {extra}", text)
        assert count == 1
    tail = "".join(f".param {key}={value}\n" for key, value in (params or {}).items())
    if seed:
        tail += f".option seed={seed}\n"
    text, count = re.subn(r"(?m)^\.end\s*\Z", tail + ".end\n", text)
    assert count == 1
    deck = folder / name
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                            timeout=120, env=dict(os.environ, PDK="ihp-sg13g2"))
    return read_figures(result.stdout), result.stdout + result.stderr


def test_decision_sense_on_the_standin(tmp_path):
    figures, log = run_case(tmp_path, "sense.sp")
    assert figures["hsr_below_v"][0] > 0.9 * VDD, log
    assert figures["hsr_above_v"][0] < 0.1 * VDD, log


def test_decision_sense_of_the_cell(tmp_path):
    figures, log = run_case(tmp_path, "sense.sp", cell="netlist")
    assert figures["hsr_below_v"][0] > 0.9 * VDD, log
    assert figures["hsr_above_v"][0] < 0.1 * VDD, log


def test_sense_deck_reads_a_stuck_hsr_as_wrong(tmp_path):
    figures, log = run_case(tmp_path, "sense.sp", knobs={"dead": 1})
    assert figures["hsr_below_v"][0] < 0.1 * VDD, log


# second measurement: bisection on the decisions, each after a decision on -100 mV as in the
# bench. the stand-in's kick and memory act on both alike
def test_bisection_agrees_with_the_bench(tmp_path):
    knobs = {"offset_low": "0.07m", "offset_high": "-0.11m", "kick_low": "0.03f", "kick_high": "0.05f",
             "memory": "0.02m"}
    fine = {"tran 0.1n 860n 0 2n": "tran 0.1n 860n 0 0.2n"}
    bisected, log = run_case(tmp_path, "bisect.sp", knobs=knobs, replace=fine)
    (tmp_path / "bench").mkdir()
    figures, bench_log = run_bench(tmp_path / "bench", **knobs)
    assert bisected["offset_mv"] == pytest.approx([-0.11 + 0.02 - 0.05], abs=2e-3), log
    assert bisected["offset_low_mv"] == pytest.approx([0.07 + 0.02 - 0.03], abs=2e-3), log
    assert bisected["offset_mv"] == pytest.approx(figures["offset_mv"], abs=2e-3), bench_log
    assert bisected["offset_low_mv"] == pytest.approx(figures["offset_low_mv"], abs=2e-3), bench_log


def test_bisection_without_a_trip_prints_nothing(tmp_path):
    figures, log = run_case(tmp_path, "bisect.sp", knobs={"dead": 1})
    assert not figures, log
    assert "bisect: no trip within +-2 mV at a common mode of 1.7 V" in log, log


# the check of the fault k2_autozero_open: one mismatch sample of the cell at tt must trip within
# 1 mV, about ten times the sigma of the healthy cell. without auto-zero the raw offsets of the
# stages leave the ramp of +-2 mV without a crossing

BOUND_MV = 1.0


def held_offset(figures, log):
    assert figures.get("offset_mv"), f"no offset: K2 did not trip within the ramp\n{log}"
    offset = figures["offset_mv"][0]
    assert abs(offset) <= BOUND_MV, f"offset {offset} mV is beyond {BOUND_MV} mV\n{log}"
    return offset


def test_autozero_holds_the_offset(tmp_path):
    figures, log = run_case(tmp_path, "k2.sp", cell="netlist", seed=4001, params={"decisions": 0})
    held_offset(figures, log)


@pytest.mark.parametrize("knobs, ok", [
    ({"offset_high": "0.99m"}, True),
    ({"offset_high": "-0.99m"}, True),
    ({"offset_high": "1.01m"}, False),
    ({"offset_high": "-1.01m"}, False),
    ({"amp_stuck": 1}, False),
], ids=["inside", "inside_negative", "beyond", "beyond_negative", "no_crossing"])
def test_offset_check_at_its_bound(tmp_path, knobs, ok):
    figures, log = run_bench(tmp_path, fine=False, params={"decisions": 0}, **knobs)
    if ok:
        held_offset(figures, log)
    else:
        with pytest.raises(AssertionError):
            held_offset(figures, log)
