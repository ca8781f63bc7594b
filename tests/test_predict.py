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
from sizer import current as supply
from sizer import frontend, gmid, mismatch, netlist, predict, slope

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


# detector current

CURRENT = netlist.load_sizes(ROOT / "tests" / "cases" / "predict" / "current.toml")
DETECTOR = {**SIZES, **netlist.load_sizes(ROOT / "tests" / "cases" / "predict" / "detector.toml")}
SMALL = ROOT / "tests" / "cases" / "predict" / "templates"
OXIDE = {"sg13_hv_nmos": 5e-15, "sg13_hv_pmos": 4e-15}


def test_block_currents_by_hand():
    # the pmos reference carries 8 uA. K1's bias 8 uA (5 / 5), each charge path 4.8 uA (3 / 5),
    # the voff resistor 16 uA (10 / 5), the follower 6.4 uA (4 / 5) and ik2 16 uA (10 / 5). K2
    # copies ik2 by 0.5 / 1.25 into its pmos reference, 6.4 uA, and that by 1, 0.5, 2, 0.5 and
    # 0.5 into its tails and replica, 51.2 uA in all
    terms = supply.block_currents(CURRENT, 70e-6, 3e-6)
    expected = {"bias mirror": 24.0, "voff resistor": 16.0, "voff follower": 6.4, "K1, two paths": 140.0,
                "charge, two paths": 9.6, "K2": 51.2, "logic": 3.0}
    assert {term: value * 1e6 for term, value in terms.items()} == pytest.approx(expected, rel=1e-12)
    assert sum(terms.values()) * 1e6 == pytest.approx(250.2, rel=1e-12)
    assert supply.k1_bias(CURRENT) == pytest.approx(8e-6, rel=1e-12)


@pytest.mark.parametrize("cell, device", [
    ("bias_mirror", "mnb"), ("bias_mirror", "mpvr"), ("bias_mirror", "mpk2"), ("k2", "mbp"), ("k2", "mt3"),
    ("k2", "mtr"),
])
def test_block_currents_without_a_device_fail(cell, device):
    sizes = copy.deepcopy(CURRENT)
    del sizes[cell]["mos"][device]
    with pytest.raises((supply.CurrentError, slope.SlopeError), match=f"no {cell}.mos.{device} with w and l"):
        supply.block_currents(sizes, 70e-6, 3e-6)


def test_block_currents_without_k2_fail():
    sizes = copy.deepcopy(CURRENT)
    del sizes["k2"]
    with pytest.raises(supply.CurrentError, match="no k2 table"):
        supply.block_currents(sizes, 70e-6, 3e-6)


# logic

SMALL_LOGIC = {"delay_latch": ("mn", "mp"), "detector": ("mn", "mp")}
SMALL_SIZES = {
    "detector": {"mos": {"mn": {"w": 1, "l": 0.6, "ng": 1, "m": 1}, "mp": {"w": 2, "l": 0.5, "ng": 1, "m": 1}}},
    "delay_latch": {"mos": {"mn": {"w": 1, "l": 0.6, "ng": 1, "m": 2}, "mp": {"w": 2, "l": 0.5, "ng": 1, "m": 1},
                            "mw": {"w": 10, "l": 2, "ng": 1, "m": 1}}},
}


def test_logic_capacitance_by_hand():
    # the detector's own inverter has 0.6 um2 of nmos and 1 um2 of pmos gate, each latch three
    # inverters of 1.2 um2 and 1 um2, and the latch's bias device is left out: 7.8 um2 at 5 fF/um2
    # and 7 um2 at 4 fF/um2 are 67 fF, which 3.3 V once a microsecond charge with 0.2211 uA
    capacitance = supply.logic_capacitance(SMALL_SIZES, OXIDE, mismatch.load("/opt/pdk"), SMALL, SMALL_LOGIC)
    assert capacitance == pytest.approx(67e-15, rel=1e-12)
    assert supply.logic_current(capacitance, 3.3) == pytest.approx(0.2211e-6, rel=1e-12)
    assert supply.cell_count(SMALL_SIZES, SMALL) == {"detector": 1, "delay_latch": 2}


@pytest.mark.parametrize("logic, sizes_change, message", [
    ({**SMALL_LOGIC, "delay_latch": ("mn", "mp", "mx")}, None, "delay_latch: no device line of mos.mx"),
    ({**SMALL_LOGIC, "k2": ("mln",)}, None, "no instance of k2"),
    (SMALL_LOGIC, ("delay_latch", "mp"), "no delay_latch.mos.mp with w and l"),
    (SMALL_LOGIC, ("detector", "mn"), "no detector.mos.mn with w and l"),
])
def test_logic_capacitance_that_cannot_be_counted_fails(logic, sizes_change, message):
    sizes = copy.deepcopy(SMALL_SIZES)
    if sizes_change:
        del sizes[sizes_change[0]]["mos"][sizes_change[1]]["l"]
    with pytest.raises(supply.CurrentError, match=message):
        supply.logic_capacitance(sizes, OXIDE, mismatch.load("/opt/pdk"), SMALL, logic)


