import argparse
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sizer import equations, gmid, mismatch  # noqa: E402

EDGES_NS = (10, 25, 50, 100)
HEIGHT = re.compile(r"^height_([hl])_(rise|fall)_(\d+)_mv = (.*)$")
DEVICE = re.compile(r"^X(R|C)H\s.*\b(rppd|cap_cmim)\s+w=(\S+?)u\s+l=(\S+?)u(?:\s+b=(\d+))?\s*$")


class HeightError(Exception):
    pass


def read_heights(log_path):
    try:
        text = Path(log_path).read_text(encoding="utf-8", errors="replace")
    except OSError as error:
        raise HeightError(f"{log_path}: cannot be read ({error.strerror})") from None

    heights = {}
    for line in text.splitlines():
        match = HEIGHT.match(line.strip())
        if not match:
            continue
        line_name, direction, edge, value = match.groups()
        try:
            height = float(value)
        except ValueError:
            height = math.nan
        if not math.isfinite(height):
            raise HeightError(f"{log_path}: height_{line_name}_{direction}_{edge}_mv is not a number: {value!r}")
        key = (line_name, direction, int(edge))
        if key in heights:
            raise HeightError(f"{log_path}: height_{line_name}_{direction}_{edge}_mv printed twice")
        heights[key] = height

    wanted = [(line_name, direction, edge) for edge in EDGES_NS for line_name in "hl" for direction in ("rise", "fall")]
    missing = [f"height_{line}_{direction}_{edge}_mv" for line, direction, edge in wanted if (line, direction, edge) not in heights]
    if missing:
        raise HeightError(f"{log_path}: no {', '.join(missing)}")
    return heights


def read_filter(netlist_path):
    """w, l and b of the canh filter's rppd and w and l of its cap_cmim, from the netlist."""
    try:
        text = Path(netlist_path).read_text(encoding="utf-8")
    except OSError as error:
        raise HeightError(f"{netlist_path}: cannot be read ({error.strerror})") from None
    devices = {}
    for line in text.splitlines():
        match = DEVICE.match(line.strip())
        if match:
            kind, model, width, length, bends = match.groups()
            try:
                devices[kind] = (float(width), float(length), int(bends or 0))
            except ValueError:
                raise HeightError(f"{netlist_path}: cannot read the sizes of {line.strip()!r}") from None
    for kind, name in (("R", "XRH rppd"), ("C", "XCH cap_cmim")):
        if kind not in devices:
            raise HeightError(f"{netlist_path}: no {name} line")
    return devices["R"], devices["C"]


def corner_values(limits_path, name, resistor, capacitor, pdk_root=None):
    try:
        corners = {corner["name"]: corner for corner in gmid.read_corners(limits_path)}
    except gmid.GmidError as error:
        raise HeightError(str(error)) from None
    if name not in corners:
        raise HeightError(f"{limits_path}: no corner {name}")
    corner = corners[name]
    try:
        kit = mismatch.load(pdk_root)
        resistance = kit.rppd.resistance(*resistor, corner=corner["res"], temp=corner["temp"])
        capacitance = kit.cmim.capacitance(*capacitor[:2], corner=corner["cap"])
    except mismatch.MismatchError as error:
        raise HeightError(str(error)) from None
    return resistance, capacitance


def main(argv=None):
    parser = argparse.ArgumentParser(description="pulse heights of the pulse bench against the exact ramp response")
    parser.add_argument("--log", default=None, help="ngspice output of benches/pulse.sp (default $SIGNOFF_DIR/run.log)")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"), help="corner (default $SIGNOFF_CORNER)")
    parser.add_argument("--netlist", default=str(ROOT / "netlist" / "differentiator.spice"))
    parser.add_argument("--limits", default=str(ROOT / "signoff" / "detector.limits.toml"))
    args = parser.parse_args(argv)

    log = args.log
    if log is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("pulse_heights: no --log and no SIGNOFF_DIR", file=sys.stderr)
            return 1
        log = Path(folder) / "run.log"
    if not args.corner:
        print("pulse_heights: no --corner and no SIGNOFF_CORNER", file=sys.stderr)
        return 1

    try:
        heights = read_heights(log)
        resistor, capacitor = read_filter(args.netlist)
        resistance, capacitance = corner_values(args.limits, args.corner, resistor, capacitor)
    except HeightError as error:
        print(f"pulse_heights: {error}", file=sys.stderr)
        return 1

    print(f"filter_kohm = {resistance / 1e3:.4f}")
    print(f"filter_pf = {capacitance * 1e12:.4f}")

    # the 10 ns pulse of canh gives the filter node's time constant, R (C + node), because the
    # plateau R C dV/dt does not depend on the node's own capacitance
    plateau = resistance * capacitance / 10e-9
    fraction = heights[("h", "rise", 10)] * 1e-3 / plateau
    if not 0 < fraction < 1:
        print(f"pulse_heights: the 10 ns height of canh is {fraction:.3f} of the plateau", file=sys.stderr)
        return 1
    loaded = -10e-9 / math.log1p(-fraction)
    print(f"node_pf = {(loaded / resistance - capacitance) * 1e12:.4f}")
    for edge in EDGES_NS:
        expected = equations.ramp_peak(resistance=resistance, capacitance=capacitance, swing=1.0,
                                       rise_time=edge * 1e-9) * 1e3
        print(f"height_exact_{edge}_mv = {expected:.3f}")
        for line_name in "hl":
            for direction in ("rise", "fall"):
                error = (heights[(line_name, direction, edge)] / expected - 1) * 100
                print(f"height_error_pct = {error:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
