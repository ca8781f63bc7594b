import re
import shutil
import tomllib

import pytest

from conftest import DELETE, ROOT, device_line, dump_toml, microns, render_cell, set_key, sizes_writer
from sizer import mismatch, netlist
from sizer.__main__ import main

SIZES = ROOT / "design" / "sizes.toml"
FRONT_END = ("bias_mirror", "reference", "differentiator", "input_selector")


@pytest.fixture
def write_design(tmp_path):
    return sizes_writer(tmp_path, SIZES)



# derived sizes

def test_differentiator_resistor_and_capacitor_from_tau(write_design, tmp_path, capsys):
    out = tmp_path / "differentiator.spice"
    status, err = render_cell(write_design(), "differentiator", out, capsys)
    assert status == 0, err
    text = out.read_text()
    kit = mismatch.load("/opt/pdk")

    for name in ("XRH", "XRL"):
        sizes = device_line(text, name)
        assert (sizes["w"], sizes["b"]) == ("3u", "0")
        assert kit.rppd.resistance(3, microns(sizes["l"]), 0) == pytest.approx(16e3, rel=2e-5)
    for name in ("XCH", "XCL"):
        sizes = device_line(text, name)
        assert sizes["w"] == sizes["l"]
        side = microns(sizes["w"])
        assert kit.cmim.capacitance(side, side) == pytest.approx(1e-12, rel=5e-4)

    # 16 ns over 1 pF, and the command that wrote the sizes
    assert "* derived R = tau / C = 16 ns / 1 pF = 16 kOhm, corner frequency 9.95 MHz" in text
    assert "--cell differentiator" in text


@pytest.mark.parametrize("bends", [1, 3])
def test_bent_resistor_keeps_its_resistance(write_design, tmp_path, capsys, bends):
    out = tmp_path / "differentiator.spice"
    status, err = render_cell(write_design({"differentiator.res.rh.b": bends}), "differentiator", out, capsys)
    assert status == 0, err
    sizes = device_line(out.read_text(), "XRH")
    assert sizes["b"] == str(bends)
    resistance = mismatch.load("/opt/pdk").rppd.resistance(3, microns(sizes["l"]), bends)
    # l is on the 5 nm grid, so each of the b + 1 segments may be 2.5 nm off
    assert resistance == pytest.approx(16e3, rel=(bends + 1) * 0.0025 / 185)


@pytest.mark.parametrize("tau, resistance", [(8, 8e3), (32, 32e3)])
def test_resistor_follows_tau(write_design, tmp_path, capsys, tau, resistance):
    out = tmp_path / "differentiator.spice"
    status, err = render_cell(write_design({"differentiator.design.tau_ns": tau}), "differentiator", out, capsys)
    assert status == 0, err
    sizes = device_line(out.read_text(), "XRH")
    assert mismatch.load("/opt/pdk").rppd.resistance(3, microns(sizes["l"]), 0) == pytest.approx(resistance, rel=5e-5)


# W4/L4 = W8/(4 L8): mpr is 5 x 2 um wide and 2 um long, so a 2 um wide mpcb is 1.6 um long, and
# twice that for a 4 um long mpr
def test_cascode_bias_length(write_design, tmp_path, capsys):
    out = tmp_path / "bias_mirror.spice"
    status, err = render_cell(write_design(), "bias_mirror", out, capsys)
    assert status == 0, err
    sizes = device_line(out.read_text(), "XMPCB")
    assert (sizes["w"], sizes["l"], sizes["m"]) == ("2u", "1.6u", "1")

    status, err = render_cell(write_design({"bias_mirror.mos.mpr.l": 4}), "bias_mirror", out, capsys)
    assert status == 0, err
    assert device_line(out.read_text(), "XMPCB")["l"] == "3.2u"


def test_reference_decoupling(write_design, tmp_path, capsys):
    out = tmp_path / "reference.spice"
    status, err = render_cell(write_design(), "reference", out, capsys)
    assert status == 0, err
    sizes = device_line(out.read_text(), "XCV")
    side = microns(sizes["w"])
    assert mismatch.load("/opt/pdk").cmim.capacitance(side, side) == pytest.approx(2e-12, rel=5e-4)


# refusals

@pytest.mark.parametrize("cell, changes, message", [
    ("differentiator", {"differentiator.res.rh.l": 185}, "differentiator.res.rh.l: is derived by sizer"),
    ("differentiator", {"differentiator.cap.ch.w": 25}, "differentiator.cap.ch.w: is derived by sizer"),
    ("bias_mirror", {"bias_mirror.mos.mpcb.l": 1.6}, "bias_mirror.mos.mpcb.l: is derived by sizer"),
    ("differentiator", {"differentiator.design.tau_ns": DELETE}, "differentiator.design.tau_ns: missing design value"),
    ("reference", {"reference.design.decoupling_pf": DELETE}, "reference.design.decoupling_pf: missing design value"),
    ("differentiator", {"differentiator.design.tau_ns": 0}, "differentiator.design.tau_ns: design value must be positive"),
    ("differentiator", {"differentiator.design.tau_ns": "16n"}, "design value must be a number"),
    ("differentiator", {"differentiator.res.rh.b": DELETE}, "differentiator.res.rh.b: missing size"),
    ("differentiator", {"differentiator.res.rh.w": 0.49}, "differentiator.res.rh.w: 0.49 um is below the rppd minimum"),
    ("differentiator", {"differentiator.res.rh.b": 60}, "differentiator.res.rh.b: 60 bends leave no length"),
    ("reference", {"reference.design.decoupling_pf": 0.0015}, "reference.cap.cv: 0.95 um square for 0.0015 pF is below"),
    ("bias_mirror", {"bias_mirror.mos.mpcb.w": 0.55}, "bias_mirror.mos.mpcb.w: gives l = 0.44 um, below"),
    ("bias_mirror", {"bias_mirror.mos.mpr": DELETE}, "bias_mirror.mos.mpr: missing device table"),
    ("input_selector", {"input_selector.mos.mtn.l": 0.44}, "input_selector.mos.mtn.l: 0.44 um is below"),
    ("input_selector", {"input_selector.mos.mtx": {"w": 1, "l": 1, "ng": 1, "m": 1}},
     "input_selector.mos.mtx: unknown table, the template has no such device"),
    ("input_selector", {"input_selector.tap.edge": {"w": 1, "l": 1}}, "input_selector.tap: unknown table"),
    ("reference", {"reference.design.gain": 2}, "reference.design.gain: unknown key"),
    ("reference", {"reference": DELETE}, "reference: missing table"),
])
def test_refuses_bad_front_end_sizes(write_design, tmp_path, capsys, cell, changes, message):
    out = tmp_path / f"{cell}.spice"
    status, err = render_cell(write_design(changes), cell, out, capsys)
    assert status != 0
    assert message in err
    assert not out.exists()


