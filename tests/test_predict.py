import copy
import importlib.util
import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest
from conftest import KIT

from sizer import __main__ as cli
from sizer import gmid, mismatch, netlist, predict, slope

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("predict_tables", ROOT / "tests" / "cases" / "predict" / "make_tables.py")
tables = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tables)

SIZES = netlist.load_sizes(ROOT / "tests" / "cases" / "sizes" / "base.toml")
CORNERS = [{"name": "tt", "vdd": 3.3}, {"name": "hot", "vdd": 3.0}]
CONFIG = """
[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "hot"
process = "ss"
vdd = 3.0
temp = 125
res = "wcs"

[[spec]]
name = "k1_offset_sigma"
figure = "offset.vos_mv"
corners = ["tt"]

[[spec]]
name = "k1_threshold"
figure = "offset.threshold_mv"
corners = ["tt", "hot"]

[[spec]]
name = "k1_current"
figure = "offset.supply_ua"
corners = ["tt", "hot"]
"""


@pytest.fixture(scope="module")
def synthetic(tmp_path_factory):
    folder = tmp_path_factory.mktemp("predict")
    tables.write_tables(folder / "gmid", CORNERS, step=0.02)
    (folder / "config.toml").write_text(CONFIG)
    return folder


def transconductance(length, width, current):
    return tables.gm_id(tables.vgs_at(length, current / width)) * current


def test_base_sizes_are_those_of_the_design():
    # the figures below are worked out for these sizes
    assert SIZES["mos"]["m4"]["w"] / SIZES["mos"]["m4"]["l"] == 2
    assert SIZES["mos"]["mos"]["w"] / SIZES["mos"]["mos"]["l"] == pytest.approx(0.28)
    assert SIZES["mos"]["m9"]["w"] / SIZES["mos"]["m9"]["l"] == 2


# with the long-channel tables every mirror copies by W/L alone: 20 uA of tail, 10 uA of second
# tail and pmos bias, 2.8 uA of threshold current and 10 uA in each folded source
def test_currents_follow_the_mirror_ratios(synthetic):
    rows, details = predict.predict(SIZES, synthetic / "config.toml", predict.Tables(synthetic / "gmid"),
                                    mismatch.load("/opt/pdk"))
    point, _ = details["tt"]
    assert point["tail1"] == pytest.approx(20e-6, rel=1e-4)
    assert point["tail2"] == pytest.approx(10e-6, rel=1e-4)
    assert point["threshold_current"] == pytest.approx(2.8e-6, rel=1e-4)
    assert point["fold"] == pytest.approx(10e-6, rel=1e-4)
    current = {corner: value for corner, figure, value, unit in rows if figure == "k1_current"}
    assert current == {"tt": pytest.approx(62.8, rel=1e-4), "hot": pytest.approx(62.8, rel=1e-4)}


def effective_gm():
    gm1, gm2 = transconductance(4, 20, 11.4e-6), transconductance(4, 20, 8.6e-6)
    return 2 * gm1 * gm2 / (gm1 + gm2)


def test_threshold_is_threshold_current_over_pair_gm(synthetic):
    rows, _ = predict.predict(SIZES, synthetic / "config.toml", predict.Tables(synthetic / "gmid"),
                              mismatch.load("/opt/pdk"))
    gm_pair = (transconductance(4, 20, 11.4e-6) + transconductance(4, 20, 8.6e-6)) / 2
    threshold = {corner: value for corner, figure, value, unit in rows if figure == "k1_threshold"}
    assert threshold["tt"] == pytest.approx(2.8e-6 / gm_pair * 1e3, rel=1e-3)


# a small input difference sees g1 and g2 in series, 2 g1 g2 / (g1 + g2), for the first-stage
# gain and the load term, and each load carries (tail + threshold) / 2
def test_offset_sigma_by_hand(synthetic):
    coefficients = mismatch.load("/opt/pdk")
    rows, _ = predict.predict(SIZES, synthetic / "config.toml", predict.Tables(synthetic / "gmid"), coefficients)
    nmos, pmos, rppd = coefficients.nmos, coefficients.pmos, coefficients.rppd

    gm1, gm2 = transconductance(4, 20, 11.4e-6), transconductance(4, 20, 8.6e-6)
    gain = effective_gm() * rppd.resistance(0.5, 58, 1)
    factor = math.hypot(11.4e-6 / gm1, 8.6e-6 / gm2) / math.sqrt(2)
    load = 11.4e-6 / effective_gm()
    first = [nmos.pair_vt_sigma(10, 4, 2), factor * nmos.pair_beta_sigma(10, 4, 2), load * rppd.pair_sigma(0.5, 58, 1)]
    gm5, gm9, gm13 = transconductance(2, 12, 5e-6), transconductance(4, 8, 10e-6), transconductance(5, 5, 5e-6)
    second = [nmos.pair_vt_sigma(12, 2), 5e-6 / gm5 * nmos.pair_beta_sigma(12, 2),
              gm9 / gm5 * pmos.pair_vt_sigma(8, 4), 10e-6 / gm5 * pmos.pair_beta_sigma(8, 4),
              gm13 / gm5 * nmos.pair_vt_sigma(5, 5), 5e-6 / gm5 * nmos.pair_beta_sigma(5, 5)]
    expected = math.sqrt(sum(value**2 for value in first) + sum(value**2 for value in second) / gain**2)

    sigma = {corner: value for corner, figure, value, unit in rows if figure == "k1_offset_sigma"}
    assert list(sigma) == ["tt"]
    assert sigma["tt"] == pytest.approx(expected * 1e3, rel=1e-3)


