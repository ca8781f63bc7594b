import subprocess
import sys

import pytest

from conftest import DELETE, ROOT
from sizer.__main__ import main

TEMPLATE = ROOT / "sizer" / "templates" / "k1.spice.j2"
CASES = ROOT / "tests" / "cases" / "sizes"


def render(sizes, out, capsys):
    status = main(["netlist", "--sizes", str(sizes), "--template", str(TEMPLATE), "--out", str(out)])
    return status, capsys.readouterr().err


# good input

def test_renders_device_lines(write_sizes, tmp_path, capsys):
    sizes = write_sizes({
        "bias.ibias": 12.5,
        "mos.m1": {"w": 10, "l": 4, "ng": 1, "m": 2},
        "mos.m4": {"w": 4.2, "l": 2, "ng": 2, "m": 1},
        "res.rc": {"w": 0.5, "l": 24, "b": 1},
        "tap.lower": {"w": 40, "l": 0.8},
    })
    out = tmp_path / "k1.spice"
    status, err = render(sizes, out, capsys)
    assert status == 0, err

    lines = out.read_text().splitlines()
    assert "XM1 x1 inp t1 sub sg13_hv_nmos w=10u l=4u ng=1 m=2" in lines
    assert "XM4 t0 vbn vss sub sg13_hv_nmos w=4.2u l=2u ng=2 m=1" in lines
    assert "XRC ibias vbn sub rppd w=0.5u l=24u b=1" in lines
    assert "XLOWER vss sub ptap1 w=40u l=0.8u" in lines
    assert "XWELL vdd nwell ntap1 w=33.66u l=1u" in lines
    assert lines[-1] == ".ends"

    subckt = lines.index(".subckt k1 inp inn flip out ibias pd vdd vss")
    header = lines[:subckt]
    assert header and all(line.startswith("*") for line in header)
    assert any("do not edit" in line for line in header)
    assert any("python -m sizer netlist" in line for line in header)
    assert any("12.5 uA" in line for line in header)


def test_output_is_repeatable(write_sizes, tmp_path, capsys):
    sizes = write_sizes()
    out = tmp_path / "k1.spice"
    assert render(sizes, out, capsys)[0] == 0
    first = out.read_bytes()
    assert render(sizes, out, capsys)[0] == 0
    assert out.read_bytes() == first


def test_command_line_defaults(tmp_path):
    out = tmp_path / "k1.spice"
    result = subprocess.run(
        [sys.executable, "-m", "sizer", "netlist", "--out", str(out)],
        cwd=ROOT, capture_output=True, text=True,
    )
    assert result.returncode == 0, result.stderr
    assert "* sizes: design/sizes.toml" in out.read_text().splitlines()


# limits, both sides

@pytest.mark.parametrize("changes, line", [
    ({"mos.ms1.l": 0.45}, "XMS1 x2 flipb os sub sg13_hv_nmos w=1u l=0.45u ng=1 m=1"),
    ({"mos.m4.w": 0.6, "mos.m4.ng": 2}, "XM4 t0 vbn vss sub sg13_hv_nmos w=0.6u l=2u ng=2 m=1"),
    ({"res.rc.w": 0.5}, "XRC ibias vbn sub rppd w=0.5u l=24u b=1"),
    ({"res.rc.b": 0}, "XRC ibias vbn sub rppd w=0.5u l=24u b=0"),
    ({"tap.upper.w": 0.78}, "XUPPER vss sub ptap1 w=0.78u l=0.78u"),
    ({"tap.well.l": 0.78}, "XWELL vdd nwell ntap1 w=33.66u l=0.78u"),
])
def test_accepts_sizes_at_the_limit(write_sizes, tmp_path, capsys, changes, line):
    out = tmp_path / "k1.spice"
    status, err = render(write_sizes(changes), out, capsys)
    assert status == 0, err
    assert line in out.read_text().splitlines()


# refusals

