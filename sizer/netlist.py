import math
import os
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import jinja2

from . import frontend, kit

DEFAULT_SIZES = "design/sizes.toml"

DEVICE_FIELDS = {
    "mos": ("w", "l", "ng", "m"),
    "res": ("w", "l", "b"),
    "tap": ("w", "l"),
    "cap": ("w", "l"),
}
BIAS_FIELDS = ("ibias",)


@dataclass(frozen=True)
class Cell:
    name: str
    groups: tuple
    # K1's tables stand at the top of the sizes file, every other cell has a table of its own
    table: str = ""

    @property
    def template(self):
        return f"sizer/templates/{self.name}.spice.j2"

    @property
    def out(self):
        return f"netlist/{self.name}.spice"


CELLS = {
    "k1": Cell("k1", ("bias", "mos", "res", "tap")),
    "bias_mirror": Cell("bias_mirror", ("mos", "res"), "bias_mirror"),
    "reference": Cell("reference", ("design", "mos", "res", "cap"), "reference"),
    "differentiator": Cell("differentiator", ("design", "mos", "res", "cap"), "differentiator"),
    "input_selector": Cell("input_selector", ("mos",), "input_selector"),
    "charge": Cell("charge", ("design", "mos", "cap"), "charge"),
    "k2": Cell("k2", ("design", "mos", "cap"), "k2"),
    "delay_latch": Cell("delay_latch", ("mos",), "delay_latch"),
    "detector": Cell("detector", ("mos",), "detector"),
}
CELL_TABLES = {cell.table: cell for cell in CELLS.values() if cell.table}


class SizesError(Exception):
    pass


class Problems:
    def __init__(self):
        self.lines = []

    def add(self, key, message):
        line = f"{key}: {message}"
        if line not in self.lines:
            self.lines.append(line)

    def __bool__(self):
        return bool(self.lines)


# reading the sizes

def load_sizes(path):
    return load_toml(path, "sizes file")


def load_toml(path, kind="file"):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise SizesError(f"{path}: no such {kind}") from None
    except OSError as error:
        raise SizesError(f"{path}: cannot be read ({error.strerror})") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SizesError(f"{path}: not valid TOML ({error})") from None


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def is_integer(value):
    return isinstance(value, int) and not isinstance(value, bool)


def check_positive(problems, key, value, what):
    if not is_number(value):
        problems.add(key, f"{what} must be a number, not {value!r}")
        return False
    if not math.isfinite(value):
        problems.add(key, f"{what} must be finite, not {value!r}")
        return False
    if value <= 0:
        problems.add(key, f"{what} must be positive, not {value!r}")
        return False
    return True


def check_count(problems, key, value, what, least):
    if not is_integer(value):
        problems.add(key, f"{what} must be an integer, not {value!r}")
        return False
    if value < least:
        bound = "positive" if least > 0 else "zero or more"
        problems.add(key, f"{what} must be {bound}, not {value!r}")
        return False
    return True


def check_minimum(problems, key, value, least, what):
    if value < least - kit.MARGIN:
        problems.add(key, f"{value:g} um is below the {what} of {least:g} um")


def check_mos(problems, key, table):
    w_ok = "w" in table and check_positive(problems, f"{key}.w", table["w"], "width")
    ng_ok = "ng" in table and check_count(problems, f"{key}.ng", table["ng"], "finger count", 1)
    if "l" in table and check_positive(problems, f"{key}.l", table["l"], "length"):
        check_minimum(problems, f"{key}.l", table["l"], kit.HV_MIN_LENGTH, "sg13_hv minimum length")
    if "m" in table:
        check_count(problems, f"{key}.m", table["m"], "multiplier", 1)

    if w_ok and ng_ok:
        finger = table["w"] / table["ng"]
        if finger < kit.HV_MIN_FINGER_WIDTH - kit.MARGIN:
            problems.add(
                f"{key}.w",
                f"finger width w/ng = {finger:g} um is below the sg13_hv minimum "
                f"of {kit.HV_MIN_FINGER_WIDTH:g} um",
            )


def check_res(problems, key, table):
    if "w" in table and check_positive(problems, f"{key}.w", table["w"], "width"):
        check_minimum(problems, f"{key}.w", table["w"], kit.RPPD_MIN_WIDTH, "rppd minimum width")
    if "l" in table:
        check_positive(problems, f"{key}.l", table["l"], "length")
    if "b" in table:
        check_count(problems, f"{key}.b", table["b"], "bend count", 0)


def check_cap(problems, key, table):
    for field, what in (("w", "width"), ("l", "length")):
        if field in table and check_positive(problems, f"{key}.{field}", table[field], what):
            check_minimum(problems, f"{key}.{field}", table[field], kit.CMIM_MIN_SIZE, "cap_cmim minimum")