def test_each_figure_at_the_corners_of_its_row(synthetic):
    rows, _ = predict.predict(SIZES, synthetic / "config.toml", predict.Tables(synthetic / "gmid"),
                              mismatch.load("/opt/pdk"))
    assert [(corner, figure) for corner, figure, _, _ in rows] == [
        ("tt", "k1_offset_sigma"), ("tt", "k1_threshold"), ("tt", "k1_current"),
        ("hot", "k1_threshold"), ("hot", "k1_current")]
    assert {unit for _, _, _, unit in rows} == {"mV", "uA"}


def test_missing_table_fails(synthetic, tmp_path):
    with pytest.raises(predict.PredictError, match="nmos tt: .*no such table"):
        predict.predict(SIZES, synthetic / "config.toml", predict.Tables(tmp_path), mismatch.load("/opt/pdk"))


def test_missing_device_fails(synthetic):
    sizes = copy.deepcopy(SIZES)
    del sizes["mos"]["mos"]
    with pytest.raises(predict.PredictError, match="no device mos.mos"):
        predict.predict(sizes, synthetic / "config.toml", predict.Tables(synthetic / "gmid"), mismatch.load("/opt/pdk"))


def test_missing_load_fails(synthetic):
    sizes = copy.deepcopy(SIZES)
    del sizes["res"]["r1"]
    with pytest.raises(predict.PredictError, match="sizes: no r1"):
        predict.predict(sizes, synthetic / "config.toml", predict.Tables(synthetic / "gmid"), mismatch.load("/opt/pdk"))


def test_row_with_undefined_corner_fails(synthetic, tmp_path):
    config = tmp_path / "config.toml"
    config.write_text(CONFIG.replace('corners = ["tt", "hot"]\n\n[[spec]]\nname = "k1_current"',
                                     'corners = ["tt", "nokit"]\n\n[[spec]]\nname = "k1_current"'))
    with pytest.raises(predict.PredictError, match="names corner nokit"):
        predict.predict(SIZES, config, predict.Tables(synthetic / "gmid"), mismatch.load("/opt/pdk"))


def test_missing_row_fails(synthetic, tmp_path):
    config = tmp_path / "config.toml"
    config.write_text(CONFIG.replace('name = "k1_current"', 'name = "k1_supply"'))
    with pytest.raises(predict.PredictError, match="has no row k1_current"):
        predict.predict(SIZES, config, predict.Tables(synthetic / "gmid"), mismatch.load("/opt/pdk"))


def test_command_writes_the_table(synthetic, tmp_path, capsys):
    out = tmp_path / "k1.csv"
    status = cli.main(["predict", "--sizes", str(ROOT / "tests" / "cases" / "sizes" / "base.toml"),
                       "--config", str(synthetic / "config.toml"), "--tables", str(synthetic / "gmid"),
                       "--out", str(out)])
    assert status == 0, capsys.readouterr().err
    lines = out.read_text().splitlines()
    assert lines[0].startswith("# generated by python -m sizer predict")
    assert lines[1] == "corner,figure,value,unit"
    assert lines[4].startswith("tt,k1_current,62.8")


def test_command_without_tables_writes_nothing(synthetic, tmp_path, capsys):
    out = tmp_path / "k1.csv"
    status = cli.main(["predict", "--config", str(synthetic / "config.toml"), "--tables", str(tmp_path / "none"),
                       "--out", str(out)])
    assert status == 1
    assert "no such table" in capsys.readouterr().err
    assert not out.exists()