@pytest.mark.parametrize("changes, message", [
    ({"mos.m1.l": DELETE}, "mos.m1.l: missing size"),
    ({"mos.m1": DELETE}, "mos.m1: missing device table"),
    ({"bias": DELETE}, "bias: missing table"),
    ({"mos.m1.w": "10u"}, "mos.m1.w: width must be a number"),
    ({"mos.m1.l": 0}, "mos.m1.l: length must be positive"),
    ({"mos.m1.w": -10}, "mos.m1.w: width must be positive"),
    ({"bias.ibias": -10.0}, "bias.ibias: current must be positive"),
    ({"bias.ibias": 0.0}, "bias.ibias: current must be positive"),
    ({"mos.m1.ng": 1.5}, "mos.m1.ng: finger count must be an integer"),
    ({"mos.m1.m": 0}, "mos.m1.m: multiplier must be positive"),
    ({"res.rc.b": -1}, "res.rc.b: bend count must be zero or more"),
    ({"res.rc.b": 1.5}, "res.rc.b: bend count must be an integer"),
    ({"mos.m1.wf": 10}, "mos.m1.wf: unknown key"),
    ({"bias.vbias": 1.0}, "bias.vbias: unknown key"),
    ({"mos.m99": {"w": 1, "l": 1, "ng": 1, "m": 1}}, "mos.m99: unknown table"),
    ({"cap.c1.w": 1}, "cap: unknown table"),
    ({"mos.ms1.l": 0.449}, "mos.ms1.l: 0.449 um is below the sg13_hv minimum length"),
    ({"mos.m4.w": 0.59, "mos.m4.ng": 2}, "mos.m4.w: finger width w/ng = 0.295 um is below"),
    ({"res.rc.w": 0.499}, "res.rc.w: 0.499 um is below the rppd minimum width"),
    ({"tap.ring.l": DELETE}, "tap.ring.l: missing size"),
    ({"tap.well": DELETE}, "tap.well: missing device table"),
    ({"tap": DELETE}, "tap: missing table"),
    ({"tap.ring.w": "97u"}, "tap.ring.w: width must be a number"),
    ({"tap.ring.w": True}, "tap.ring.w: width must be a number"),
    ({"tap.lower.l": 0}, "tap.lower.l: length must be positive"),
    ({"tap.upper.w": -27.7}, "tap.upper.w: width must be positive"),
    ({"tap.ring.b": 1}, "tap.ring.b: unknown key (allowed: w, l)"),
    ({"tap.edge": {"w": 1, "l": 1}}, "tap.edge: unknown table"),
    ({"tap.upper.w": 0.779}, "tap.upper.w: 0.779 um is below the ptap1 and ntap1 minimum of 0.78 um"),
    ({"tap.well.l": 0.779}, "tap.well.l: 0.779 um is below the ptap1 and ntap1 minimum of 0.78 um"),
])
def test_refuses_bad_sizes(write_sizes, tmp_path, capsys, changes, message):
    out = tmp_path / "k1.spice"
    status, err = render(write_sizes(changes), out, capsys)
    assert status != 0
    assert message in err
    assert not out.exists()


def test_refuses_garbled_toml(tmp_path, capsys):
    out = tmp_path / "k1.spice"
    status, err = render(CASES / "garbled.toml", out, capsys)
    assert status != 0
    assert "not valid TOML" in err
    assert not out.exists()


def test_refuses_missing_sizes_file(tmp_path, capsys):
    out = tmp_path / "k1.spice"
    status, err = render(tmp_path / "absent.toml", out, capsys)
    assert status != 0
    assert "no such sizes file" in err
    assert not out.exists()


def test_refusal_keeps_the_old_netlist(write_sizes, tmp_path, capsys):
    out = tmp_path / "k1.spice"
    out.write_text("* previous netlist\n")
    status, _ = render(write_sizes({"mos.m1.l": 0}), out, capsys)
    assert status != 0
    assert out.read_text() == "* previous netlist\n"
