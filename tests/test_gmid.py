import argparse
import importlib.util
import math
import os
import re
from pathlib import Path

import numpy as np
import pytest
from conftest import run_k1

from sizer import gmid

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "gmid"
LIMITS = ROOT / "signoff" / "detector.limits.toml"

# load by path under its own name, since other case folders may hold a make_cases.py too
spec = importlib.util.spec_from_file_location("gmid_cases", CASES / "make_cases.py")
make_cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_cases)

CASE_CORNER = {"name": "case", "process": "tt", "vdd": 3.0, "temp": 27.0}


def command(tmp_path, *options):
    return gmid.main(["--limits", str(LIMITS), "--out", str(tmp_path / "gmid"), *options])


def fake_ngspice(folder, script):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "ngspice"
    path.write_text("#!/bin/sh\n" + script + "\n")
    path.chmod(0o755)
    return folder


@pytest.fixture(scope="module")
def tt_tables(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gmid")
    corners = [corner for corner in gmid.read_corners(LIMITS) if corner["name"] == "tt"]
    paths = gmid.sweep(corners, ["nmos", "pmos"], folder, 2)
    assert sorted(path.name for path in paths) == ["nmos_tt.csv", "pmos_tt.csv"]
    return folder


# failures of the command

def test_missing_ngspice_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    assert command(tmp_path, "--corner", "tt") == 1
    error = capsys.readouterr().err
    assert "ngspice not found on PATH" in error
    assert "nmos tt" in error and "pmos tt" in error


@pytest.mark.parametrize("script, message", [
    ("echo 'Error: no such vector'\nexit 0", "ngspice reported 'Error: no such vector'"),
    ("echo 'doAnalyses: simulation(s) aborted'\nexit 0", "ngspice reported"),
    ("exit 3", "ngspice exited with status 3"),
    ("exit 0", "ngspice wrote no sweep output"),
])
def test_failed_ngspice_run_fails(tmp_path, monkeypatch, capsys, script, message):
    bin_folder = fake_ngspice(tmp_path / "bin", script)
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    assert command(tmp_path, "--corner", "ss_hot", "--device", "pmos") == 1
    error = capsys.readouterr().err
    assert f"pmos ss_hot: {message}" in error
    assert not (tmp_path / "gmid" / "pmos_ss_hot.csv").exists()


def test_hung_ngspice_fails(tmp_path, monkeypatch, capsys):
    bin_folder = fake_ngspice(tmp_path / "bin", "exec sleep 30")
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setattr(gmid, "TIMEOUT_S", 1)
    assert command(tmp_path, "--corner", "tt", "--device", "nmos") == 1
    assert "nmos tt: ngspice still running after 1 s" in capsys.readouterr().err


def test_unknown_corner_fails(tmp_path, capsys):
    assert command(tmp_path, "--corner", "tt", "--corner", "nokit") == 1
    error = capsys.readouterr().err
    assert "unknown corner nokit" in error
    assert not (tmp_path / "gmid").exists()


def test_no_jobs_fails(tmp_path, capsys):
    assert command(tmp_path, "--corner", "tt", "-j", "0") == 1
    assert "at least one job" in capsys.readouterr().err


@pytest.mark.parametrize("case, message", [
    ("limits_no_corner.toml", "no [[corner]] tables"),
    ("limits_no_vdd.toml", "corner ss_hot: no vdd"),
    ("limits_nokit.toml", "corner odd: process 'nokit' has no section mos_nokit"),
])
def test_bad_limits_file_fails(tmp_path, capsys, case, message):
    with pytest.raises(gmid.GmidError, match=re.escape(message)):
        gmid.read_corners(CASES / case)
    assert gmid.main(["--limits", str(CASES / case), "--out", str(tmp_path / "gmid")]) == 1
    assert message in capsys.readouterr().err


def test_subcommand_takes_the_options(tmp_path):
    parser = argparse.ArgumentParser(prog="python -m sizer")
    gmid.add_parser(parser.add_subparsers(dest="command", required=True))
    args = parser.parse_args(["gmid", "--corner", "tt", "--corner", "fs", "--device", "pmos", "-j", "3"])
    assert (args.corner, args.device, args.jobs, args.plot) == (["tt", "fs"], "pmos", 3, False)
    assert (args.out, args.limits) == ("build/gmid", "signoff/detector.limits.toml")
    assert args.run is gmid.run


def test_limits_file_gives_every_corner():
    corners = gmid.read_corners(LIMITS)
    assert [corner["name"] for corner in corners] == ["tt", "ss_hot", "ff_cold", "ss_cold", "ff_hot", "sf", "fs"]
    assert corners[0] == {"name": "tt", "process": "tt", "vdd": 3.3, "temp": 27.0, "res": "typ", "cap": "typ"}
    assert (corners[1]["res"], corners[1]["cap"]) == ("wcs", "wcs")
    assert (corners[2]["res"], corners[2]["cap"]) == ("bcs", "bcs")


# sweep output

def case_plan():
    return gmid.Plan("nmos", CASE_CORNER, lengths=(1.0, 4.0), step=1.5, widths=(10.0,), vds_values=(0.3, 1.5))


def test_sweep_output_parses():
    columns = gmid.parse_sweep(CASES / "sweep_good.txt", case_plan())
    assert list(columns["vgs"]) == [0.0, 1.5, 3.0]
    assert columns["@n.xm4.nsg13_hv_nmos[ids]"][2] == 2.4e-4
    rows = gmid.table_rows(case_plan(), columns)
    assert len(rows) == 12
    assert rows[-1] == pytest.approx((10.0, 4.0, 1.5, 3.0, 2.4e-4, 2.4e-5, 1.6e-4, 5e-7, 1.6 / 2.4, 320.0, 0.56))


@pytest.mark.parametrize("case, message", [
    ("sweep_bad_number.txt", "line 3: '5.0e-O4' is not a number"),
    ("sweep_short_row.txt", "line 3 has 16 columns, the header 17"),
    ("sweep_few_points.txt", "truncated, 2 sweep points where the sweep gives 3"),
    ("sweep_missing_vds.txt", "truncated, no vectors for W 10 um L 4 um Vds 1.5 V"),
])
def test_garbled_or_truncated_sweep_output_fails(case, message):
    with pytest.raises(gmid.GmidError, match=re.escape(message)) as error:
        gmid.parse_sweep(CASES / case, case_plan())
    assert str(error.value).startswith("nmos case: ")


# tables

def test_missing_table_fails(tmp_path):
    with pytest.raises(gmid.GmidError, match="nmos tt: .*no such table"):
        gmid.load_table(tmp_path, "nmos", "tt")


@pytest.mark.parametrize("changes, message", [
    ({"drop_rows": 1}, "truncated, W 10 um L 4 um Vds 1.5 V has 6 of 7 points"),
    ({"drop_rows": 7}, "truncated, W 10 um L 4 um Vds 1.5 V has 0 of 7 points"),
    ({"replace": (",0.3,1,", ",0.3,x,")}, "is not a number"),
    ({"replace": ("\n10,1,0.3,0,", "\n10,1,0.3,0,1,")}, "has 12 columns, the header 11"),
    ({"replace": (",0.3,0.5,", ",0.3,0.55,")}, "Vgs 0.55 V is not on the sweep grid"),
    ({"replace": ("\n10,4,1.5,", "\n10,8,1.5,")}, "W 10 um L 8 um Vds 1.5 V is not in the sweep settings"),
    ({"replace": ("widths_um=10", "widths_um=ten")}, "garbles a sweep setting"),
    ({"replace": ("step_v=0.5", "step_v=half")}, "garbles a sweep setting"),
])
def test_garbled_or_truncated_table_fails(tmp_path, changes, message):
    folder = make_cases.write_table(tmp_path, **changes)
    with pytest.raises(gmid.GmidError, match=re.escape(message)):
        gmid.load_table(folder, "nmos", "known")


def test_table_reports_its_settings(tmp_path):
    table = gmid.load_table(make_cases.write_table(tmp_path), "nmos", "known")
    assert (table.device, table.corner, table.vdd) == ("nmos", "known", 3.0)
    assert table.lengths == (1.0, 4.0)
    assert table.vds_values == (0.3, 1.5)


def test_lookup_between_lengths_is_linear_in_log_length(tmp_path):
    table = gmid.load_table(make_cases.write_table(tmp_path), "nmos", "known")
    values = table.lookup(2.0, 0.3, vgs_v=1.0)
    assert values["gm_id"] == pytest.approx(make_cases.gm_id(2.0, 0.3, 1.0), rel=1e-12)
    assert values["vth_v"] == pytest.approx(0.65, rel=1e-12)
    assert values["gm_gds"] == pytest.approx(25.0, rel=1e-12)
    assert values["id_w_a_um"] == pytest.approx(5e-8 * 2 ** 0.1, rel=1e-9)


def test_lookup_between_drain_voltages_is_linear_in_vds(tmp_path):
    table = gmid.load_table(make_cases.write_table(tmp_path), "nmos", "known")
    values = table.lookup(4.0, 0.9, vgs_v=0.75)
    assert values["gm_id"] == pytest.approx(make_cases.gm_id(4.0, 0.9, 0.75), rel=1e-12)
    assert values["vth_v"] == pytest.approx(make_cases.vth(4.0, 0.9, 0.75), rel=1e-12)
    assert values["id_w_a_um"] == pytest.approx(make_cases.id_w(4.0, 0.9, 0.75), rel=1e-9)


def test_lookup_between_widths_is_linear_in_inverse_width(tmp_path):
    table = gmid.load_table(make_cases.write_table(tmp_path, widths=(0.5, 10.0)), "nmos", "known")
    values = table.lookup(1.0, 0.3, w_um=2.0, vgs_v=1.0)
    assert values["gm_id"] == pytest.approx(make_cases.gm_id(1.0, 0.3, 1.0, 2.0), rel=1e-12)
    assert values["id_w_a_um"] == pytest.approx(make_cases.id_w(1.0, 0.3, 1.0, 2.0), rel=1e-9)
    assert table.lookup(1.0, 0.3, w_um=0.5, vgs_v=1.0)["id_w_a_um"] == pytest.approx(
        make_cases.id_w(1.0, 0.3, 1.0, 0.5), rel=1e-9)


def test_wider_finger_takes_the_widest_table(tmp_path):
    table = gmid.load_table(make_cases.write_table(tmp_path, widths=(0.5, 10.0)), "nmos", "known")
    wide = table.lookup(1.0, 0.3, w_um=10.0, vgs_v=1.0)
    assert table.lookup(1.0, 0.3, w_um=40.0, vgs_v=1.0) == wide
    assert table.lookup(1.0, 0.3, vgs_v=1.0) == wide


def test_finger_below_the_narrowest_table_fails(tmp_path):
    table = gmid.load_table(make_cases.write_table(tmp_path, widths=(0.5, 10.0)), "nmos", "known")
    table.lookup(1.0, 0.3, w_um=0.5, vgs_v=1.0)
    with pytest.raises(gmid.GmidError, match="W 0.499 um is outside the table's 0.5 to 10 um"):
        table.lookup(1.0, 0.3, w_um=0.499, vgs_v=1.0)


def test_lookup_by_current_density_returns_the_same_vgs(tmp_path):
    table = gmid.load_table(make_cases.write_table(tmp_path), "nmos", "known")
    forward = table.lookup(2.5, 1.1, vgs_v=1.23)
    back = table.lookup(2.5, 1.1, id_w=forward["id_w_a_um"])
    assert back["vgs_v"] == pytest.approx(1.23, rel=1e-9)
    assert back["gm_id"] == pytest.approx(forward["gm_id"], rel=1e-9)


@pytest.mark.parametrize("length, vds, vgs", [
    (0.999, 0.3, 1.0), (4.001, 0.3, 1.0), (2.0, 0.299, 1.0), (2.0, 1.501, 1.0), (2.0, 0.3, -0.001), (2.0, 0.3, 3.001),
])
def test_lookup_just_outside_the_table_fails(tmp_path, length, vds, vgs):
    table = gmid.load_table(make_cases.write_table(tmp_path), "nmos", "known")
    table.lookup(min(max(length, 1.0), 4.0), min(max(vds, 0.3), 1.5), vgs_v=min(max(vgs, 0.0), 3.0))
    with pytest.raises(gmid.GmidError, match="outside the table"):
        table.lookup(length, vds, vgs_v=vgs)


@pytest.mark.parametrize("changes", [{}, {"leakage": True}, {"droop": True}, {"leakage": True, "droop": True}])
def test_lookup_by_current_density_keeps_to_the_rising_part(tmp_path, changes):
    table = gmid.load_table(make_cases.write_table(tmp_path, **changes), "nmos", "known")
    start = 0.5 if changes.get("leakage") else 0.0
    top = 2.5 if changes.get("droop") else 3.0
    low = make_cases.id_w(1.0, 0.3, start)
    high = make_cases.id_w(1.0, 0.3, top)
    assert table.lookup(1.0, 0.3, id_w=low)["vgs_v"] == pytest.approx(start, abs=1e-9)
    assert table.lookup(1.0, 0.3, id_w=high)["vgs_v"] == pytest.approx(top, abs=1e-9)
    with pytest.raises(gmid.GmidError, match="outside the table"):
        table.lookup(1.0, 0.3, id_w=low * 0.99)
    with pytest.raises(gmid.GmidError, match="outside the table"):
        table.lookup(1.0, 0.3, id_w=high * 1.01)


def test_lookup_takes_exactly_one_of_vgs_and_current_density(tmp_path):
    table = gmid.load_table(make_cases.write_table(tmp_path), "nmos", "known")
    with pytest.raises(gmid.GmidError, match="exactly one"):
        table.lookup(1.0, 0.3)
    with pytest.raises(gmid.GmidError, match="exactly one"):
        table.lookup(1.0, 0.3, vgs_v=1.0, id_w=1e-7)


# tables of the kit

def test_sweep_writes_complete_tables(tt_tables):
    lines = (tt_tables / "nmos_tt.csv").read_text().splitlines()
    assert lines[0].startswith("# generated file, do not edit: python -m sizer gmid --corner tt --device nmos")
    assert "process=tt vdd=3.3 temp=27 widths_um=0.5,2,10 ng=1" in lines[0]
    assert lines[1] == ",".join(gmid.COLUMNS)
    assert len(lines) == 2 + 3 * 6 * 3 * 331
    table = gmid.load_table(tt_tables, "nmos", "tt")
    assert table.widths == (0.5, 2.0, 10.0)
    assert table.lengths == (0.45, 0.6, 1.0, 2.0, 4.0, 8.0)
    assert table.vds_values == (0.3, 1.65, 3.0)
    assert (tt_tables / "run" / "nmos_tt" / ".spiceinit").exists()


# the model's gm/ID still rises a little with current density in weak inversion (at L 0.45 um
# from 27.99 to 28.08 1/V between 1 and 10 nA/um at tt), so the fall is checked from 10 nA/um up
def test_nmos_gm_id_in_weak_inversion(tt_tables):
    table = gmid.load_table(tt_tables, "nmos", "tt")
    for length in table.lengths:
        weak = table.lookup(length, 1.65, id_w=1e-9)["gm_id"]
        assert 20 <= weak <= 35, (length, weak)
        values = [table.lookup(length, 1.65, id_w=density)["gm_id"] for density in (1e-8, 1e-7, 1e-6, 1e-5)]
        assert all(later < earlier for earlier, later in zip(values, values[1:])), (length, values)


def test_pmos_table_holds_magnitudes(tt_tables):
    text = (tt_tables / "pmos_tt.csv").read_text().splitlines()[2:]
    values = np.array([[float(field) for field in line.split(",")] for line in text])
    assert np.all(values[:, 4:] > 0)
    assert np.all(values[:, 3] >= 0)


@pytest.mark.parametrize("device", ["nmos", "pmos"])
def test_threshold_at_4um_is_plausible(tt_tables, device):
    table = gmid.load_table(tt_tables, device, "tt")
    for vds in table.vds_values:
        assert 0.3 <= table.lookup(4.0, vds, vgs_v=1.0)["vth_v"] <= 1.2


@pytest.mark.parametrize("device", ["nmos", "pmos"])
@pytest.mark.parametrize("gm_id", [8.0, 15.0])
def test_gain_grows_with_length(tt_tables, device, gm_id):
    table = gmid.load_table(tt_tables, device, "tt")

    # gm/ID falls with current density above weak inversion, so bisect the density
    def at(length):
        low, high = 1e-9, 1e-4
        for _ in range(60):
            middle = math.sqrt(low * high)
            if table.lookup(length, 1.65, id_w=middle)["gm_id"] > gm_id:
                low = middle
            else:
                high = middle
        values = table.lookup(length, 1.65, id_w=low)
        assert values["gm_id"] == pytest.approx(gm_id, rel=1e-3)
        return values["gm_gds"]

    assert at(8.0) > 2 * at(0.45)


def test_plot_writes_two_pictures(tt_tables, capsys):
    status = gmid.main(["--limits", str(LIMITS), "--out", str(tt_tables), "--corner", "tt", "--plot"])
    assert status == 0
    output = capsys.readouterr().out
    assert re.search(r"^sizer gmid: 2 tables in \S+, 2 kept without sweeping, [\d.]+ s wall, [\d.]+ s CPU$",
                     output, re.M), output
    for device in ("nmos", "pmos"):
        picture = tt_tables / f"gmid_{device}.png"
        assert picture.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        assert picture.stat().st_size > 10000


# second simulation: XM1 of the K1 schematic at its trip point

XM1 = re.compile(r"^@n\.xdut\.(xm\d)\.nsg13_hv_nmos\[(\w+)\] = (\S+)$", re.M)


def k1_operating_point(folder):
    probes = " ".join(f"@n.xdut.xm1.nsg13_hv_nmos[{name}]" for name in ("vgs", "vds", "ids", "gm", "vth"))
    control = f"op\nprint {probes}\nprint @n.xdut.xm2.nsg13_hv_nmos[ids] @n.xdut.xm3.nsg13_hv_nmos[ids]"
    log = run_k1(folder, {"process": "tt", "temp": 27, "vdd": 3.3}, control, vinp=1.6 + 0.0467)
    values = {}
    for device, name, value in XM1.findall(log):
        values.setdefault(device, {})[name] = float(value)
    return values, log


def test_tables_match_k1_input_pair(tt_tables, tmp_path):
    values, log = k1_operating_point(tmp_path)
    assert {"xm1", "xm2", "xm3"} <= set(values), log
    xm1 = values["xm1"]

    # ngspice reports ids of an m=2 instance for both units: the pair adds up to the tail
    assert xm1["ids"] + values["xm2"]["ids"] == pytest.approx(values["xm3"]["ids"], rel=0.01)
    gm_id = xm1["gm"] / xm1["ids"]
    id_w = xm1["ids"] / (2 * 10.0)

    table = gmid.load_table(tt_tables, "nmos", "tt")
    vds = xm1["vds"]

    at_vgs = table.lookup(4.0, vds, vgs_v=xm1["vgs"])

    # equal overdrive: the table's own threshold moves a little with Vgs, so bisect
    overdrive = xm1["vgs"] - xm1["vth"]
    low, high = 0.0, table.vdd
    for _ in range(60):
        middle = (low + high) / 2
        if middle - table.lookup(4.0, vds, vgs_v=middle)["vth_v"] < overdrive:
            low = middle
        else:
            high = middle
    at_overdrive = table.lookup(4.0, vds, vgs_v=low)

    at_density = table.lookup(4.0, vds, id_w=id_w)

    figures = (f"XM1 gm/ID {gm_id:.3f} 1/V, ID/W {id_w:.4g} A/um; "
               f"at Vgs {at_vgs['gm_id']:.3f} 1/V, {at_vgs['id_w_a_um']:.4g} A/um; "
               f"at overdrive {at_overdrive['gm_id']:.3f} 1/V, {at_overdrive['id_w_a_um']:.4g} A/um; "
               f"at ID/W {at_density['gm_id']:.3f} 1/V")
    print(figures)
    assert at_overdrive["gm_id"] == pytest.approx(gm_id, rel=0.05), figures
    assert at_overdrive["id_w_a_um"] == pytest.approx(id_w, rel=0.05), figures
    assert at_density["gm_id"] == pytest.approx(gm_id, rel=0.05), figures
