import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from .netlist import SizesError, load_toml, shown, write

DEFAULT_LIMITS = "signoff/detector.limits.toml"
DEFAULT_OUT = "build/gmid"

DEVICES = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}
LENGTHS_UM = (0.45, 0.6, 1.0, 2.0, 4.0, 8.0)
# the wide table stands for every finger of 10 um or more. The narrow ones follow the kit's
# narrow-channel effect: at 0.56 um the nmos carries 26% (tt) to 60% (ff_cold) more current per
# um than at 10 um, for the same bias.
WIDTHS_UM = (0.5, 2.0, 10.0)
WIDTH_UM = 10.0
FINGERS = 1
STEP_V = 0.01
LOW_VDS_V = 0.3
QUANTITIES = ("ids", "gm", "gds", "vth")
COLUMNS = ("w_um", "l_um", "vds_v", "vgs_v", "id_a", "id_w_a_um", "gm_s", "gds_s", "gm_id", "gm_gds", "vth_v")

# guards against a hung ngspice only, as every sweep is bounded by its point count
TIMEOUT_S = 600

ERROR_LINE = re.compile(r"\berror\b|\baborted\b", re.I)
RELATIVE = 1e-9


class GmidError(Exception):
    pass


def kit_models():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    return root / "osdi", root / "models"


def number(value):
    return f"{value:.9g}"


# corners

def kit_processes():
    library = kit_models()[1] / "cornerMOShv.lib"
    try:
        text = library.read_text(encoding="utf-8", errors="replace")
    except OSError as error:
        raise GmidError(f"{library}: cannot be read ({error.strerror})") from None
    return set(re.findall(r"^\.lib\s+mos_(\S+)", text, re.I | re.M))


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def read_corners(limits_path):
    """Corners of the limits file as dicts of name, process, vdd, temp, res and cap, in file order."""
    try:
        limits = load_toml(limits_path, "limits file")
    except SizesError as error:
        raise GmidError(str(error)) from None

    tables = limits.get("corner")
    if not isinstance(tables, list) or not tables:
        raise GmidError(f"{limits_path}: no [[corner]] tables")

    processes = kit_processes()
    corners = []
    problems = []
    for index, table in enumerate(tables, 1):
        name = table.get("name") if isinstance(table, dict) else None
        label = f"corner {name}" if isinstance(name, str) and name else f"corner {index}"
        if not isinstance(table, dict) or not isinstance(name, str) or not name:
            problems.append(f"{label}: no name")
            continue
        missing = [key for key in ("process", "vdd", "temp") if key not in table]
        if missing:
            problems.append(f"{label}: no {', '.join(missing)}")
            continue
        if not is_number(table["vdd"]) or table["vdd"] <= 0:
            problems.append(f"{label}: vdd must be a positive number, not {table['vdd']!r}")
            continue
        if not is_number(table["temp"]):
            problems.append(f"{label}: temp must be a number, not {table['temp']!r}")
            continue
        if table["process"] not in processes:
            problems.append(f"{label}: process {table['process']!r} has no section mos_{table['process']} "
                            f"in the kit's cornerMOShv.lib")
            continue
        if any(corner["name"] == name for corner in corners):
            problems.append(f"{label}: given twice")
            continue
        corners.append({"name": name, "process": table["process"],
                        "vdd": float(table["vdd"]), "temp": float(table["temp"]),
                        "res": table.get("res", "typ"), "cap": table.get("cap", "typ")})

    if problems:
        raise GmidError("\n".join(f"{limits_path}: {line}" for line in problems))
    return corners


# deck

def drain_voltages(vdd):
    return tuple(sorted({LOW_VDS_V, round(vdd / 2, 9), round(vdd - LOW_VDS_V, 9)}))


