import math
import shutil
from pathlib import Path

import pytest

from sizer import mismatch

KIT_MODELS = Path("/opt/pdk") / mismatch.MODELS
FILES = (mismatch.MOS_LIBRARY, mismatch.RES_LIBRARY, mismatch.RES_CORNERS, mismatch.CAP_LIBRARY, mismatch.CAP_CORNERS)


@pytest.fixture
def kit_copy(tmp_path, monkeypatch):
    """A PDK_ROOT holding copies of the five model files, which a test may change."""
    models = tmp_path / mismatch.MODELS
    models.mkdir(parents=True)
    for name in FILES:
        shutil.copy(KIT_MODELS / name, models / name)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    return models


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# the values that the parser reads from the kit, printed by the test for its log
def test_kit_coefficients(capsys):
    coefficients = mismatch.load("/opt/pdk")
    print(coefficients)
    assert (coefficients.nmos.avt_v_um, coefficients.nmos.abeta_um) == (0.007, 0.005)
    assert (coefficients.pmos.avt_v_um, coefficients.pmos.abeta_um) == (0.0045, 0.004)
    assert coefficients.nmos.dw_um == pytest.approx(0.003)
    assert coefficients.pmos.dl_um == pytest.approx(0.003)
    rppd = coefficients.rppd
    assert (rppd.smm_rsh_percent, rppd.smm_w_um, rppd.smm_l_um) == (1.5, 0.01, 0.01)
    assert (rppd.kappa, rppd.ps_um, rppd.dw_um) == (1.85, pytest.approx(0.18), pytest.approx(0.006))
    assert rppd.rsh == {"typ": 260.0, "wcs": 286.0, "bcs": 234.0}
    assert (rppd.tc1, rppd.tc2, rppd.tnom) == (170e-6, 0.4e-6, 27.0)


# K1's load, 0.5 um x 58 um with one bend: leff = 2 x 58 + (2 / 1.85 x 0.506 + 0.18) = 116.727 um
def test_rppd_resistance_by_hand():
    rppd = mismatch.load("/opt/pdk").rppd
    assert rppd.resistance(0.5, 58, 1) == pytest.approx(260 * 116.727027 / 0.506, rel=1e-6)
    assert rppd.resistance(0.5, 58, 1, "wcs", 125) == pytest.approx(
        286 * 116.727027 / 0.506 * (1 + 170e-6 * 98 + 0.4e-6 * 98**2), rel=1e-6)


# sheet 1.5% / sqrt(116.727 x 0.506), width 0.01 / sqrt(116.727) / 0.506, length
# 0.01 / sqrt(0.506) / 116.727, summed in squares, times sqrt(2) for the pair
def test_rppd_pair_sigma_by_hand():
    rppd = mismatch.load("/opt/pdk").rppd
    sheet = 0.015 / math.sqrt(116.727027 * 0.506)
    width = 0.01 / math.sqrt(116.727027) / 0.506
    length = 0.01 / math.sqrt(0.506) / 116.727027
    single = math.sqrt(sheet**2 + width**2 + length**2)
    assert rppd.pair_sigma(0.5, 58, 1) == pytest.approx(math.sqrt(2) * single, rel=1e-9)
    assert rppd.pair_sigma(0.5, 58, 1) == pytest.approx(0.00379, abs=0.00001)


def test_mos_pair_sigmas_by_hand():
    nmos = mismatch.load("/opt/pdk").nmos
    assert nmos.pair_vt_sigma(10, 4, 2) == pytest.approx(math.sqrt(2) * 0.007 / math.sqrt(80))
    area = math.sqrt(2) * 0.005 / math.sqrt(80)
    edges = math.sqrt(2) * math.hypot(0.003 / 10, 0.003 / 4)
    assert nmos.pair_beta_sigma(10, 4, 2) == pytest.approx(math.hypot(area, edges))


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(mismatch.MismatchError, match="PDK_ROOT is not set"):
        mismatch.load()


@pytest.mark.parametrize("name", FILES)
def test_missing_file_fails(kit_copy, name):
    (kit_copy / name).unlink()
    with pytest.raises(mismatch.MismatchError, match=f"{name}: no such file"):
        mismatch.load()