def test_command_refuses_bad_sizes(synthetic, tmp_path, capsys):
    status = cli.main(["predict", "--sizes", str(ROOT / "tests" / "cases" / "sizes" / "garbled.toml"),
                       "--config", str(synthetic / "config.toml"), "--tables", str(synthetic / "gmid"),
                       "--out", str(tmp_path / "k1.csv")])
    assert status == 1
    assert "not valid TOML" in capsys.readouterr().err


# voff follower

FRONT_END = netlist.load_sizes(ROOT / "tests" / "cases" / "slope" / "front_end.toml")


class RecordingTable:
    def __init__(self, gm_id):
        self.gm_id, self.calls = gm_id, []

    def lookup(self, l_um, vds_v, **given):
        self.calls.append((l_um, vds_v, given))
        return {"gm_id": self.gm_id}


def test_follower_conductance_looks_up_its_own_bias():
    # 10 uA through mna / mnr and mpsf / mpr, both 1, into msf's 20 um in two 10 um fingers over
    # 2 um, drain at vss
    table = RecordingTable(gm_id=12.0)
    assert predict.follower_conductance(FRONT_END, table) == pytest.approx(120e-6, rel=1e-12)
    assert table.calls == [(2, predict.FOLLOWER_VDS, {"w_um": 10, "id_w": pytest.approx(0.5e-6, rel=1e-12)})]


@pytest.mark.parametrize("changes, current, width", [
    ({}, 10e-6, 20),
    ({("bias_mirror", "mos", "mpsf", "m"): 10}, 20e-6, 20),
    ({("reference", "mos", "msf", "m"): 2}, 10e-6, 40),
    ({("bias_mirror", "mos", "mna", "l"): 4}, 5e-6, 20),
])
def test_follower_conductance_by_hand(synthetic, changes, current, width):
    sizes = copy.deepcopy(FRONT_END)
    for (*keys, last), value in changes.items():
        table = sizes
        for key in keys:
            table = table[key]
        table[last] = value
    pmos = predict.Tables(synthetic / "gmid").get("pmos", "tt")
    assert predict.follower_conductance(sizes, pmos) == pytest.approx(transconductance(2, width, current), rel=2e-3)


def test_follower_conductance_grows_with_its_current(synthetic):
    pmos = predict.Tables(synthetic / "gmid").get("pmos", "tt")
    sizes = copy.deepcopy(FRONT_END)
    sizes["bias_mirror"]["mos"]["mpsf"]["m"] = 10
    assert predict.follower_conductance(sizes, pmos) > predict.follower_conductance(FRONT_END, pmos)


@pytest.mark.parametrize("removed, error, message", [
    (("reference", "mos", "msf"), predict.PredictError, "no reference.mos.msf with w and l"),
    (("reference", "mos", "msf", "l"), predict.PredictError, "no reference.mos.msf with w and l"),
    (("bias_mirror", "mos", "mpsf"), slope.SlopeError, "no bias_mirror.mos.mpsf with w and l"),
])
def test_follower_without_its_sizes_fails(synthetic, removed, error, message):
    sizes = copy.deepcopy(FRONT_END)
    table = sizes
    for key in removed[:-1]:
        table = table[key]
    del table[removed[-1]]
    with pytest.raises(error, match=message):
        predict.follower_conductance(sizes, predict.Tables(synthetic / "gmid").get("pmos", "tt"))


# load term against a second simulation: the K1 schematic at tt with XR1 a little longer and a
# little shorter, trip points by dc sweep, each XR1 read back as voltage over current

LOAD_STEP = 0.01
LOAD_TOLERANCE = 0.05
LOAD_LINE = re.compile(r"(?m)^XR1 vdd x1 sub rppd w=(\S+) l=(\S+)u b=(\S+)$")
LOAD_COPIES = {"nominal": 1.0, "long": 1 + LOAD_STEP, "short": 1 - LOAD_STEP}


def load_copies(text):
    match = LOAD_LINE.search(text)
    assert match and len(LOAD_LINE.findall(text)) == 1, "netlist/k1.spice has no single XR1 line"
    copies = []
    for name, scale in LOAD_COPIES.items():
        copy_text = text.replace(".subckt k1 ", f".subckt k1_{name} ", 1)
        length = float(match.group(2)) * scale
        copies.append(LOAD_LINE.sub(f"Vprobe vdd p1 0\nXR1 p1 x1 sub rppd w={match.group(1)} l={length:.9g}u "
                                    f"b={match.group(3)}", copy_text))
    return "\n".join(copies)