class Plan:
    """One ngspice run: every width and length at each drain voltage of one device at one corner."""

    def __init__(self, device, corner, lengths=LENGTHS_UM, step=STEP_V, widths=WIDTHS_UM, vds_values=None):
        self.device = device
        self.corner = corner
        self.widths = tuple(sorted(widths))
        self.lengths = tuple(sorted(lengths))
        self.vds_values = tuple(sorted(vds_values)) if vds_values else drain_voltages(corner["vdd"])
        self.step = step
        self.points = round(corner["vdd"] / step) + 1
        triples = [(width, length, vds) for width in self.widths for length in self.lengths
                   for vds in self.vds_values]
        self.instances = [(f"xm{index}", *triple) for index, triple in enumerate(triples, 1)]

    @property
    def label(self):
        return f"{self.device} {self.corner['name']}"

    def vector(self, instance, quantity):
        return f"@n.{instance}.n{DEVICES[self.device]}[{quantity}]"

    def vectors(self):
        return [self.vector(instance, quantity) for instance, *_ in self.instances for quantity in QUANTITIES]

    def deck(self):
        corner = self.corner
        models = kit_models()[1]
        model = DEVICES[self.device]
        lines = [
            f"* gm/ID sweep of {model}, corner {corner['name']}",
            f".lib {models / 'cornerMOShv.lib'} mos_{corner['process']}",
            f".temp {number(corner['temp'])}",
        ]

        # the pmos keeps source and bulk at 0 and takes negative gate and drain voltages,
        # so the one sweep runs 0 to vdd for both devices
        if self.device == "nmos":
            lines.append("vgs g 0 0")
        else:
            lines.append("vgs 0 g 0")
        for index, vds in enumerate(self.vds_values, 1):
            lines.append(f"vds{index} d{index} 0 {number(vds)}" if self.device == "nmos"
                         else f"vds{index} 0 d{index} {number(vds)}")
        for instance, width, length, vds in self.instances:
            drain = f"d{self.vds_values.index(vds) + 1}"
            lines.append(f"{instance} {drain} g 0 0 {model} w={number(width)}u l={number(length)}u "
                         f"ng={FINGERS} m=1")

        vectors = self.vectors()
        lines.append(".save " + " ".join(vectors))
        lines += [
            ".control",
            "set num_threads=1",
            "set wr_singlescale",
            "set wr_vecnames",
            f"dc vgs 0 {number(corner['vdd'])} {number(self.step)}",
            "wrdata sweep.txt " + " ".join(vectors),
            ".endc",
            ".end",
        ]
        return "\n".join(lines) + "\n"

    def spiceinit(self):
        osdi = kit_models()[0]
        return "".join(f"osdi {osdi / name}\n" for name in ("psp103.osdi", "r3_cmc.osdi"))


# sweep output

