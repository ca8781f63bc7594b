import re
import tomllib
from pathlib import Path

import pytest
from conftest import run_k1

ROOT = Path(__file__).resolve().parent.parent
LIMITS = tomllib.loads((ROOT / "signoff" / "detector.limits.toml").read_text())
K1_CORNERS = next(row["corners"] for row in LIMITS["spec"] if row["name"] == "k1_offset_sigma")
CORNERS = {corner["name"]: corner for corner in LIMITS["corner"] if corner["name"] in K1_CORNERS}
VALUE = re.compile(r"^@n\.xdut\.(xm\w+)\.nsg13_hv_[np]mos\[(\w+)\] = (\S+)$", re.M)
NMOS = ["xm1", "xm2", "xm5", "xm6", "xm7", "xm13", "xm14"]
PMOS = ["xm9", "xm10", "xm11", "xm12"]


def operating_point(folder, corner, control):
    """Device values of the schematic K1 at a corner, as the control lines print them."""
    log = run_k1(folder, corner, control)
    values = {}
    for device, name, value in VALUE.findall(log):
        values.setdefault(device, {})[name] = abs(float(value))
    return values, log


def probes(names, devices_n=NMOS, devices_p=PMOS):
    lines = ["print " + " ".join(f"@n.xdut.{device}.nsg13_hv_nmos[{name}]" for name in names) for device in devices_n]
    lines += ["print " + " ".join(f"@n.xdut.{device}.nsg13_hv_pmos[{name}]" for name in names) for device in devices_p]
    return "\n".join(lines)


# the folded sources must exceed the tail, or the branch that the pair steers away from
# starves, its node floats and dc sweeps through it fail to converge
@pytest.mark.parametrize("corner", sorted(CORNERS))
@pytest.mark.parametrize("differential", [0.4, -0.4])
def test_folded_branches_keep_current_when_steered(tmp_path, corner, differential):
    control = f"alter vinp dc = {1.6 + differential}\nop\n" + probes(["ids"])
    values, log = operating_point(tmp_path, CORNERS[corner], control)
    assert {"xm7", "xm11", "xm12"} <= set(values), log
    least = min(values["xm11"]["ids"], values["xm12"]["ids"])
    assert least >= 0.3 * values["xm7"]["ids"], values


# at the trip point the two pairs and the second-stage tail cascode are saturated, and the folded
# sources and the mirror, which sit on the self-biased cascodes, are within 20 mV of saturation
@pytest.mark.parametrize("corner", sorted(CORNERS))
def test_second_stage_headroom_at_trip_point(tmp_path, corner):
    half = CORNERS[corner]["vdd"] / 2
    control = (f"dc vinp 1.62 1.68 0.1m\nmeas dc trip find v(inp) when v(out)={half} rise=1\n"
               "let point = trip\nalter vinp dc = $&point\nop\n" + probes(["vds", "vdss"]))
    values, log = operating_point(tmp_path, CORNERS[corner], control)
    assert set(NMOS + PMOS) <= set(values), log
    margin = {device: value["vds"] - value["vdss"] for device, value in values.items()}
    for device in ("xm1", "xm2", "xm5", "xm6", "xm7"):
        assert margin[device] >= 0.0, margin
    for device in ("xm9", "xm10", "xm13", "xm14"):
        assert margin[device] >= -0.02, margin