def test_logic_capacitance_without_a_template_fails(tmp_path):
    (tmp_path / "detector.spice.j2").write_text((SMALL / "detector.spice.j2").read_text())
    with pytest.raises(supply.CurrentError, match="delay_latch.spice.j2: cannot be read"):
        supply.logic_capacitance(SMALL_SIZES, OXIDE, mismatch.load("/opt/pdk"), tmp_path, SMALL_LOGIC)


@pytest.mark.parametrize("name", list(supply.LOGIC))
def test_marked_templates_give_every_device_line_of_the_netlist(name):
    # the width marks must leave each cell with the device lines that sizer netlist writes
    cell = netlist.CELLS[name]
    sizes = DETECTOR
    problems = netlist.Problems()
    if cell.table:
        sizes, _ = frontend.derive(cell, DETECTOR, problems, mismatch.load("/opt/pdk"))
    assert not problems.lines
    rendered = netlist.render((ROOT / cell.template).read_text(), sizes,
                              {"command": "", "sizes": "", "template": "", "derived": []}, problems, cell)
    devices = [line for line in rendered.splitlines() if re.match(r"^X\S+\s.*\bsg13_hv_[np]mos\b", line)]
    marked = [line for line in supply.marked_lines(cell, sizes) if supply.DEVICE_LINE.match(line)]
    assert len(marked) == len(devices) > 0


def test_oxide_capacitance_of_the_kit():
    # 3.9 eps0 over 7.4256 nm and 6.945 nm
    oxide = supply.oxide_capacitance("/opt/pdk")
    assert oxide["sg13_hv_nmos"] == pytest.approx(4.6503e-15, rel=1e-4)
    assert oxide["sg13_hv_pmos"] == pytest.approx(4.9721e-15, rel=1e-4)


def kit_copy(tmp_path, edit):
    models = tmp_path / mismatch.MODELS
    models.mkdir(parents=True)
    text = (Path("/opt/pdk") / mismatch.MODELS / supply.PARAMETERS).read_text()
    (models / supply.PARAMETERS).write_text(edit(text))
    return tmp_path


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("'6.945e-09*sg13g2_hv_pmos_toxo'", "'6.9e-09*sg13g2_hv_pmos_toxo'", 1),
     "toxo of sg13_hv_pmos has 2 values, not one"),
    (lambda text: text.replace("'7.4256e-09*sg13g2_hv_nmos_toxo'", "7.4256e-09"), "toxo of sg13_hv_nmos has 0 values"),
    (lambda text: text.replace("epsroxo       =  3.9", "epsroxo       =  3.8", 1), "epsroxo has 2 values"),
])
def test_garbled_oxide_parameters_fail(tmp_path, edit, message):
    with pytest.raises(supply.CurrentError, match=message):
        supply.oxide_capacitance(kit_copy(tmp_path, edit))


def test_missing_oxide_parameters_fail(tmp_path):
    with pytest.raises(supply.CurrentError, match="sg13g2_moshv_parm.lib: no such file"):
        supply.oxide_capacitance(tmp_path)


# the prediction at each corner of its row

CURRENT_CONFIG = CONFIG + """
[[spec]]
name = "detector_current"
figure = "supply.idd_ua"
corners = ["tt", "hot"]
"""


@pytest.fixture(scope="module")
def current_config(synthetic):
    path = synthetic / "current.toml"
    path.write_text(CURRENT_CONFIG)
    return path


def test_detector_current_from_its_blocks(synthetic, current_config):
    # with the long-channel tables K1 draws 62.8 uA at 10 uA of bias, and the blocks of the design
    # ratios add 94 uA: iref and two copies of 10 uA, 10 uA each for the voff resistor and follower,
    # 6 uA for each charge path and 32 uA for K2
    kit = mismatch.load("/opt/pdk")
    oxide = supply.oxide_capacitance("/opt/pdk")
    rows, details = predict.predict_current(DETECTOR, current_config, predict.Tables(synthetic / "gmid"), kit, oxide)
    capacitance = supply.logic_capacitance(DETECTOR, oxide, kit)
    assert [(corner, figure, unit) for corner, figure, _, unit in rows] == [
        ("tt", "detector_current", "uA"), ("hot", "detector_current", "uA")]
    for (corner, _, value, _), vdd in zip(rows, (3.3, 3.0)):
        logic = capacitance * vdd * 1e6
        assert details[corner]["logic"] == pytest.approx(logic, rel=1e-12)
        assert details[corner]["K1, two paths"] == pytest.approx(125.6e-6, rel=1e-4)
        assert value == pytest.approx(94 + 125.6 + logic * 1e6, rel=1e-4)


