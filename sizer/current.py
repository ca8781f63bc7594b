import re
from pathlib import Path

import jinja2

from . import frontend, mismatch, netlist, slope

FIGURE = "detector_current"
UNIT = "uA"

# bit rate of the supply bench's sequence
BIT_RATE = 1e6

TEMPLATES = Path(__file__).resolve().parent / "templates"
PARAMETERS = "sg13g2_moshv_parm.lib"
VACUUM = 8.8541878128e-12

# devices whose gates swing rail to rail with the sequence or a K1 output, by cell. The flip
# inverter of K1, the power-down devices and the clamps of K2 hold their state
LOGIC = {
    "k1": ("mo1n", "mo1p", "mo2n", "mo2p"),
    "input_selector": ("mln", "mlp", "mtn", "mtp"),
    "charge": ("mln", "mlp", "mtn", "mtp", "mk", "mkd", "ms"),
    "k2": ("mln", "mlp", "ms", "me4", "mw4", "mxn", "mxp", "men", "mep"),
    "delay_latch": ("mn", "mp", "mns", "mps", "mtn", "mtp"),
    "detector": ("mn", "mp"),
}

# the stage tails of K2 and the replica that sets its inputs' common level during auto-zero
K2_TAILS = ("mt1", "mt2", "mt3", "mt4", "mtr")

DEVICE_LINE = re.compile(r"^X\S+\s.*\b(sg13_hv_[np]mos)\s+w=@(\w+)@u\b")
CELL_LINE = re.compile(r"^X\S+\s.*\s(\w+)\s*$")


class CurrentError(Exception):
    pass


# bias plan

def ratio(sizes, cell, output, reference):
    """W m / L of a mirror output over that of its reference"""
    table = sizes.get(cell)
    if not isinstance(table, dict):
        raise CurrentError(f"sizes: no {cell} table")
    try:
        return slope.mirror_factor(table, cell, output) / slope.mirror_factor(table, cell, reference)
    except slope.SlopeError as error:
        raise CurrentError(str(error)) from None


def mirror_output(sizes, output):
    try:
        return slope.mirror_output(sizes, output)
    except slope.SlopeError as error:
        raise CurrentError(str(error)) from None


def k1_bias(sizes):
    """current into each K1's ibias pin, in A"""
    return mirror_output(sizes, "mpk1")


def k2_current(sizes):
    """ik2 into the nmos diode, its copy into the pmos reference, and the tails that copy that"""
    k2 = mirror_output(sizes, "mpk2")
    reference = k2 * ratio(sizes, "k2", "mbr", "mbn")
    tails = sum(reference * ratio(sizes, "k2", tail, "mbp") for tail in K2_TAILS)
    return k2 + reference + tails


def block_currents(sizes, k1_current, logic_current):
    """Mean current of each block from vdd and iref, in A. k1_current is that of one K1 with its
    own bias at the current of the bias mirror, and logic_current the switching average."""
    iref = slope.REFERENCE
    return {
        "bias mirror": iref * (1 + ratio(sizes, "bias_mirror", "mna", "mnr")
                               + ratio(sizes, "bias_mirror", "mnb", "mnr")),
        "voff resistor": mirror_output(sizes, "mpvr"),
        "voff follower": mirror_output(sizes, "mpsf"),
        "K1, two paths": 2 * k1_current,
        "charge, two paths": 2 * mirror_output(sizes, "mpch"),
        "K2": k2_current(sizes),
        "logic": logic_current,
    }


# logic

def oxide_capacitance(pdk_root=None):
    """Gate oxide capacitance of sg13_hv_nmos and sg13_hv_pmos at mos_tt, in F/um2."""
    path = mismatch.models_dir(pdk_root) / PARAMETERS
    try:
        text = mismatch.strip_comments(mismatch.read_text(path))
    except mismatch.MismatchError as error:
        raise CurrentError(str(error)) from None
    permittivity = set(re.findall(rf"(?<![\w.])epsroxo\s*=\s*({mismatch.NUMBER})(?![\w.])", text))
    if len(permittivity) != 1:
        raise CurrentError(f"{path}: epsroxo has {len(permittivity)} values, not one")
    relative = float(permittivity.pop())
    capacitance = {}
    for device in ("nmos", "pmos"):
        found = set(re.findall(rf"(?<![\w.])toxo\s*=\s*'({mismatch.NUMBER})\s*\*\s*sg13g2_hv_{device}_toxo'", text))
        if len(found) != 1:
            raise CurrentError(f"{path}: toxo of sg13_hv_{device} has {len(found)} values, not one")
        capacitance[f"sg13_hv_{device}"] = VACUUM * relative / float(found.pop()) * 1e-12
    return capacitance


