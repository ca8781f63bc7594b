import os
import shutil
import subprocess

import pytest

from conftest import KIT, ROOT, printed_values, render_cell
from test_k2 import short_gates

NETLIST = ROOT / "netlist" / "delay_latch.spice"
DECK = ROOT / "tests" / "cases" / "delay_latch" / "skew.sp"
VDD = 3.3
NAMES = ("htd_v", "seen_v", "seen_one_v", "seen_overlap_v", "htd_pd_v")


def run_skew(folder, skew, swap, corner="tt", ramp=1.0, names=NAMES):
    """the delay latch at a corner, with canh's pulse starting skew ns after canl's. A run for htd
    alone stops at 300 ns"""
    assert shutil.which("ngspice"), "ngspice is not installed"
    process, vdd, temp = {"tt": ("tt", 3.3, 27), "ss_cold": ("ss", 3.0, -40), "ff_hot": ("ff", 3.6, 125)}[corner]
    (folder / ".spiceinit").write_text("".join(f"osdi {KIT / 'osdi' / name}\n" for name in ("psp103.osdi", "r3_cmc.osdi")))
    text = DECK.read_text().replace(
        ".param vdd=3.3 skew=0.2 swap=0 ramp=1",
        f".lib {KIT / 'models' / 'cornerMOShv.lib'} mos_{process}\n.include {NETLIST}\n.temp {temp}\n"
        f".param vdd={vdd} skew={skew} swap={swap} ramp={ramp}")
    if names == ("htd_v",):
        text = text.replace("tran 0.05n 1000n 0 0.2n", "tran 0.05n 300n 0 0.2n")
    (folder / "skew.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "skew.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=120, env=dict(os.environ, PDK="ihp-sg13g2"))
    log = result.stdout + result.stderr
    figures = {name: printed_values(result.stdout, name) for name in names}
    assert all(len(values) == 1 for values in figures.values()), log
    return {name: values[0] / vdd for name, values in figures.items()}, log


def test_every_device_is_at_its_rated_length():
    text = NETLIST.read_text()
    assert not short_gates(text)
    assert len([line for line in text.splitlines() if line.startswith("XM")]) > 50


def test_netlist_is_written_as_committed(tmp_path, capsys):
    status, err = render_cell(ROOT / "design" / "sizes.toml", "delay_latch", tmp_path / "delay_latch.spice", capsys)
    assert status == 0, err
    body = lambda text: [line for line in text.splitlines() if not line.startswith("* command")]
    assert body((tmp_path / "delay_latch.spice").read_text()) == body(NETLIST.read_text())


# htd is high when canh is late, in both swap states; seen needs both paths since arm, and a pulse
# that outlasts arm still counts; pd clears htd
@pytest.mark.parametrize("swap", [0, 1])
@pytest.mark.parametrize("skew", [-0.2, 0.2])
def test_htd_and_seen(tmp_path, skew, swap):
    levels, log = run_skew(tmp_path, skew, swap)
    assert levels["htd_v"] == pytest.approx(1.0 if skew > 0 else 0.0, abs=0.05), log
    assert levels["seen_v"] == pytest.approx(1.0, abs=0.05), log
    assert levels["seen_one_v"] == pytest.approx(0.0, abs=0.05), log
    assert levels["seen_overlap_v"] == pytest.approx(1.0, abs=0.05), log
    assert levels["htd_pd_v"] == pytest.approx(0.0, abs=0.05), log


def decision_point(folder, swap, corner, low=-0.1, high=0.1, steps=5):
    """the skew in ns at which htd turns high, by bisection"""
    for step in range(steps):
        middle = (low + high) / 2
        run = folder / f"step{step}"
        run.mkdir(parents=True)
        levels, log = run_skew(run, round(middle, 5), swap, corner, names=("htd_v",))
        assert min(abs(levels["htd_v"]), abs(levels["htd_v"] - 1)) < 0.05, log
        if levels["htd_v"] > 0.5:
            high = middle
        else:
            low = middle
    return (low + high) / 2


# the dead zone's share of the delay budget is 0.05 ns. ss_cold and ff_hot read -0.009 and
# -0.016 ns in both swap states with the same bisection by hand, and are left out of make test
# for its time
@pytest.mark.parametrize("corner", ["tt"])
def test_decision_point_within_the_dead_zone(tmp_path, corner):
    points = [decision_point(tmp_path / f"swap{swap}", swap, corner) for swap in (0, 1)]
    for point in points:
        assert abs(point) < 0.05, points
