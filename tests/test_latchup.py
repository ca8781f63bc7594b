import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CHECK = ROOT / "layout" / "checks" / "latchup.py"

# load by path under its own name, since other case folders hold a make_cases.py too
spec = importlib.util.spec_from_file_location("latchup_cases", ROOT / "tests" / "cases" / "latchup" / "make_cases.py")
make_cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_cases)

TIE = (0.0, 0.0, 1.0, 5.0)


def run_check(gds, *options):
    return subprocess.run([sys.executable, str(CHECK), str(gds), *options],
                          capture_output=True, text=True, timeout=120)


def summary(result):
    return result.stdout.strip().splitlines()[-1]


# the limit of 20 um, from the tie's right edge at x = 1 um

def test_just_inside_the_limit_passes(tmp_path):
    gds = make_cases.build(tmp_path / "inside.gds", nplus=[(2.0, 0.0, 20.95, 5.0)], ties=[TIE])
    result = run_check(gds)
    assert result.returncode == 0, result.stdout + result.stderr
    assert summary(result) == ("LU.b met: 0 of 1 N+Activ shapes beyond 20 um; "
                               "farthest point (20.95, 0.00) at 19.95 um")


def test_just_past_the_limit_fails(tmp_path):
    gds = make_cases.build(tmp_path / "past.gds", nplus=[(2.0, 0.0, 21.05, 5.0)], ties=[TIE])
    result = run_check(gds)
    assert result.returncode == 1, result.stdout + result.stderr
    assert result.stdout.startswith("LU.b exceeded: N+Activ at (21.05, 0.00) is 20.05 um")
    assert summary(result).startswith("LU.b exceeded: 1 of 1 N+Activ shapes beyond 20 um")


def test_distance_is_euclidean(tmp_path):
    # the far corner lies 14.5 um beyond the tie's corner in x and in y, 20.51 um away
    gds = make_cases.build(tmp_path / "diagonal.gds", nplus=[(10.0, 10.0, 15.5, 15.5)], ties=[(0.0, 0.0, 1.0, 1.0)])
    result = run_check(gds)
    assert result.returncode == 1, result.stdout + result.stderr
    assert f"is {14.5 * math.sqrt(2):.2f} um" in result.stdout
    assert "(15.50, 15.50)" in result.stdout


def test_every_part_of_a_shape_counts(tmp_path):
    # one end of the strip lies 1 um from the tie, the other 29 um
    gds = make_cases.build(tmp_path / "strip.gds", nplus=[(2.0, 0.0, 30.0, 1.0)], ties=[(0.0, 0.0, 1.0, 1.0)])
    result = run_check(gds)
    assert result.returncode == 1, result.stdout + result.stderr
    assert "(30.00, 0.00) is 29.00 um" in result.stdout


# picks the farthest shape and the nearest tie, whatever the drawing order

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_farthest_shape_is_reported(tmp_path, order):
    shapes = [(2.0, 0.0, 16.0, 5.0), (17.0, 0.0, 19.0, 5.0)]
    gds = make_cases.build(tmp_path / "two.gds", nplus=[shapes[index] for index in order], ties=[TIE])
    result = run_check(gds)
    assert result.returncode == 0, result.stdout + result.stderr
    assert summary(result).endswith("0 of 2 N+Activ shapes beyond 20 um; farthest point (19.00, 0.00) at 18.00 um")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_nearest_tie_counts(tmp_path, order):
    # the shape's right end is 25 um from the left tie and 3 um from the right one, so with the nearer
    # tie counted the farthest point is x = 15 um, 14 um from both
    ties = [TIE, (29.0, 0.0, 30.0, 5.0)]
    gds = make_cases.build(tmp_path / "ties.gds", nplus=[(2.0, 0.0, 26.0, 5.0)],
                           ties=[ties[index] for index in order])
    result = run_check(gds)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "farthest point" in summary(result)
    distance = float(summary(result).split(" at ")[-1].split()[0])
    assert distance == pytest.approx(14.0, abs=0.04)


def test_nplus_in_nwell_is_not_checked(tmp_path):
    gds = make_cases.build(tmp_path / "ntap.gds", nplus=[(2.0, 0.0, 5.0, 5.0), (60.0, 0.0, 61.0, 5.0)],
                           ties=[TIE], wells=[(59.0, -1.0, 62.0, 6.0)])
    result = run_check(gds)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "0 of 1 N+Activ shapes" in summary(result)


def test_psd_activ_in_nwell_is_no_tie(tmp_path):
    gds = make_cases.build(tmp_path / "pmos.gds", nplus=[(2.0, 0.0, 5.0, 5.0)], ties=[TIE], wells=[(-1.0, -1.0, 1.5, 6.0)])
    result = run_check(gds)
    assert result.returncode == 1, result.stdout + result.stderr
    assert result.stdout.startswith("LU.b exceeded: no substrate tie")


# unusable input

def test_unknown_top_cell(tmp_path):
    gds = make_cases.build(tmp_path / "cell.gds", nplus=[(2.0, 0.0, 5.0, 5.0)], ties=[TIE])
    result = run_check(gds, "--cell", "nosuch")
    assert result.returncode == 2
    assert "top cell nosuch" in result.stderr


def test_no_nplus_is_an_error(tmp_path):
    gds = make_cases.build(tmp_path / "empty.gds", ties=[TIE])
    result = run_check(gds)
    assert result.returncode == 2
    assert "no N+Activ" in result.stderr


def test_slanted_nplus_is_an_error(tmp_path):
    gds = make_cases.build(tmp_path / "slant.gds", ties=[TIE])
    layout = make_cases.db.Layout()
    layout.read(str(gds))
    points = [make_cases.db.Point(2000, 0), make_cases.db.Point(6000, 0), make_cases.db.Point(2000, 4000)]
    layout.cell("k1").shapes(layout.layer(*make_cases.ACTIV)).insert(make_cases.db.Polygon(points))
    layout.write(str(gds))
    result = run_check(gds)
    assert result.returncode == 2
    assert "not made of rectangles" in result.stderr