def simulate_load_step(folder):
    assert shutil.which("ngspice"), "ngspice is not installed"
    (folder / ".spiceinit").write_text("".join(
        f"osdi {KIT / 'osdi' / name}\n" for name in ("psp103.osdi", "r3_cmc.osdi")))
    (folder / "copies.spice").write_text(load_copies((ROOT / "netlist" / "k1.spice").read_text()))
    instances = "".join(f"I{name} vdd ib_{name} 10u\nX{name} inp inn flip out_{name} ib_{name} pd vdd vss k1_{name}\n"
                        for name in LOAD_COPIES)
    measures = "".join(
        f"meas dc trip_{name} find v(inp) when v(out_{name})=1.65 rise=1\n"
        f"let resistance_{name}_v = (v(vdd) - v(x{name}.x1)) / i(v.x{name}.vprobe)\n"
        f"meas dc resistance_{name} find resistance_{name}_v at=trip_{name}\n" for name in LOAD_COPIES)
    (folder / "load.sp").write_text(f"""* k1 load step
.lib {KIT / 'models' / 'cornerMOShv.lib'} mos_tt
.lib {KIT / 'models' / 'cornerRES.lib'} res_typ
.include copies.spice
.temp 27
Vdd vdd 0 3.3
Vss vss 0 0
Vinp inp 0 1.6
Vinn inn 0 1.6
Vflip flip 0 0
Vpd pd 0 0
{instances}
.control
set num_threads=1
dc vinp 1.62 1.68 1m
meas dc coarse find v(inp) when v(out_nominal)=1.65 rise=1
let lo = coarse - 4m
let hi = coarse + 4m
set lo = $&lo
set hi = $&hi
dc vinp $lo $hi 10u
{measures}
let point = trip_nominal
alter vinp dc = $&point
op
print @n.xnominal.xm1.nsg13_hv_nmos[gm] @n.xnominal.xm2.nsg13_hv_nmos[gm]
print @n.xnominal.xm1.nsg13_hv_nmos[ids] @n.xnominal.xm2.nsg13_hv_nmos[ids]
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", "load.sp"], cwd=folder, capture_output=True, text=True, timeout=300)
    log = result.stdout + result.stderr
    values = {}
    for name, value in re.findall(r"(?m)^(\w+|@n\.xnominal\.\w+\.nsg13_hv_nmos\[\w+\])\s+=\s+(\S+)$", log):
        values[name] = float(value)
    wanted = [f"{kind}_{name}" for kind in ("trip", "resistance") for name in LOAD_COPIES]
    assert all(name in values for name in wanted), log
    return values, log


@pytest.fixture(scope="module")
def load_step(tmp_path_factory):
    folder = tmp_path_factory.mktemp("load_step")
    values, log = simulate_load_step(folder)
    corners = [corner for corner in gmid.read_corners(ROOT / "signoff" / "detector.limits.toml") if corner["name"] == "tt"]
    gmid.sweep(corners, ["nmos", "pmos"], folder / "gmid", 2)
    point = predict.k1_operating_point(
        netlist.load_sizes(ROOT / "design" / "sizes.toml"), gmid.load_table(folder / "gmid", "nmos", "tt"),
        gmid.load_table(folder / "gmid", "pmos", "tt"), mismatch.load("/opt/pdk"), corners[0])

    # the trip point moves down as XR1 grows
    change = (values["resistance_long"] - values["resistance_short"]) / values["resistance_nominal"]
    simulated = (values["trip_short"] - values["trip_long"]) / change
    return values, point, simulated, log


def test_load_step_reads_back_as_its_relative_change(load_step):
    values, _, _, log = load_step
    change = (values["resistance_long"] - values["resistance_short"]) / values["resistance_nominal"]
    assert 0.9 * 2 * LOAD_STEP < change < 2 * LOAD_STEP, log


def test_load_term_against_simulation(load_step):
    _, point, simulated, _ = load_step
    assert predict.load_sensitivity(point) == pytest.approx(simulated, rel=LOAD_TOLERANCE)


def test_old_load_term_misses_the_simulation(load_step):
    # Itail / 2 over the mean of g1 and g2, the term before the mend
    _, point, simulated, _ = load_step
    old = (point["tail1"] / 2) / ((point["gm1"] + point["gm2"]) / 2)
    assert abs(old / simulated - 1) > LOAD_TOLERANCE


def test_load_term_of_the_simulated_operating_point(load_step):
    values, _, simulated, log = load_step
    device = "@n.xnominal.{}.nsg13_hv_nmos[{}]"
    gm1, gm2 = (values[device.format(name, "gm")] for name in ("xm1", "xm2"))
    point = {"i_load": values[device.format("xm1", "ids")], "gm_eff": 2 * gm1 * gm2 / (gm1 + gm2)}
    assert predict.load_sensitivity(point) == pytest.approx(simulated, rel=0.02), log
