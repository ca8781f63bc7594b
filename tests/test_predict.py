import copy
import importlib.util
import math
from pathlib import Path

import pytest

from sizer import __main__ as cli
from sizer import mismatch, netlist, predict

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


def test_threshold_is_threshold_current_over_pair_gm(synthetic):
    rows, _ = predict.predict(SIZES, synthetic / "config.toml", predict.Tables(synthetic / "gmid"),
                              mismatch.load("/opt/pdk"))
    gm_pair = (transconductance(4, 20, 11.4e-6) + transconductance(4, 20, 8.6e-6)) / 2
    threshold = {corner: value for corner, figure, value, unit in rows if figure == "k1_threshold"}
    assert threshold["tt"] == pytest.approx(2.8e-6 / gm_pair * 1e3, rel=1e-3)


def test_offset_sigma_by_hand(synthetic):
    coefficients = mismatch.load("/opt/pdk")
    rows, _ = predict.predict(SIZES, synthetic / "config.toml", predict.Tables(synthetic / "gmid"), coefficients)
    nmos, pmos, rppd = coefficients.nmos, coefficients.pmos, coefficients.rppd

    gm_pair = (transconductance(4, 20, 11.4e-6) + transconductance(4, 20, 8.6e-6)) / 2
    gain = gm_pair * rppd.resistance(0.5, 58, 1)
    ratio = 10e-6 / gm_pair
    first = [nmos.pair_vt_sigma(10, 4, 2), ratio * nmos.pair_beta_sigma(10, 4, 2), ratio * rppd.pair_sigma(0.5, 58, 1)]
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