class Marked:
    """A size group handed to a template. Device widths come out as @NAME@, so that each device line
    names the size table that it took, and every other value as it stands."""

    def __init__(self, value, name=None, mark=False):
        self.value, self.name, self.mark = value, name, mark

    def __getattr__(self, key):
        if key.startswith("__"):
            raise AttributeError(key)
        return self[key]

    def __getitem__(self, key):
        if self.mark and key == "w":
            return f"@{self.name}@"
        value = self.value.get(key, {}) if isinstance(self.value, dict) else {}
        if isinstance(value, dict):
            return Marked(value, key, mark=self.mark or self.name == "mos")
        return netlist.format_number(value)

    def __str__(self):
        return ""


def marked_lines(cell, sizes, templates=TEMPLATES):
    table = sizes.get(cell.table, {}) if cell.table else sizes
    context = {"generated": {"command": "", "sizes": "", "template": "", "derived": []}}
    for group in cell.groups:
        context[group] = Marked(table.get(group, {}), group)
    path = Path(templates) / f"{cell.name}.spice.j2"
    try:
        text = jinja2.Environment(autoescape=False).from_string(path.read_text(encoding="utf-8")).render(context)
    except OSError as error:
        raise CurrentError(f"{path}: cannot be read ({error.strerror})") from None
    except jinja2.TemplateError as error:
        raise CurrentError(f"{path}: {error}") from None
    return text.splitlines()


def cell_count(sizes, templates=TEMPLATES):
    """instances of each cell in the detector, with the detector itself"""
    counts = {"detector": 1}
    for line in marked_lines(netlist.CELLS["detector"], sizes, templates):
        match = CELL_LINE.match(line)
        if match and match.group(1) in netlist.CELLS:
            counts[match.group(1)] = counts.get(match.group(1), 0) + 1
    return counts


def logic_capacitance(sizes, oxide, kit, templates=TEMPLATES, logic=None):
    """Gate capacitance that the logic of the detector charges, in F, W L m of each device times the
    oxide capacitance of its type. Overlap, junction and wiring capacitance are left out."""
    logic = LOGIC if logic is None else logic
    counts = cell_count(sizes, templates)
    total = 0.0
    for name, devices in logic.items():
        if not counts.get(name):
            raise CurrentError(f"the detector template has no instance of {name}")
        cell = netlist.CELLS[name]
        problems = netlist.Problems()
        derived = sizes
        if cell.table:
            derived, _ = frontend.derive(cell, sizes, problems, kit)
        if problems:
            raise CurrentError("sizes: " + "; ".join(problems.lines))
        table = (derived.get(cell.table, {}) if cell.table else derived).get("mos", {})
        found = set()
        for line in marked_lines(cell, derived, templates):
            match = DEVICE_LINE.match(line)
            if not match or match.group(2) not in devices:
                continue
            key = match.group(2)
            entry = table.get(key)
            if not isinstance(entry, dict) or not all(field in entry for field in ("w", "l")):
                raise CurrentError(f"sizes: no {cell.table + '.' if cell.table else ''}mos.{key} with w and l")
            found.add(key)
            total += counts[name] * entry["w"] * entry.get("m", 1) * entry["l"] * oxide[match.group(1)]
        unused = [key for key in devices if key not in found]
        if unused:
            raise CurrentError(f"{name}: no device line of mos.{', mos.'.join(unused)} in its template")
    return total


def logic_current(capacitance, vdd, bit_rate=BIT_RATE):
    """Each logic gate is taken as charged and discharged once a bit."""
    return capacitance * vdd * bit_rate
