import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

from . import equations

MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
MOS_LIBRARY = "sg13g2_moshv_mismatch.lib"
RES_LIBRARY = "resistors_mod_mismatch.lib"
RES_CORNERS = "cornerRES.lib"
CAP_LIBRARY = "capacitors_mod.lib"
CAP_CORNERS = "cornerCAP.lib"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class MismatchError(Exception):
    pass


@dataclass(frozen=True)
class MosMismatch:
    """Local variation of one sg13_hv device, per the kit's agauss lines."""

    device: str
    avt_v_um: float
    abeta_um: float
    dw_um: float
    dl_um: float

    def pair_vt_sigma(self, w_um, l_um, m=1):
        return equations.pelgrom_sigma(coefficient=self.avt_v_um, width=w_um, length=l_um, multiplier=m)

    def pair_beta_sigma(self, w_um, l_um, m=1):
        # the width and length draws are absolute, one for each instance whatever its m
        area = equations.pelgrom_sigma(coefficient=self.abeta_um, width=w_um, length=l_um, multiplier=m)
        return math.hypot(area, math.sqrt(2) * self.dw_um / w_um, math.sqrt(2) * self.dl_um / l_um)


@dataclass(frozen=True)
class RppdMismatch:
    """rppd local variation (r3_cmc with sw_mman = 1) and its geometry terms."""

    smm_rsh_percent: float
    smm_w_um: float
    smm_l_um: float
    kappa: float
    ps_um: float
    dw_um: float
    rsh: dict
    tc1: float
    tc2: float
    tnom: float

    def effective(self, w_um, l_um, bends):
        weff = w_um + self.dw_um
        leff = (bends + 1) * l_um + (2 / self.kappa * weff + self.ps_um) * bends
        return weff, leff

    def resistance(self, w_um, l_um, bends, corner="typ", temp=27.0):
        if corner not in self.rsh:
            raise MismatchError(f"{RES_CORNERS}: no rsh_rppd for res_{corner}")
        weff, leff = self.effective(w_um, l_um, bends)
        delta = temp - self.tnom
        return self.rsh[corner] * leff / weff * (1 + self.tc1 * delta + self.tc2 * delta**2)

    def relative_sigma(self, w_um, l_um, bends, m=1):
        weff, leff = self.effective(w_um, l_um, bends)
        sheet = self.smm_rsh_percent / 100 / math.sqrt(m * leff * weff)
        width = self.smm_w_um / math.sqrt(m * leff) / weff
        length = self.smm_l_um / math.sqrt(m * weff) / leff
        return math.sqrt(sheet**2 + width**2 + length**2)

    def pair_sigma(self, w_um, l_um, bends, m=1):
        return math.sqrt(2) * self.relative_sigma(w_um, l_um, bends, m)


def models_dir(pdk_root=None):
    root = pdk_root or os.environ.get("PDK_ROOT")
    if not root:
        raise MismatchError("PDK_ROOT is not set")
    return Path(root) / MODELS


def read_text(path):
    try:
        return Path(path).read_text(encoding="utf-8", errors="replace")
    except FileNotFoundError:
        raise MismatchError(f"{path}: no such file") from None
    except OSError as error:
        raise MismatchError(f"{path}: cannot be read ({error.strerror})") from None


def strip_comments(text):
    lines = []
    for line in text.splitlines():
        if line.lstrip().startswith("*"):
            continue
        lines.append(line.split(";")[0])
    return "\n".join(lines)


def parameter(text, name, path):
    matches = re.findall(rf"(?<![\w.]){re.escape(name)}\s*=\s*({NUMBER})(?![\w.])", text)
    if not matches:
        raise MismatchError(f"{path}: no value for {name}")
    if len(set(matches)) > 1:
        raise MismatchError(f"{path}: {name} has several values ({', '.join(matches)})")
    return float(matches[0])


def read_mos(path, device):
    text = strip_comments(read_text(path))
    prefix = f"sg13g2_hv_{device}"
    return MosMismatch(
        device=device,
        avt_v_um=parameter(text, f"{prefix}_delvto_mm", path),
        abeta_um=parameter(text, f"{prefix}_factuo_mm", path),
        dw_um=parameter(text, f"{prefix}_dw_mm", path) * 1e6,
        dl_um=parameter(text, f"{prefix}_dl_mm", path) * 1e6,
    )


def subcircuit(text, name, path):
    match = re.search(rf"(?ims)^\.subckt\s+{name}\b(.*?)^\.ends\b", text)
    if not match:
        raise MismatchError(f"{path}: no subcircuit {name}")
    return match.group(1)