# 0.45 um is the least length, reached exactly by a 0.5625 um wide cascode bias device
def test_cascode_bias_at_the_least_length(write_design, tmp_path, capsys):
    out = tmp_path / "bias_mirror.spice"
    status, err = render_cell(write_design({"bias_mirror.mos.mpcb.w": 0.5625}), "bias_mirror", out, capsys)
    assert status == 0, err
    assert device_line(out.read_text(), "XMPCB")["l"] == "0.45u"


# 1.5 fF/um2 and 40 aF/um: a 1.13 um square holds 2.0963 fF and a 1.15 um square 2.1678 fF, either
# side of the 1.14 um least cap_cmim
@pytest.mark.parametrize("capacitance_pf, side", [(0.0020963, None), (0.0021678, "1.15u")])
def test_decoupling_at_the_least_cap_cmim(write_design, tmp_path, capsys, capacitance_pf, side):
    out = tmp_path / "reference.spice"
    status, err = render_cell(write_design({"reference.design.decoupling_pf": capacitance_pf}), "reference", out, capsys)
    if side is None:
        assert status != 0
        assert "reference.cap.cv: 1.13 um square for 0.0020963 pF is below the cap_cmim minimum of 1.14 um" in err
    else:
        assert status == 0, err
        assert device_line(out.read_text(), "XCV")["w"] == side


# the whole set

@pytest.fixture
def project(tmp_path, monkeypatch):
    shutil.copytree(ROOT / "sizer" / "templates", tmp_path / "sizer" / "templates")
    (tmp_path / "design").mkdir()
    shutil.copy(SIZES, tmp_path / "design" / "sizes.toml")
    monkeypatch.chdir(tmp_path)
    return tmp_path


def test_every_cell_is_written_as_committed(project, capsys):
    assert main(["netlist"]) == 0, capsys.readouterr().err
    for cell in ("k1", *FRONT_END):
        written = (project / "netlist" / f"{cell}.spice").read_text()
        assert written == (ROOT / "netlist" / f"{cell}.spice").read_text(), cell


def test_one_bad_cell_writes_no_netlist(project, capsys):
    sizes = project / "design" / "sizes.toml"
    with open(sizes, "rb") as handle:
        table = tomllib.load(handle)
    set_key(table, "input_selector.mos.mtp.w", -4)
    sizes.write_text(dump_toml(table), encoding="utf-8")
    assert main(["netlist"]) != 0
    assert "input_selector.mos.mtp.w: width must be positive" in capsys.readouterr().err
    assert not (project / "netlist").exists()


# second calculation: ngspice with the kit models reads the derived rppd and cap_cmim of the
# committed netlist back as 16 kOhm and 1 pF within 0.1% (15.99 kOhm with 1 V across it)
def test_kit_models_read_the_derived_sizes(tmp_path):
    import subprocess
    from conftest import KIT

    text = (ROOT / "netlist" / "differentiator.spice").read_text()
    resistor = device_line(text, "XRH")
    capacitor = device_line(text, "XCH")
    (tmp_path / ".spiceinit").write_text(f"osdi {KIT / 'osdi' / 'r3_cmc.osdi'}\n")
    (tmp_path / "derived.sp").write_text(f"""* derived sizes
.lib {KIT / 'models' / 'cornerRES.lib'} res_typ
.lib {KIT / 'models' / 'cornerCAP.lib'} cap_typ
Vr a 0 dc 1
XR a 0 0 rppd w={resistor['w']} l={resistor['l']} b={resistor['b']}
Vc c 0 dc 0 ac 1
XC c 0 cap_cmim w={capacitor['w']} l={capacitor['l']}
.control
set num_threads=1
op
let r_kohm = -1 / i(vr) / 1e3
print r_kohm
ac lin 1 1meg 1meg
let c_pf = -imag(i(vc)) / (2 * pi * 1e6) * 1e12
print c_pf
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", "derived.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    log = result.stdout + result.stderr
    values = dict(re.findall(r"^(r_kohm|c_pf) = (\S+)", log, re.M))
    assert set(values) == {"r_kohm", "c_pf"}, log
    assert float(values["r_kohm"]) == pytest.approx(16.0, rel=1e-3)
    assert float(values["c_pf"]) == pytest.approx(1.0, rel=1e-3)
