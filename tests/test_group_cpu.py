import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "group_cpu.py"

# a stand-in for signoff that spins for the given CPU seconds before each group line
FAKE = """
import sys, time
def spin(seconds):
    start = time.process_time()
    while time.process_time() - start < seconds:
        pass
for name, seconds in zip(sys.argv[1::2], sys.argv[2::2]):
    spin(float(seconds))
    print(f"PASS  {name}  1 of 1 items passed", flush=True)
print("SIGNOFF PASS fake")
sys.exit(int(__import__('os').environ.get('FAKE_STATUS', '0')))
"""


def run(*args, env=None):
    result = subprocess.run([sys.executable, str(SCRIPT), *args], capture_output=True, text=True,
                            timeout=60, env=env)
    table = {}
    for line in result.stdout.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[2] == "s":
            table[fields[0]] = float(fields[1])
    return result, table


def fake(tmp_path, *groups):
    script = tmp_path / "fake.py"
    script.write_text(FAKE)
    return [sys.executable, str(script), *[str(item) for pair in groups for item in pair]]


@pytest.mark.parametrize("first, second", [(0.2, 0.8), (0.8, 0.2)])
def test_cpu_goes_to_the_group_that_used_it(tmp_path, first, second):
    result, table = run("--", *fake(tmp_path, ("drc", first), ("spec", second)))
    assert result.returncode == 0, result.stderr
    assert table["drc"] == pytest.approx(first, abs=0.15), result.stdout
    assert table["spec"] == pytest.approx(second, abs=0.15), result.stdout
    assert table["total"] >= first + second - 0.05, result.stdout
    assert "SIGNOFF PASS fake" in result.stdout


def test_exit_status_passes_through(tmp_path):
    environment = dict(__import__("os").environ, FAKE_STATUS="2")
    result, _ = run("--", *fake(tmp_path, ("lvs", 0.0)), env=environment)
    assert result.returncode == 2


def test_missing_command_fails():
    result, _ = run("--", "no-such-signoff-command")
    assert result.returncode != 0
    assert "cannot run" in result.stderr


def test_output_without_group_line_fails(tmp_path):
    result, _ = run("--", sys.executable, "-c", "print('SIGNOFF PASS nothing')")
    assert result.returncode == 1
    assert "no group line" in result.stderr


def test_forbidden_text_fails(tmp_path):
    result, _ = run("--forbid", "SIGNOFF PASS fake", "--", *fake(tmp_path, ("lock", 0.0)))
    assert result.returncode == 1
    assert "contains 'SIGNOFF PASS fake'" in result.stderr


def test_absent_forbidden_text_passes(tmp_path):
    result, _ = run("--forbid", "transient fallback", "--", *fake(tmp_path, ("lock", 0.0)))
    assert result.returncode == 0, result.stderr


def test_no_command_fails():
    result, _ = run()
    assert result.returncode != 0