def parse_sweep(path, plan):
    """Rows of a wrdata file as {vector: array}, with the sweep under 'vgs'."""
    where = f"{plan.label}: {shown(path)}"
    try:
        lines = Path(path).read_text(encoding="utf-8", errors="replace").splitlines()
    except OSError as error:
        raise GmidError(f"{where}: cannot be read ({error.strerror})") from None
    lines = [line for line in lines if line.strip()]
    if not lines:
        raise GmidError(f"{where}: empty sweep output")

    names = lines[0].split()
    expected = plan.vectors()
    if not names or names[0] != "v-sweep":
        raise GmidError(f"{where}: header does not start with v-sweep")
    lost = [name for name in expected if name not in names[1:]]
    if lost:
        missing = sorted({(width, length, vds) for instance, width, length, vds in plan.instances
                          for quantity in QUANTITIES if plan.vector(instance, quantity) in lost})
        shown_lost = ", ".join(f"W {number(width)} um L {number(length)} um Vds {number(vds)} V"
                               for width, length, vds in missing)
        raise GmidError(f"{where}: truncated, no vectors for {shown_lost}")
    if len(names) != len(expected) + 1:
        raise GmidError(f"{where}: header has {len(names) - 1} vectors, the deck saves {len(expected)}")

    rows = []
    for line_number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(names):
            raise GmidError(f"{where}: line {line_number} has {len(fields)} columns, the header {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            bad = next(field for field in fields if not is_float(field))
            raise GmidError(f"{where}: line {line_number}: {bad!r} is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise GmidError(f"{where}: line {line_number}: a value is not finite")
        rows.append(values)

    if len(rows) != plan.points:
        raise GmidError(f"{where}: truncated, {len(rows)} sweep points where the sweep gives {plan.points}")

    data = np.array(rows)
    sweep = data[:, 0]
    grid = np.arange(plan.points) * plan.step
    if np.max(np.abs(sweep - grid)) > plan.step * 1e-3:
        raise GmidError(f"{where}: sweep values do not run 0 to {number(plan.corner['vdd'])} V "
                        f"in {number(plan.step)} V steps")

    columns = {name: data[:, index] for index, name in enumerate(names)}
    columns["vgs"] = np.round(grid, 9)
    return columns


def is_float(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def table_rows(plan, columns):
    rows = []
    for instance, width, length, vds in plan.instances:
        current = np.abs(columns[plan.vector(instance, "ids")])
        gm = np.abs(columns[plan.vector(instance, "gm")])
        gds = np.abs(columns[plan.vector(instance, "gds")])
        vth = np.abs(columns[plan.vector(instance, "vth")])
        if np.any(current <= 0) or np.any(gds <= 0):
            raise GmidError(f"{plan.label}: W {number(width)} um L {number(length)} um Vds {number(vds)} V has a zero drain "
                            f"current or output conductance, gm/ID or gm/gds is undefined")
        for index, vgs in enumerate(columns["vgs"]):
            rows.append((width, length, vds, vgs, current[index], current[index] / width, gm[index], gds[index],
                         gm[index] / current[index], gm[index] / gds[index], vth[index]))
    return rows


def header_line(plan):
    corner = plan.corner
    settings = {
        "device": plan.device,
        "corner": corner["name"],
        "process": corner["process"],
        "vdd": number(corner["vdd"]),
        "temp": number(corner["temp"]),
        "widths_um": ",".join(number(width) for width in plan.widths),
        "ng": FINGERS,
        "lengths_um": ",".join(number(length) for length in plan.lengths),
        "vds_v": ",".join(number(vds) for vds in plan.vds_values),
        "step_v": number(plan.step),
    }
    text = " ".join(f"{key}={value}" for key, value in settings.items())
    return (f"# generated file, do not edit: python -m sizer gmid --corner {corner['name']} "
            f"--device {plan.device}, from {text}")


def write_table(path, plan, rows):
    lines = [header_line(plan), ",".join(COLUMNS)]
    lines += [",".join(number(value) for value in row) for row in rows]
    write(path, "\n".join(lines) + "\n")


# running ngspice

def run_plan(plan, out_dir):
    folder = Path(out_dir) / "run" / f"{plan.device}_{plan.corner['name']}"
    folder.mkdir(parents=True, exist_ok=True)
    output = folder / "sweep.txt"
    output.unlink(missing_ok=True)
    (folder / ".spiceinit").write_text(plan.spiceinit(), encoding="utf-8")
    (folder / "gmid.sp").write_text(plan.deck(), encoding="utf-8")

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    log = folder / "ngspice.log"
    try:
        result = subprocess.run(["ngspice", "-b", "gmid.sp"], cwd=folder, env=environment,
                                stdin=subprocess.DEVNULL, capture_output=True, text=True,
                                errors="replace", timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise GmidError(f"{plan.label}: ngspice still running after {TIMEOUT_S} s, stopped "
                        f"(run folder {shown(folder)})") from None
    except OSError as error:
        raise GmidError(f"{plan.label}: ngspice cannot be started ({error.strerror})") from None
    log.write_text(result.stdout + result.stderr, encoding="utf-8")

    if result.returncode != 0:
        raise GmidError(f"{plan.label}: ngspice exited with status {result.returncode}, see {shown(log)}")
    errors = [line.strip() for line in (result.stdout + result.stderr).splitlines() if ERROR_LINE.search(line)]
    if errors:
        raise GmidError(f"{plan.label}: ngspice reported {errors[0]!r}, see {shown(log)}")
    if not output.exists():
        raise GmidError(f"{plan.label}: ngspice wrote no sweep output, see {shown(log)}")

    rows = table_rows(plan, parse_sweep(output, plan))
    path = Path(out_dir) / f"{plan.device}_{plan.corner['name']}.csv"
    write_table(path, plan, rows)
    return path


def sweep_plans(plans, out_dir, jobs):
    if shutil.which("ngspice") is None:
        runs = ", ".join(plan.label for plan in plans)
        raise GmidError(f"ngspice not found on PATH, no table swept ({runs})")

    paths = []
    failures = []
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = [pool.submit(run_plan, plan, out_dir) for plan in plans]
        for future in futures:
            try:
                paths.append(future.result())
            except GmidError as error:
                failures.append(str(error))
    if failures:
        raise GmidError("\n".join(failures))
    return paths


def sweep(corners, devices, out_dir, jobs):
    """Sweeps each device at each corner, one ngspice process each, and returns the table paths."""
    return sweep_plans([Plan(device, corner) for corner in corners for device in devices], out_dir, jobs)


# tables

def bracket(values, value, what, unit, scale=None):
    """Indices and weights of the table points on either side of value, interpolated in scale."""
    low, high = values[0], values[-1]
    if not low - RELATIVE * max(1.0, abs(low)) <= value <= high + RELATIVE * max(1.0, abs(high)):
        raise GmidError(f"{what} {value:g} {unit} is outside the table's {low:g} to {high:g} {unit}")
    for index, point in enumerate(values):
        if abs(value - point) <= RELATIVE * max(1.0, abs(point)):
            return [(index, 1.0)]
    upper = next(index for index, point in enumerate(values) if point > value)
    scale = scale or (lambda x: x)
    share = (scale(value) - scale(values[upper - 1])) / (scale(values[upper]) - scale(values[upper - 1]))
    return [(upper - 1, 1.0 - float(share)), (upper, float(share))]


def width_bracket(widths, width):
    # fingers wider than the widest table take its values, as the narrow-channel effect has gone
    if width >= widths[-1]:
        return [(len(widths) - 1, 1.0)]
    return bracket(widths, width, "W", "um", scale=lambda x: 1.0 / x)


class Table:
    def __init__(self, device, corner, vdd, settings, widths, lengths, vds_values, vgs, data):
        self.device = device
        self.corner = corner
        self.vdd = vdd
        self.settings = settings
        self.widths = widths
        self.lengths = lengths
        self.vds_values = vds_values
        self.vgs = vgs
        self.data = data

    def curves(self, w_um, l_um, vds_v):
        weights = [(width, length, drain, width_weight * length_weight * drain_weight)
                   for width, width_weight in width_bracket(self.widths, w_um)
                   for length, length_weight in bracket(self.lengths, l_um, "L", "um", scale=math.log)
                   for drain, drain_weight in bracket(self.vds_values, vds_v, "Vds", "V")]
        combined = {}
        for name in ("log_id_w", "gm_id", "gm_gds", "vth_v"):
            combined[name] = sum(weight * self.data[name][width, length, drain]
                                 for width, length, drain, weight in weights)
        return combined

    def lookup(self, l_um, vds_v, *, w_um=WIDTH_UM, vgs_v=None, id_w=None):
        """Values of a finger w_um wide and l_um long at drain voltage vds_v, at gate voltage vgs_v
        or current density id_w.

        Between two lengths of the table every value is interpolated linearly in log(L), between
        two widths linearly in 1/W, between two drain voltages linearly in Vds, and along the Vgs
        sweep linearly in Vgs. The current density is interpolated as log(ID/W) throughout. A
        finger wider than the widest table takes that table. Given id_w, the Vgs is found on the
        rising part of the interpolated curve that ends at its highest current. Nothing else is
        extrapolated: a width below the narrowest, or a length, Vds, Vgs or current density outside
        the table raises GmidError.
        """
        if (vgs_v is None) == (id_w is None):
            raise GmidError("lookup takes exactly one of vgs_v and id_w")
        try:
            curves = self.curves(w_um, l_um, vds_v)
            log_id_w = curves["log_id_w"]
            if id_w is not None:
                if not id_w > 0:
                    raise GmidError(f"ID/W {id_w:g} A/um must be positive")
                top = int(np.argmax(log_id_w))
                start = top
                while start > 0 and log_id_w[start - 1] < log_id_w[start]:
                    start -= 1
                low, high = math.exp(log_id_w[start]), math.exp(log_id_w[top])
                if not low * (1 - RELATIVE) <= id_w <= high * (1 + RELATIVE):
                    raise GmidError(f"ID/W {id_w:g} A/um is outside the table's {low:g} to {high:g} A/um "
                                    f"at W {w_um:g} um, L {l_um:g} um, Vds {vds_v:g} V")
                vgs_v = float(np.interp(math.log(id_w), log_id_w[start:top + 1], self.vgs[start:top + 1]))
            elif not self.vgs[0] - RELATIVE <= vgs_v <= self.vgs[-1] + RELATIVE:
                raise GmidError(f"Vgs {vgs_v:g} V is outside the table's {self.vgs[0]:g} to {self.vgs[-1]:g} V")
        except GmidError as error:
            raise GmidError(f"{self.device} {self.corner}: {error}") from None

        return {
            "vgs_v": float(vgs_v),
            "id_w_a_um": math.exp(float(np.interp(vgs_v, self.vgs, log_id_w))),
            "gm_id": float(np.interp(vgs_v, self.vgs, curves["gm_id"])),
            "gm_gds": float(np.interp(vgs_v, self.vgs, curves["gm_gds"])),
            "vth_v": float(np.interp(vgs_v, self.vgs, curves["vth_v"])),
        }


def table_path(directory, device, corner):
    return Path(directory) / f"{device}_{corner}.csv"


def parse_list(text):
    return tuple(float(item) for item in text.split(","))


def load_table(directory, device, corner):
    path = table_path(directory, device, corner)
    where = f"{device} {corner}: {shown(path)}"
    try:
        lines = path.read_text(encoding="utf-8").splitlines()
    except FileNotFoundError:
        raise GmidError(f"{where}: no such table, run python -m sizer gmid") from None
    except (OSError, UnicodeDecodeError) as error:
        raise GmidError(f"{where}: cannot be read ({error})") from None

    if len(lines) < 2 or not lines[0].startswith("#"):
        raise GmidError(f"{where}: no comment line with the sweep settings")
    settings = dict(re.findall(r"(\w+)=(\S+)", lines[0]))
    try:
        vdd = float(settings["vdd"])
        step = float(settings["step_v"])
        widths = tuple(sorted(parse_list(settings["widths_um"])))
        lengths = tuple(sorted(parse_list(settings["lengths_um"])))
        vds_values = tuple(sorted(parse_list(settings["vds_v"])))
    except (KeyError, ValueError) as error:
        raise GmidError(f"{where}: comment line lacks or garbles a sweep setting ({error})") from None
    if settings.get("device") != device or settings.get("corner") != corner:
        raise GmidError(f"{where}: comment line names device {settings.get('device')} "
                        f"corner {settings.get('corner')}")
    if lines[1].split(",") != list(COLUMNS):
        raise GmidError(f"{where}: header row is not {','.join(COLUMNS)}")

    points = round(vdd / step) + 1
    grid = np.round(np.arange(points) * step, 9)
    curves = {(width, length, vds): {} for width in widths for length in lengths for vds in vds_values}
    for line_number, line in enumerate(lines[2:], 3):
        fields = line.split(",")
        if len(fields) != len(COLUMNS):
            raise GmidError(f"{where}: line {line_number} has {len(fields)} columns, the header {len(COLUMNS)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise GmidError(f"{where}: line {line_number} holds a field that is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise GmidError(f"{where}: line {line_number}: a value is not finite")
        key = (values[0], values[1], values[2])
        label = f"W {values[0]:g} um L {values[1]:g} um Vds {values[2]:g} V"
        if key not in curves:
            raise GmidError(f"{where}: line {line_number}: {label} is not in the sweep settings")
        index = round(values[3] / step)
        if not 0 <= index < points or abs(values[3] - grid[index]) > step * 1e-3:
            raise GmidError(f"{where}: line {line_number}: Vgs {values[3]:g} V is not on the sweep grid")
        if index in curves[key]:
            raise GmidError(f"{where}: line {line_number}: {label} Vgs {values[3]:g} V given twice")
        if values[5] <= 0:
            raise GmidError(f"{where}: line {line_number}: ID/W must be positive")
        curves[key][index] = values

    for (width, length, vds), rows in curves.items():
        if len(rows) != points:
            raise GmidError(f"{where}: truncated, W {width:g} um L {length:g} um Vds {vds:g} V has "
                            f"{len(rows)} of {points} points")

    data = {name: np.empty((len(widths), len(lengths), len(vds_values), points))
            for name in ("log_id_w", "gm_id", "gm_gds", "vth_v")}
    for (width, length, vds), rows in curves.items():
        ordered = np.array([rows[index] for index in range(points)])
        place = (widths.index(width), lengths.index(length), vds_values.index(vds))
        data["log_id_w"][place] = np.log(ordered[:, 5])
        data["gm_id"][place] = ordered[:, 8]
        data["gm_gds"][place] = ordered[:, 9]
        data["vth_v"][place] = ordered[:, 10]
    return Table(device, corner, vdd, settings, widths, lengths, vds_values, grid, data)


def table_is_current(directory, plan):
    try:
        table = load_table(directory, plan.device, plan.corner["name"])
    except GmidError:
        return False
    expected = dict(re.findall(r"(\w+)=(\S+)", header_line(plan)))
    return table.settings == expected


# plot

LINE_STYLES = ["-", "--", ":", "-.", (0, (6, 2, 1, 2, 1, 2)), (0, (10, 3)), (0, (1, 4))]
MARKERS = ["o", "s", "^", "v", "D", "x", "+"]


def plot(tables, device, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.lines import Line2D

    figure, (density_axes, gain_axes) = plt.subplots(1, 2, figsize=(13, 5.5))
    colours = plt.get_cmap("viridis")(np.linspace(0, 0.9, len(LENGTHS_UM)))
    for corner_index, table in enumerate(tables):
        style = {"linestyle": LINE_STYLES[corner_index % len(LINE_STYLES)],
                 "marker": MARKERS[corner_index % len(MARKERS)],
                 "markevery": 0.1, "markersize": 4, "markerfacecolor": "none", "linewidth": 1}
        drain = int(np.argmin([abs(vds - table.vdd / 2) for vds in table.vds_values]))
        wide = table.widths.index(WIDTH_UM)
        for length_index, length in enumerate(table.lengths):
            density = np.exp(table.data["log_id_w"][wide, length_index, drain])
            gm_id = table.data["gm_id"][wide, length_index, drain]
            gm_gds = table.data["gm_gds"][wide, length_index, drain]
            colour = colours[list(LENGTHS_UM).index(length)] if length in LENGTHS_UM else "grey"

            # the gain curve is drawn from the peak of gm/ID up, because below the peak it folds
            # back on itself
            channel = density > 1e-12
            density_axes.plot(density[channel], gm_id[channel], color=colour, **style)
            peak = int(np.argmax(np.where(channel, gm_id, -np.inf)))
            gain_axes.plot(gm_id[peak:], gm_gds[peak:], color=colour, **style)

    density_axes.set_xscale("log")
    density_axes.set_xlabel("ID/W (A/um)")
    density_axes.set_ylabel("gm/ID (1/V)")
    gain_axes.set_yscale("log")
    gain_axes.set_xlabel("gm/ID (1/V)")
    gain_axes.set_ylabel("gm/gds (V/V)")
    for axes in (density_axes, gain_axes):
        axes.grid(True, which="both", alpha=0.3)

    length_handles = [Line2D([], [], color=colours[index], label=f"L {length:g} um")
                      for index, length in enumerate(LENGTHS_UM)]
    corner_handles = [Line2D([], [], color="black", linestyle=LINE_STYLES[index % len(LINE_STYLES)],
                             marker=MARKERS[index % len(MARKERS)], markerfacecolor="none", markersize=4,
                             linewidth=1, label=table.corner) for index, table in enumerate(tables)]
    density_axes.legend(handles=length_handles, title="length", fontsize=8)
    gain_axes.legend(handles=corner_handles, title="corner", fontsize=8)
    figure.suptitle(f"{DEVICES[device]}, W {WIDTH_UM:g} um, Vds = VDD/2, source and bulk tied")
    figure.tight_layout()

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=110)
    plt.close(figure)
    return path


# command line

def select_corners(corners, names, limits_path):
    if not names:
        return corners
    known = {corner["name"]: corner for corner in corners}
    unknown = [name for name in names if name not in known]
    if unknown:
        raise GmidError(f"unknown corner {', '.join(unknown)} (corners of {limits_path}: {', '.join(known)})")
    return [known[name] for name in dict.fromkeys(names)]


def run(args):
    start = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    devices = [args.device] if args.device else list(DEVICES)
    try:
        if args.jobs is not None and args.jobs < 1:
            raise GmidError(f"-j {args.jobs}: at least one job is needed")
        corners = select_corners(read_corners(args.limits), args.corner, args.limits)
        plans = [Plan(device, corner) for corner in corners for device in devices]

        # with --plot, complete tables of the same corner settings are kept and not swept again
        if args.plot:
            plans = [plan for plan in plans if not table_is_current(args.out, plan)]
        if plans:
            sweep_plans(plans, args.out, args.jobs or os.cpu_count() or 1)

        pictures = []
        if args.plot:
            for device in devices:
                tables = [load_table(args.out, device, corner["name"]) for corner in corners]
                pictures.append(plot(tables, device, Path(args.out) / f"gmid_{device}.png"))
    except GmidError as error:
        for line in str(error).splitlines():
            print(f"sizer gmid: {line}", file=sys.stderr)
        return 1

    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall = time.monotonic() - start
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    for picture in pictures:
        print(f"sizer gmid: wrote {shown(picture)}")
    count = len(corners) * len(devices)
    kept = f", {count - len(plans)} kept without sweeping" if count != len(plans) else ""
    noun = "table" if count == 1 else "tables"
    print(f"sizer gmid: {count} {noun} in {shown(args.out)}{kept}, {wall:.1f} s wall, {cpu:.1f} s CPU")
    return 0


def add_arguments(parser):
    parser.add_argument("--corner", action="append", metavar="NAME",
                        help="corner of the limits file, can be repeated (default every corner)")
    parser.add_argument("--device", choices=list(DEVICES), help="device to sweep (default both)")
    parser.add_argument("--out", default=DEFAULT_OUT, help=f"folder of the tables (default {DEFAULT_OUT})")
    parser.add_argument("-j", "--jobs", type=int, metavar="N",
                        help="ngspice processes run side by side (default the number of cores)")
    parser.add_argument("--limits", default=DEFAULT_LIMITS, help=f"limits file with the corners (default {DEFAULT_LIMITS})")
    parser.add_argument("--plot", action="store_true",
                        help="draw gm/ID against ID/W and gm/gds against gm/ID, one PNG per device. "
                             "Tables that are present, complete and of the same corner settings are "
                             "plotted without sweeping again.")
    parser.set_defaults(run=run)


def add_parser(commands):
    parser = commands.add_parser("gmid", help="sweep gm/ID tables of sg13_hv_nmos and sg13_hv_pmos per corner")
    add_arguments(parser)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sizer gmid",
                                     description="gm/ID tables of the sg13_hv devices per corner.")
    add_arguments(parser)
    args = parser.parse_args(argv)
    return args.run(args)
