import json
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from sizer import equations  # noqa: E402

DELETE = object()
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"


def run_k1(folder, corner, control, vinp=1.6):
    """Runs the K1 schematic at a corner with inn at 1.6 V, inp at vinp and the given control
    lines, and returns what ngspice printed."""
    assert shutil.which("ngspice"), "ngspice is not installed"
    (folder / ".spiceinit").write_text("".join(
        f"osdi {KIT / 'osdi' / name}\n" for name in ("psp103.osdi", "r3_cmc.osdi")))
    deck = folder / "k1_op.sp"
    deck.write_text(f"""* k1 operating point
.lib {KIT / 'models' / 'cornerMOShv.lib'} mos_{corner['process']}
.lib {KIT / 'models' / 'cornerRES.lib'} res_{corner.get('res', 'typ')}
.include {ROOT / 'netlist' / 'k1.spice'}
.temp {corner['temp']}
Vdd vdd 0 {corner['vdd']}
Vss vss 0 0
Vinp inp 0 {vinp}
Vinn inn 0 1.6
Vflip flip 0 0
Vpd pd 0 0
Ibias vdd ibias 10u
Xdut inp inn flip out ibias pd vdd vss k1
.control
set num_threads=1
{control}
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=300)
    return result.stdout + result.stderr


def set_key(table, key, value):
    *parents, last = key.split(".")
    for name in parents:
        table = table.setdefault(name, {})
    if value is DELETE:
        del table[last]
    else:
        table[last] = value


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    return json.dumps(value)


def dump_toml(table, prefix=""):
    lines = []
    scalars = {name: value for name, value in table.items() if not isinstance(value, dict)}
    if scalars and prefix:
        lines.append(f"[{prefix}]")
    lines += [f"{name} = {toml_value(value)}" for name, value in scalars.items()]
    if scalars:
        lines.append("")
    for name, value in table.items():
        if isinstance(value, dict):
            lines.append(dump_toml(value, f"{prefix}.{name}" if prefix else name))
    return "\n".join(lines)


def sizes_writer(tmp_path, base):
    """Returns a function that writes the sizes of base with some keys changed (DELETE removes
    one) and returns the path of the copy."""

    def write(changes=None):
        with open(base, "rb") as handle:
            sizes = tomllib.load(handle)
        for key, value in (changes or {}).items():
            set_key(sizes, key, value)
        path = tmp_path / "sizes.toml"
        path.write_text(dump_toml(sizes), encoding="utf-8")
        return path

    return write


@pytest.fixture
def write_sizes(tmp_path):
    """Writes the frozen K1 sizes with some keys changed and returns its path."""
    return sizes_writer(tmp_path, ROOT / "tests" / "cases" / "sizes" / "base.toml")


# rendered netlists

def render_cell(sizes, cell, out, capsys):
    """Writes one cell's netlist from a sizes file and returns the exit status and stderr."""
    from sizer.__main__ import main

    status = main(["netlist", "--sizes", str(sizes), "--cell", cell, "--out", str(out)])
    return status, capsys.readouterr().err


def device_line(text, name):
    """The parameters of the one instance line of a netlist that starts with name."""
    lines = [line for line in text.splitlines() if line.startswith(f"{name} ")]
    assert len(lines) == 1, text
    return dict(part.split("=") for part in lines[0].split() if "=" in part)


def microns(value):
    assert value.endswith("u")
    return float(value[:-1])


# bench decks on behavioural stand-ins

FIGURE = re.compile(r"^(\w+) = (\S+)$")
FRONT_END_STANDINS = ROOT / "tests" / "cases" / "frontend"


def read_figures(text):
    """every figure printed as name = number, as a list in the order printed"""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            continue
        figures.setdefault(match.group(1), []).append(value)
    return figures


def printed_values(log, name):
    return [float(value) for value in re.findall(rf"^{name}\s+=\s+(\S+)", log, re.M)]


def run_deck(folder, bench, cells=None, instances=None, params=None, replace=None):
    """Runs a bench on the stand-ins in tests/cases/frontend, or on the files given in cells, with
    parameters added to instance lines, .param lines placed after the deck and lines of the deck
    replaced. Returns every printed figure as a list, in the order printed, and the log."""
    assert shutil.which("ngspice"), "ngspice is not installed"
    cells = cells or {}
    text = (ROOT / "benches" / bench).read_text()
    for old, new in (replace or {}).items():
        assert text.count(old) == 1, f"{bench} does not hold {old!r} exactly once"
        text = text.replace(old, new)

    # the kit models are not needed by the stand-ins, so the .lib lines go
    text = re.sub(r"(?m)^\.lib .*\n", "", text)
    text = re.sub(r"(?m)^\.include \.\./netlist/(\w+)\.spice$",
                  lambda match: f".include {cells.get(match.group(1), FRONT_END_STANDINS / (match.group(1) + '.spice'))}",
                  text)
    for instance, values in (instances or {}).items():
        extra = " ".join(f"{name}={value}" for name, value in values.items())
        text, count = re.subn(rf"(?m)^({instance} .*)$", rf"\1 {extra}", text)
        assert count == 1, f"{bench} has no line for {instance}"

    # signoff places its parameters after the deck, and the last .param wins
    if params:
        lines = "".join(f".param {name}={value}\n" for name, value in params.items())
        text, count = re.subn(r"(?m)^\.end\s*\Z", lines + ".end\n", text)
        assert count == 1, f"{bench} has no .end"

    deck = folder / bench
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                            timeout=120, env=dict(os.environ, PDK="ihp-sg13g2"))
    return read_figures(result.stdout), result.stdout + result.stderr


def ramp_width_ns(resistance, edge_ns, threshold=0.05, capacitance=1e-12):
    """width of the exact ramp response of a 1 V edge into the differentiator at a threshold, in ns"""
    return equations.pulse_width(resistance=resistance, capacitance=capacitance, swing=1.0,
                                 rise_time=edge_ns * 1e-9, threshold=threshold) * 1e9