def section(text, name, path):
    match = re.search(rf"(?ims)^\.lib\s+{name}\s*$(.*?)^\.endl\b", text)
    if not match:
        raise MismatchError(f"{path}: no section {name}")
    return match.group(1)


def read_rppd(path, corners_path):
    body = subcircuit(strip_comments(read_text(path)), "rppd", path)

    weff = re.search(rf"(?m)\bweff\s*=\s*w\s*\+\s*({NUMBER})", body)
    if not weff:
        raise MismatchError(f"{path}: rppd has no weff = w + offset")

    corners_text = strip_comments(read_text(corners_path))
    rsh = {}
    for corner in ("typ", "wcs", "bcs"):
        rsh[corner] = parameter(section(corners_text, f"res_{corner}", corners_path), "rsh_rppd", corners_path)

    # the model card's tnom is the r3_cmc default unless the card sets it
    tnom = 27.0
    if re.search(r"(?<![\w.])tnom\s*=", body):
        tnom = parameter(body, "tnom", path)

    return RppdMismatch(
        smm_rsh_percent=parameter(body, "smm_rsh", path),
        smm_w_um=parameter(body, "smm_w", path),
        smm_l_um=parameter(body, "smm_l", path),
        kappa=parameter(body, "kappa", path),
        ps_um=parameter(body, "ps", path) * 1e6,
        dw_um=float(weff.group(1)) * 1e6,
        rsh=rsh,
        tc1=parameter(body, "tc1", path),
        tc2=parameter(body, "tc2", path),
        tnom=tnom,
    )


@dataclass(frozen=True)
class Cmim:
    """cap_cmim area and perimeter capacitance, in F/um2 and F/um, by corner."""

    carea: dict
    cjsw: float

    def capacitance(self, w_um, l_um, corner="typ"):
        if corner not in self.carea:
            raise MismatchError(f"{CAP_CORNERS}: no cap_carea for cap_{corner}")
        return self.carea[corner] * w_um * l_um + self.cjsw * 2 * (w_um + l_um)

    def square_side(self, capacitance, corner="typ"):
        """side in um of the square cap_cmim of the given capacitance."""
        if corner not in self.carea:
            raise MismatchError(f"{CAP_CORNERS}: no cap_carea for cap_{corner}")
        area, perimeter = self.carea[corner], 4 * self.cjsw
        return (-perimeter + math.sqrt(perimeter**2 + 4 * area * capacitance)) / (2 * area)


def product(text, name, path):
    """a parameter written as a number or a product of numbers (0.9*1.5E-15)."""
    match = re.search(rf"(?<![\w.]){re.escape(name)}\s*=\s*({NUMBER}(?:\s*\*\s*{NUMBER})*)(?![\w.*])", text)
    if not match:
        raise MismatchError(f"{path}: no value for {name}")
    value = 1.0
    for factor in match.group(1).split("*"):
        value *= float(factor)
    return value


def read_cmim(path, corners_path):
    body = subcircuit(strip_comments(read_text(path)), "cap_cmim", path)
    model = re.search(r"(?im)^\.model\s+cmim_core\s+C\s*\((.*?)\)", strip_comments(read_text(path)))
    if not model:
        raise MismatchError(f"{path}: no model cmim_core")
    if "cmim_core" not in body:
        raise MismatchError(f"{path}: cap_cmim does not use cmim_core")
    corners_text = strip_comments(read_text(corners_path))
    carea = {}
    for corner in ("typ", "wcs", "bcs"):
        carea[corner] = product(section(corners_text, f"cap_{corner}", corners_path), "cap_carea", corners_path)
    return Cmim(carea=carea, cjsw=parameter(model.group(1), "CJSW", path))


@dataclass(frozen=True)
class Coefficients:
    nmos: MosMismatch
    pmos: MosMismatch
    rppd: RppdMismatch
    cmim: Cmim
    sources: tuple


def load(pdk_root=None):
    directory = models_dir(pdk_root)
    mos_path = directory / MOS_LIBRARY
    res_path = directory / RES_LIBRARY
    corners_path = directory / RES_CORNERS
    cap_path = directory / CAP_LIBRARY
    cap_corners_path = directory / CAP_CORNERS
    return Coefficients(
        nmos=read_mos(mos_path, "nmos"),
        pmos=read_mos(mos_path, "pmos"),
        rppd=read_rppd(res_path, corners_path),
        cmim=read_cmim(cap_path, cap_corners_path),
        sources=(str(mos_path), str(res_path), str(corners_path), str(cap_path), str(cap_corners_path)),
    )
