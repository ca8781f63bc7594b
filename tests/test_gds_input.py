"""A GDS that is missing, garbled or cut short fails each layout check with exit status 2."""
import importlib.util
import random
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CHECKS = ROOT / "layout" / "checks"


def cases(folder):
    # load by path under a name of its own, since each case folder holds a make_cases.py
    spec = importlib.util.spec_from_file_location(f"{folder}_cases", ROOT / "tests" / "cases" / folder / "make_cases.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def guard_ring_case(path):
    return cases("guard_ring").build(path, "closed")


def latchup_case(path):
    return cases("latchup").build(path, nplus=[(2.0, 0.0, 5.0, 5.0)], ties=[(0.0, 0.0, 1.0, 5.0)])


CHECK_CASES = [("guard_ring.py", guard_ring_case), ("latchup.py", latchup_case)]


def run_check(script, gds):
    return subprocess.run([sys.executable, str(CHECKS / script), str(gds)], capture_output=True, text=True, timeout=120)


@pytest.mark.parametrize("script, build", CHECK_CASES)
def test_valid_case_runs(tmp_path, script, build):
    result = run_check(script, build(tmp_path / "valid.gds"))
    assert result.returncode == 0, result.stdout + result.stderr


@pytest.mark.parametrize("script, build", CHECK_CASES)
def test_missing_gds(tmp_path, script, build):
    result = run_check(script, tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "not found" in result.stderr


@pytest.mark.parametrize("script, build", CHECK_CASES)
def test_garbled_gds(tmp_path, script, build):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(random.Random(7).randbytes(4096))
    result = run_check(script, gds)
    assert result.returncode == 2
    assert "cannot read" in result.stderr


@pytest.mark.parametrize("script, build", CHECK_CASES)
def test_truncated_gds(tmp_path, script, build):
    gds = build(tmp_path / "cut.gds")
    data = gds.read_bytes()
    gds.write_bytes(data[: len(data) // 2])
    result = run_check(script, gds)
    assert result.returncode == 2
    assert "cannot read" in result.stderr
