import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


# samples 3, 22 and 25 of the sign-off seed once stopped in a dc sweep at ss_cold, where the
# folded second stage starved its mirror; every sample must now give its figures
def test_offset_schematic_ss_cold_every_sample(tmp_path):
    assert shutil.which("signoff"), "signoff is not installed"
    result = subprocess.run(
        ["signoff", "sim", "signoff/detector.toml", "offset", "--schematic", "--corner", "ss_cold",
         "--samples", "30", "--out", str(tmp_path / "sim")],
        cwd=ROOT, capture_output=True, text=True, timeout=1200)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log

    runs = sorted((tmp_path / "sim" / "spec" / "offset").glob("ss_cold_sample_*/run.log"))
    assert len(runs) == 30, log
    empty = [run.parent.name for run in runs if not re.search(r"^vos_mv = \S+", run.read_text(), re.M)]
    assert not empty, f"no offset from {empty}\n{log}"

    assert re.search(r"row k1_offset_sigma, met on the schematic: .* sigma of 30 samples", log), log
    assert "fallback" not in log, log
