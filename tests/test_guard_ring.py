import importlib.util
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CHECK = ROOT / "layout" / "checks" / "guard_ring.py"

# load by path under its own name, since other case folders may hold a make_cases.py too
spec = importlib.util.spec_from_file_location("guard_ring_cases", ROOT / "tests" / "cases" / "guard_ring" / "make_cases.py")
make_cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_cases)


def run_check(gds, *options):
    return subprocess.run([sys.executable, str(CHECK), str(gds), *options],
                          capture_output=True, text=True, timeout=120)


def case(tmp_path, ring, **names):
    return make_cases.build(tmp_path / f"{ring}.gds", ring, **names)


# ring geometry

@pytest.mark.parametrize("ring", ["closed", "in_pair"])
def test_closed_ring_passes(tmp_path, ring):
    result = run_check(case(tmp_path, ring))
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.strip() == "guard ring closed around 6 gates of k1_pair"


@pytest.mark.parametrize("ring", ["gap", "missing_side", "none", "partial", "nwell", "corners"])
def test_open_ring_fails(tmp_path, ring):
    result = run_check(case(tmp_path, ring))
    assert result.returncode == 1, result.stdout + result.stderr
    assert result.stdout.startswith("guard ring open:")


def test_partial_ring_counts_outside_gates(tmp_path):
    result = run_check(case(tmp_path, "partial"))
    assert "3 of 6 gates" in result.stdout


def test_custom_cell_names(tmp_path):
    gds = case(tmp_path, "closed", top_name="chip", pair_name="diffpair")
    result = run_check(gds, "--cell", "chip", "--pair", "diffpair")
    assert result.returncode == 0, result.stdout + result.stderr
    assert "gates of diffpair" in result.stdout


# unusable input

def test_unknown_top_cell(tmp_path):
    result = run_check(case(tmp_path, "closed"), "--cell", "nosuch")
    assert result.returncode == 2
    assert "top cell nosuch" in result.stderr


def test_unknown_pair_cell(tmp_path):
    result = run_check(case(tmp_path, "closed"), "--pair", "nosuch")
    assert result.returncode == 2
    assert "pair cell nosuch" in result.stderr


def test_pair_not_instanced(tmp_path):
    result = run_check(case(tmp_path, "closed"), "--cell", "k1_pair", "--pair", "k1")
    assert result.returncode == 2
    assert "not instanced" in result.stderr


def test_pair_without_gates(tmp_path):
    gds = make_cases.build(tmp_path / "nogates.gds", "closed", gates=False)
    result = run_check(gds)
    assert result.returncode == 2
    assert "no gates" in result.stderr


# real layout

def test_k1_layout_passes():
    script = ROOT / "layout" / "k1.py"
    assert script.is_file(), "layout/k1.py is missing, so there is no K1 layout to check"
    klayout = shutil.which("klayout")
    assert klayout, "klayout executable not found on PATH"

    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    env = dict(os.environ, KLAYOUT_PATH=str(kit / "libs.tech" / "klayout"), PDK="ihp-sg13g2")
    gds = ROOT / "build" / "gds" / "k1.gds"
    started = time.time()
    build = subprocess.run([klayout, "-zz", "-r", str(script)], cwd=ROOT, env=env,
                           capture_output=True, text=True, timeout=600)
    assert build.returncode == 0, build.stdout + build.stderr

    # an older k1.gds left in build/ must not stand in for this run
    assert gds.is_file() and gds.stat().st_mtime >= started - 1, "layout/k1.py did not write build/gds/k1.gds"

    result = run_check(gds)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.startswith("guard ring closed around")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_two_partial_rings_report_the_larger(tmp_path, order):
    # one ring around the first two gates and one around the last four, drawn in either order
    gds = case(tmp_path, "none")
    layout = make_cases.db.Layout()
    layout.read(str(gds))
    top = layout.cell("k1")
    origin_x, origin_y = make_cases.PAIR_ORIGIN
    spans = [(0, 2), (2, 6)]
    for index in order:
        first, last = spans[index]
        left = first * make_cases.PITCH - make_cases.RING_MARGIN + 0.2
        right = (last - 1) * make_cases.PITCH + 1.0 + make_cases.RING_MARGIN - 0.2
        bars = make_cases.ring_bars(left, -0.2 - make_cases.RING_MARGIN, right, 2.2 + make_cases.RING_MARGIN, "closed")
        shifted = [(l + origin_x, b + origin_y, r + origin_x, t + origin_y) for l, b, r, t in bars]
        make_cases.draw_ptap(layout, top, shifted)
    layout.write(str(gds))
    result = run_check(gds)
    assert result.returncode == 1, result.stdout + result.stderr
    assert "2 of 6 gates" in result.stdout