def check_tap(problems, key, table):
    for field, what in (("w", "width"), ("l", "length")):
        if field in table and check_positive(problems, f"{key}.{field}", table[field], what):
            check_minimum(problems, f"{key}.{field}", table[field], kit.TAP_MIN_SIZE, "ptap1 and ntap1 minimum")


def check_devices(problems, group_key, group, content):
    if not isinstance(content, dict):
        problems.add(group_key, "must be a table of devices")
        return
    fields = DEVICE_FIELDS[group]
    for name, table in content.items():
        key = f"{group_key}.{name}"
        if not isinstance(table, dict):
            problems.add(key, "must be a device table")
            continue
        for field in table:
            if field not in fields:
                problems.add(f"{key}.{field}", f"unknown key (allowed: {', '.join(fields)})")
        if group == "mos":
            check_mos(problems, key, table)
        elif group == "res":
            check_res(problems, key, table)
        elif group == "cap":
            check_cap(problems, key, table)
        else:
            check_tap(problems, key, table)


def check_design(problems, group_key, content):
    if not isinstance(content, dict):
        problems.add(group_key, "must be a table")
        return
    for field, value in content.items():
        check_positive(problems, f"{group_key}.{field}", value, "design value")


def check_cell(problems, cell, content):
    if not isinstance(content, dict):
        problems.add(cell.table, "must be a table")
        return
    for group, value in content.items():
        key = f"{cell.table}.{group}"
        if group not in cell.groups:
            kind = "table" if isinstance(value, dict) else "key"
            problems.add(key, f"unknown {kind} (allowed: {', '.join(cell.groups)})")
        elif group == "design":
            check_design(problems, key, value)
        else:
            check_devices(problems, key, group, value)


def check_sizes(sizes, problems):
    k1 = CELLS["k1"]
    for group, content in sizes.items():
        if group in CELL_TABLES:
            check_cell(problems, CELL_TABLES[group], content)
            continue

        if group == "bias":
            if not isinstance(content, dict):
                problems.add(group, "must be a table")
                continue
            for field, value in content.items():
                if field not in BIAS_FIELDS:
                    problems.add(f"bias.{field}", "unknown key (allowed: ibias)")
                else:
                    check_positive(problems, f"bias.{field}", value, "current")
            continue

        if group not in k1.groups:
            kind = "table" if isinstance(content, dict) else "key"
            problems.add(group, f"unknown {kind} (allowed: {', '.join(k1.groups + tuple(CELL_TABLES))})")
            continue
        check_devices(problems, group, group, content)


# rendering

def format_number(value):
    if isinstance(value, float):
        return str(int(value)) if value.is_integer() else repr(value)
    return str(value)


ABSENT = object()


class Reads:
    def __init__(self):
        self.read = set()
        self.missing = []

    def miss(self, key):
        if key not in self.missing:
            self.missing.append(key)


class Recorder:
    """Hands sizes to the template and logs each key that it reads or misses."""

    def __init__(self, value, key, reads, report=False):
        self._value = value
        self._key = key
        self._reads = reads
        self._report = report

    def __getattr__(self, name):
        if name.startswith("__"):
            raise AttributeError(name)
        return self._child(name)

    def __getitem__(self, name):
        return self._child(name)

    def _child(self, name):
        key = f"{self._key}.{name}"

        # a missing table is reported once, not once for each key below it
        if self._value is ABSENT:
            if self._report:
                self._reads.miss(self._key)
            return Recorder(ABSENT, key, self._reads)
        if not isinstance(self._value, dict) or name not in self._value:
            self._reads.miss(key)
            return Recorder(ABSENT, key, self._reads)

        self._reads.read.add(key)
        value = self._value[name]
        if isinstance(value, dict):
            return Recorder(value, key, self._reads)
        if is_number(value):
            return format_number(value)
        return str(value)

    def __str__(self):
        return ""


def leaf_keys(table, prefix=""):
    for name, value in table.items():
        key = f"{prefix}{name}"
        if isinstance(value, dict):
            yield from leaf_keys(value, f"{key}.")
        else:
            yield key


