import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
PORTS = ["inp", "inn", "flip", "out", "ibias", "pd", "vdd", "vss"]


def build(folder, sizes):
    (folder / "design").mkdir(parents=True, exist_ok=True)
    shutil.copy(sizes, folder / "design" / "sizes.toml")
    (folder / "netlist").mkdir(exist_ok=True)
    shutil.copy(netlist(folder, sizes), folder / "netlist" / "k1.spice")
    environment = dict(os.environ, KLAYOUT_PATH=str(KIT), PDK="ihp-sg13g2")
    result = subprocess.run(["klayout", "-zz", "-r", str(ROOT / "layout" / "k1.py")], cwd=folder,
                            env=environment, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    gds = folder / "build" / "gds" / "k1.gds"
    assert gds.is_file(), result.stdout + result.stderr
    (folder / "build" / "gds" / "k1.txt").write_text(result.stdout)
    return gds


def netlist(folder, sizes):
    out = folder / "k1.spice"
    result = subprocess.run([sys.executable, "-m", "sizer", "netlist", "--sizes", str(sizes), "--out", str(out)],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return out


def read(gds):
    layout = db.Layout()
    layout.read(str(gds))
    return layout


def activ_heights(layout, cell):
    region = db.Region(cell.begin_shapes_rec(layout.layer(1, 0))) & db.Region(cell.begin_shapes_rec(layout.layer(5, 0)))
    return sorted(round(polygon.bbox().height() * layout.dbu, 3) for polygon in region.merged().each())


@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    return build(tmp_path_factory.mktemp("nominal"), ROOT / "design" / "sizes.toml")


def test_cells_and_size(nominal):
    layout = read(nominal)
    top, pair = layout.cell("k1"), layout.cell("k1_pair")
    assert top is not None and pair is not None
    assert [inst.cell.name for inst in top.each_inst()].count("k1_pair") == 1
    box = top.dbbox()
    assert box.width() <= 150 and box.height() <= 150


def test_area_within_budget(nominal):
    layout = read(nominal)
    box = layout.cell("k1").dbbox()
    assert box.width() * box.height() <= 4000
    printed = (nominal.parent / "k1.txt").read_text()
    assert f"{box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():,.1f} um2" in printed


def test_ports_labelled_on_metal3(nominal):
    layout = read(nominal)
    top = layout.cell("k1")
    metal = db.Region(top.shapes(layout.layer(30, 0)))
    labels = {}
    for shape in top.shapes(layout.layer(30, 25)).each():
        if shape.is_text():
            labels[shape.text.string] = shape.text.trans.disp
    assert sorted(labels) == sorted(PORTS)
    for name, point in labels.items():
        assert not metal.interacting(db.Region(db.Box(point, point).enlarged(1))).is_empty(), name


def schematic_taps(model):
    lines = (ROOT / "netlist" / "k1.spice").read_text().splitlines()
    return [line.split()[0] for line in lines if line.startswith("X") and model in line.split()]


def test_diffusion_comes_from_pcells(nominal):
    layout = read(nominal)
    for name in ("k1", "k1_pair"):
        assert layout.cell(name).shapes(layout.layer(1, 0)).is_empty(), name
    names = [inst.cell.name for name in ("k1", "k1_pair") for inst in layout.cell(name).each_inst()]
    strips = schematic_taps("ptap1")
    assert "XRING" in strips and len(strips) >= 2
    # the ring is four PCells, every other tap line one
    assert sum(name.startswith("ptap1") for name in names) == len(strips) - 1 + 4
    assert sum(name.startswith("ntap1") for name in names) == len(schematic_taps("ntap1")) == 1


@pytest.mark.parametrize("changes, message", [
    ({"tap.ring.w": 31.2, "tap.ring.l": 0.8}, "does not fit the pair"),
    ({"tap.lower.l": 20}, "tap.lower.l = 20 um is taller than the devices of row input"),
])
def test_taps_that_do_not_fit_are_refused(tmp_path, write_sizes, changes, message):
    sizes = write_sizes(changes)
    (tmp_path / "design").mkdir()
    shutil.copy(sizes, tmp_path / "design" / "sizes.toml")
    (tmp_path / "netlist").mkdir()
    shutil.copy(netlist(tmp_path, sizes), tmp_path / "netlist" / "k1.spice")
    environment = dict(os.environ, KLAYOUT_PATH=str(KIT), PDK="ihp-sg13g2")
    result = subprocess.run(["klayout", "-zz", "-r", str(ROOT / "layout" / "k1.py")], cwd=tmp_path,
                            env=environment, capture_output=True, text=True, timeout=300)
    assert result.returncode != 0
    assert message in result.stdout + result.stderr
    assert not (tmp_path / "build" / "gds" / "k1.gds").exists()


@pytest.mark.parametrize("schematic, message", [
    (None, "no schematic"),
    ("XMEXTRA a b c sub sg13_hv_nmos w=1u l=1u ng=1 m=1\n", "not placed: ['XMEXTRA']"),
    ("XQ a b c npn13G2\n", "unknown device line"),
])
def test_schematic_that_does_not_fit_the_layout_is_refused(tmp_path, write_sizes, schematic, message):
    sizes = write_sizes()
    (tmp_path / "design").mkdir()
    shutil.copy(sizes, tmp_path / "design" / "sizes.toml")
    if schematic is not None:
        (tmp_path / "netlist").mkdir()
        text = netlist(tmp_path, sizes).read_text().replace(".ends", schematic + ".ends")
        (tmp_path / "netlist" / "k1.spice").write_text(text)
    environment = dict(os.environ, KLAYOUT_PATH=str(KIT), PDK="ihp-sg13g2")
    result = subprocess.run(["klayout", "-zz", "-r", str(ROOT / "layout" / "k1.py")], cwd=tmp_path,
                            env=environment, capture_output=True, text=True, timeout=300)
    assert result.returncode != 0
    assert message in result.stdout + result.stderr
    assert not (tmp_path / "build" / "gds" / "k1.gds").exists()


def test_guard_ring_closed(nominal):
    check = ROOT / "layout" / "checks" / "guard_ring.py"
    result = subprocess.run([sys.executable, str(check), str(nominal)], capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr


def test_latchup_rule_met(nominal):
    check = ROOT / "layout" / "checks" / "latchup.py"
    result = subprocess.run([sys.executable, str(check), str(nominal)], capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    assert result.stdout.startswith("LU.b met: 0 of ")


def test_half_width_input_device_follows_sizes(tmp_path, write_sizes):
    sizes = write_sizes({"mos.m1.w": 5})
    layout = read(build(tmp_path, sizes))
    heights = activ_heights(layout, layout.cell("k1_pair"))
    assert heights == [5.0, 5.0, 10.0, 10.0, 10.0, 10.0]


def test_kit_lvs_matches(tmp_path, nominal):
    schematic = netlist(tmp_path, ROOT / "design" / "sizes.toml")
    result = subprocess.run(["bash", str(ROOT / "layout" / "lvs_kit.sh"), str(nominal), str(schematic),
                             str(tmp_path / "lvs")], capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "netlists match" in result.stdout
    extracted = (tmp_path / "lvs" / "k1_extracted.cir").read_text().lower().split()
    assert extracted.count("ptap1") == 1 and extracted.count("ntap1") == 1


def kit_lvs(tmp_path, gds, schematic):
    return subprocess.run(["bash", str(ROOT / "layout" / "lvs_kit.sh"), str(gds), str(schematic),
                           str(tmp_path / "lvs")], capture_output=True, text=True, timeout=300)


def test_kit_lvs_fails_on_a_changed_width(tmp_path, nominal, write_sizes):
    schematic = netlist(tmp_path, write_sizes({"mos.m5.w": 11}))
    result = kit_lvs(tmp_path, nominal, schematic)
    assert result.returncode != 0
    assert "do not match" in result.stderr


def test_kit_lvs_fails_without_layout(tmp_path):
    schematic = netlist(tmp_path, ROOT / "design" / "sizes.toml")
    result = kit_lvs(tmp_path, tmp_path / "missing.gds", schematic)
    assert result.returncode != 0
    assert "layout not found" in result.stderr


def test_kit_lvs_fails_on_garbled_schematic(tmp_path, nominal):
    schematic = tmp_path / "garbled.spice"
    schematic.write_text("\x00\x17 not a netlist\n.subckt\n")
    result = kit_lvs(tmp_path, nominal, schematic)
    assert result.returncode != 0