def test_k1_current_follows_its_bias(synthetic, current_config):
    # mpk1 at 8 / 5 gives each K1 16 uA of bias, and every current of the long-channel K1 doubles
    sizes = copy.deepcopy(DETECTOR)
    sizes["bias_mirror"]["mos"]["mpk1"]["m"] = 10
    rows, details = predict.predict_current(sizes, current_config, predict.Tables(synthetic / "gmid"),
                                            mismatch.load("/opt/pdk"), OXIDE)
    assert details["tt"]["K1, two paths"] == pytest.approx(251.2e-6, rel=1e-4)


def test_detector_current_without_its_row_fails(synthetic):
    with pytest.raises(predict.PredictError, match="has no row detector_current"):
        predict.predict_current(DETECTOR, synthetic / "config.toml", predict.Tables(synthetic / "gmid"),
                                mismatch.load("/opt/pdk"), OXIDE)


def test_detector_current_at_an_undefined_corner_fails(synthetic, tmp_path):
    config = tmp_path / "config.toml"
    config.write_text(CURRENT_CONFIG.replace('figure = "supply.idd_ua"\ncorners = ["tt", "hot"]',
                                             'figure = "supply.idd_ua"\ncorners = ["tt", "ff_hot"]'))
    with pytest.raises(predict.PredictError, match="row detector_current names corner ff_hot"):
        predict.predict_current(DETECTOR, config, predict.Tables(synthetic / "gmid"), mismatch.load("/opt/pdk"), OXIDE)


def test_detector_current_without_a_mirror_device_fails(synthetic, current_config):
    sizes = copy.deepcopy(DETECTOR)
    del sizes["bias_mirror"]["mos"]["mpk2"]
    with pytest.raises(predict.PredictError, match="no bias_mirror.mos.mpk2 with w and l"):
        predict.predict_current(sizes, current_config, predict.Tables(synthetic / "gmid"),
                                mismatch.load("/opt/pdk"), OXIDE)


def test_command_writes_the_detector_current(synthetic, current_config, tmp_path, capsys):
    sizes = tmp_path / "sizes.toml"
    sizes.write_text((ROOT / "tests" / "cases" / "sizes" / "base.toml").read_text() + "\n"
                     + (ROOT / "tests" / "cases" / "predict" / "detector.toml").read_text())
    out = tmp_path / "k1.csv"
    status = cli.main(["predict", "--sizes", str(sizes), "--config", str(current_config),
                       "--tables", str(synthetic / "gmid"), "--out", str(out), "--verbose"])
    captured = capsys.readouterr()
    assert status == 0, captured.err
    rows = [line.split(",") for line in out.read_text().splitlines()[2:]]
    assert [(corner, figure) for corner, figure, _, _ in rows if figure == "detector_current"] == [
        ("tt", "detector_current"), ("hot", "detector_current")]
    assert "tt: detector current" in captured.out
    assert "bias mirror 30.00, voff resistor 10.00, voff follower 10.00, K1, two paths 125.60" in captured.out


def test_command_with_k1_alone_says_so(synthetic, current_config, tmp_path, capsys):
    out = tmp_path / "k1.csv"
    status = cli.main(["predict", "--sizes", str(ROOT / "tests" / "cases" / "sizes" / "base.toml"),
                       "--config", str(current_config), "--tables", str(synthetic / "gmid"), "--out", str(out)])
    captured = capsys.readouterr()
    assert status == 0, captured.err
    assert "detector_current" not in out.read_text()
    assert "has no detector table, so detector_current is not predicted" in captured.out


def test_command_with_a_broken_detector_writes_nothing(synthetic, current_config, tmp_path, capsys):
    sizes = tmp_path / "sizes.toml"
    text = (ROOT / "tests" / "cases" / "predict" / "detector.toml").read_text()
    assert "[k2.mos.mbr]\n" in text
    sizes.write_text((ROOT / "tests" / "cases" / "sizes" / "base.toml").read_text() + "\n"
                     + text.replace("[k2.mos.mbr]\n", "[k2.mos.mbx]\n"))
    out = tmp_path / "k1.csv"
    status = cli.main(["predict", "--sizes", str(sizes), "--config", str(current_config),
                       "--tables", str(synthetic / "gmid"), "--out", str(out)])
    assert status == 1
    assert not out.exists()