def render(template_text, sizes, header, problems, cell=None):
    cell = cell or CELLS["k1"]
    environment = jinja2.Environment(
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
        autoescape=False,
    )
    try:
        template = environment.from_string(template_text)
    except jinja2.TemplateSyntaxError as error:
        raise SizesError(f"template line {error.lineno}: {error.message}") from None

    # a cell of its own table is reported with the table's name in front of every key
    prefix = f"{cell.table}." if cell.table else ""
    table = sizes.get(cell.table, ABSENT) if cell.table else sizes
    if table is ABSENT:
        problems.add(cell.table, "missing table")
        return ""

    reads = Reads()
    context = {"generated": header}
    for group in cell.groups:
        context[group] = Recorder(table.get(group, ABSENT), f"{prefix}{group}", reads, report=True)
    try:
        text = template.render(context)
    except jinja2.UndefinedError as error:
        raise SizesError(f"template: {error.message}") from None

    for key in reads.missing:
        parts = key[len(prefix):].split(".")
        if len(parts) == 1:
            problems.add(key, "missing table")
        elif len(parts) == 2 and parts[0] in DEVICE_FIELDS:
            problems.add(key, "missing device table")
        else:
            problems.add(key, "missing size")

    for relative in leaf_keys(table):
        parts = relative.split(".")
        group = parts[0]
        key = f"{prefix}{relative}"
        if group in CELL_TABLES and not cell.table:
            continue
        if group == "bias" and len(parts) == 2 and parts[1] in BIAS_FIELDS:
            if key not in reads.read:
                problems.add(key, "unknown key, the template does not read it")
        elif group == "design" and len(parts) == 2 and group in cell.groups:
            if key not in reads.read:
                problems.add(key, "unknown key, the template does not read it")
        elif group in DEVICE_FIELDS and group in cell.groups and len(parts) == 3:
            device = f"{prefix}{group}.{parts[1]}"
            if device not in reads.read:
                problems.add(device, "unknown table, the template has no such device")
            elif parts[2] in DEVICE_FIELDS[group] and key not in reads.read:
                problems.add(key, "unknown key, the template does not read it")

    return text


# command line

def shown(path):
    path = Path(path)
    if path.is_absolute():
        try:
            path = path.relative_to(Path.cwd())
        except ValueError:
            pass
    return path.as_posix()


def write(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)

    # write beside the target and rename, so a failed run never leaves half a netlist
    partial = path.with_name(path.name + ".partial")
    with open(partial, "w", encoding="utf-8", newline="\n") as handle:
        handle.write(text)
    os.replace(partial, path)


def build(sizes_path, template_path, out_path, cell_name="k1"):
    cell = CELLS[cell_name]
    sizes = load_sizes(sizes_path)
    try:
        template_text = Path(template_path).read_text(encoding="utf-8")
    except OSError as error:
        raise SizesError(f"{template_path}: cannot be read ({error.strerror})") from None

    problems = Problems()
    check_sizes(sizes, problems)
    command = f"python -m sizer netlist --sizes {shown(sizes_path)}"
    if cell.table:
        command += f" --cell {cell.name}"
    header = {
        "command": f"{command} --template {shown(template_path)} --out {shown(out_path)}",
        "sizes": shown(sizes_path),
        "template": shown(template_path),
        "derived": [],
    }

    # sizes that follow from an equation are worked out here and never read from the file
    if cell.table and not problems:
        sizes, header["derived"] = frontend.derive(cell, sizes, problems)
    if problems:
        return "", problems
    text = render(template_text, sizes, header, problems, cell)
    return text, problems


def run(args):
    if args.cell:
        names = [args.cell]
    elif args.template or args.out:
        names = ["k1"]
    else:
        names = list(CELLS)

    written = {}
    printed = set()
    status = 0
    for name in names:
        cell = CELLS[name]
        template = args.template or cell.template
        out = args.out or cell.out
        try:
            text, problems = build(args.sizes, template, out, name)
        except SizesError as error:
            print(f"sizer: {error}", file=sys.stderr)
            print(f"sizer: {out} not written", file=sys.stderr)
            status = 1
            continue

        if problems:
            # a problem of the file is found again for every cell, and printed once
            for line in problems.lines:
                if line not in printed:
                    print(f"sizer: {args.sizes}: {line}", file=sys.stderr)
                    printed.add(line)
            print(f"sizer: {out} not written, {len(problems.lines)} problem(s)", file=sys.stderr)
            status = 1
            continue
        written[out] = text

    # every netlist or none, so that a refused size never leaves the cells out of step
    if status:
        return status
    for out, text in written.items():
        write(out, text)
        print(f"sizer: wrote {out}")
    return 0


def add_parser(commands):
    parser = commands.add_parser("netlist", help="render the cell netlists from the sizes")
    parser.add_argument("--sizes", default=DEFAULT_SIZES, help=f"sizes file (default {DEFAULT_SIZES})")
    parser.add_argument("--cell", choices=list(CELLS), help="render this cell alone (default: every cell, or k1 with "
                        "--template or --out)")
    parser.add_argument("--template", help="Jinja2 template (default sizer/templates/CELL.spice.j2)")
    parser.add_argument("--out", help="netlist to write (default netlist/CELL.spice)")
    parser.set_defaults(run=run)