@pytest.mark.parametrize("name, old, new, message", [
    (mismatch.MOS_LIBRARY, ".param sg13g2_hv_nmos_delvto_mm  = 0.007", "", "no value for sg13g2_hv_nmos_delvto_mm"),
    (mismatch.MOS_LIBRARY, ".param sg13g2_hv_pmos_factuo_mm  = 0.004", "", "no value for sg13g2_hv_pmos_factuo_mm"),
    (mismatch.MOS_LIBRARY, "sg13g2_hv_nmos_delvto_mm  = 0.007", "sg13g2_hv_nmos_delvto_mm  = 0.0O7",
     "no value for sg13g2_hv_nmos_delvto_mm"),
    (mismatch.MOS_LIBRARY, ".param sg13g2_hv_nmos_dw_mm      = 3e-9",
     ".param sg13g2_hv_nmos_dw_mm = 3e-9\n.param sg13g2_hv_nmos_dw_mm = 4e-9", "has several values"),
    (mismatch.RES_LIBRARY, "+smm_rsh=1.5 ;", "+ ;", "no value for smm_rsh"),
    (mismatch.RES_LIBRARY, "kappa=1.85", "kappa=", "no value for kappa"),
    (mismatch.RES_LIBRARY, ".subckt rppd 1 2 bn", ".subckt rppx 1 2 bn", "no subcircuit rppd"),
    (mismatch.RES_CORNERS, ".LIB res_wcs\n", ".LIB res_worst\n", "no section res_wcs"),
    (mismatch.CAP_CORNERS, ".param cap_carea = 1.1*1.5E-15", ".param cap_carea = 1.1*", "no value for cap_carea"),
    (mismatch.CAP_CORNERS, ".LIB cap_bcs\n", ".LIB cap_best\n", "no section cap_bcs"),
    (mismatch.CAP_LIBRARY, "CJSW=40E-18", "CJSW=", "no value for CJSW"),
    (mismatch.CAP_LIBRARY, ".subckt cap_cmim PLUS MINUS", ".subckt cap_xmim PLUS MINUS", "no subcircuit cap_cmim"),
])
def test_missing_or_garbled_coefficient_fails(kit_copy, name, old, new, message):
    edit(kit_copy / name, old, new)
    with pytest.raises(mismatch.MismatchError, match=message):
        mismatch.load()


def test_unknown_resistor_corner_fails():
    rppd = mismatch.load("/opt/pdk").rppd
    with pytest.raises(mismatch.MismatchError, match="no rsh_rppd for res_nokit"):
        rppd.resistance(0.5, 58, 1, "nokit")


# 1.5 fF/um2 and 40 aF/um at cap_typ, 0.9 and 1.1 times the area term at bcs and wcs
def test_cmim_values_by_hand():
    cmim = mismatch.load("/opt/pdk").cmim
    assert cmim.carea == {"typ": pytest.approx(1.5e-15), "wcs": pytest.approx(1.65e-15), "bcs": pytest.approx(1.35e-15)}
    assert cmim.cjsw == pytest.approx(40e-18)
    assert cmim.capacitance(20, 30) == pytest.approx(1.5e-15 * 600 + 40e-18 * 100)
    assert cmim.capacitance(20, 30, "wcs") == pytest.approx(1.65e-15 * 600 + 40e-18 * 100)


# 1.5 s^2 + 0.16 s = 1000 (fF, um) gives s = 25.7666 um
@pytest.mark.parametrize("capacitance, corner", [(1e-12, "typ"), (2e-12, "typ"), (1e-12, "bcs")])
def test_cmim_square_side_gives_the_capacitance(capacitance, corner):
    cmim = mismatch.load("/opt/pdk").cmim
    side = cmim.square_side(capacitance, corner)
    assert cmim.capacitance(side, side, corner) == pytest.approx(capacitance, rel=1e-12)
    if (capacitance, corner) == (1e-12, "typ"):
        assert side == pytest.approx((-0.16 + math.sqrt(0.16**2 + 4 * 1.5 * 1000)) / 3, rel=1e-9)


def test_unknown_capacitor_corner_fails():
    cmim = mismatch.load("/opt/pdk").cmim
    with pytest.raises(mismatch.MismatchError, match="no cap_carea for cap_nokit"):
        cmim.capacitance(10, 10, "nokit")
    with pytest.raises(mismatch.MismatchError, match="no cap_carea for cap_nokit"):
        cmim.square_side(1e-12, "nokit")
