import csv
import itertools
import math
import re
import sys

from scipy.stats import chi2

DEFAULT_PREDICTIONS = "build/predict/k1.csv"
DEFAULT_SIGNOFF = "build/signoff/detector/spec/values.csv"
DEFAULT_OFFSET = "build/compare/offset_tt/spec/values.csv"
DEFAULT_OFFSET_LIST = [DEFAULT_OFFSET]
DEFAULT_CORNERS = "tt,ss_hot,ff_cold"
DEFAULT_PENDING_LIST = "signoff/pending"
DEFAULT_FIGURES = "k1_current,k1_threshold,charge_slope,pair_slope_10,pair_slope_50,pair_slope_100"
SIGMA_FIGURE = "k1_offset_sigma"
TOLERANCE = 0.20
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
STATISTIC = re.compile(r"^(.*), (\S+) of (\d+) samples$")
SETTING = re.compile(r"^(\w+)=(\S+)$")
SPICE_NUMBER = re.compile(rf"^({NUMBER})(meg|[tgkmunpf])?$", re.IGNORECASE)
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class CompareError(Exception):
    pass


def parse_number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise CompareError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise CompareError(f"{where}: {text!r} is not finite")
    return value


def read_rows(path, header):
    try:
        with open(path, encoding="utf-8", newline="") as handle:
            lines = [line for line in handle if not line.startswith("#")]
    except FileNotFoundError:
        raise CompareError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise CompareError(f"{path}: cannot be read ({error})") from None

    rows = list(csv.reader(lines))
    if not rows or rows[0] != header:
        raise CompareError(f"{path}: the header is not {','.join(header)}")
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(header):
            raise CompareError(f"{path}: row {number} has {len(row)} fields, not {len(header)}")
    return rows[1:]


def spice_number(text):
    """a number with an optional SPICE scale (10n, 9.5u, 3.0), or None"""
    match = SPICE_NUMBER.match(text)
    if not match:
        return None
    value = float(match.group(1)) * SCALES.get((match.group(2) or "").lower(), 1.0)
    return float(f"{value:.12g}")


def place(text, where):
    """Corner and settings of a where field, "tt" or "tt edge=10n vdd=3.0", as a key. A setting
    that reads as a number is kept as one, so 10n and 1e-08 name the same edge."""
    fields = text.split()
    if not fields or not re.fullmatch(r"\w+", fields[0]):
        raise CompareError(f"{where}: {text!r} names no corner")
    settings = {}
    for field in fields[1:]:
        match = SETTING.match(field)
        if not match:
            raise CompareError(f"{where}: {text!r} has a setting {field!r} that is not NAME=VALUE")
        name, value = match.groups()
        if name in settings:
            raise CompareError(f"{where}: {text!r} sets {name} twice")
        number = spice_number(value)
        settings[name] = value if number is None else number
    return fields[0], tuple(sorted(settings.items()))


def read_predictions(path):
    predictions = {}
    for corner, figure, value, unit in read_rows(path, ["corner", "figure", "value", "unit"]):
        key = (figure, place(corner, f"{path}: {figure}"))
        if key in predictions:
            raise CompareError(f"{path}: {figure} at {corner} is given twice")
        predictions[key] = (parse_number(value, f"{path}: {figure} at {corner}"), unit)
    return predictions


def read_values(path, rows):
    """Figures of the given rows of a signoff values.csv, each a list by (row, place), with the
    netlist and sample count. A bench may print a figure more than once at a place, and each of
    them is held against the prediction."""
    values = {}
    for row, where, value, unit, netlist in read_rows(path, ["row", "where", "value", "unit", "netlist"]):
        if row not in rows:
            continue
        samples = None
        text = where
        match = STATISTIC.match(where)
        if match:
            # rows with other statistics (3sigma, mean) are not compared
            if match.group(2) != "sigma":
                continue
            text, samples = match.group(1), int(match.group(3))
        key = (row, place(text, f"{path}: {row}"))
        number = parse_number(value, f"{path}: {row} at {where}")
        values.setdefault(key, []).append((number, unit, netlist, samples))
    return values


def sigma_band(samples, confidence=0.95):
    """Relative 95% interval of a sigma estimated from samples (chi-square, n - 1 degrees)."""
    degrees = samples - 1
    tail = (1 - confidence) / 2
    low = math.sqrt(degrees / chi2.ppf(1 - tail, degrees)) - 1
    high = math.sqrt(degrees / chi2.ppf(tail, degrees)) - 1
    return low, high


def judge(predicted, simulated, tolerance):
    if simulated == 0:
        raise CompareError("a simulated value of zero gives no ratio")
    ratio = predicted / simulated
    return ratio, abs(ratio - 1) <= tolerance + 1e-12


def compare(predictions, checks, tolerance):
    """Lines, the count of misses and the count of checks whose row the values do not hold. A check
    is (figure, where, values, samples or None)."""
    lines, misses, absent = [], 0, 0
    width = max([8] + [len(where) for _, where, _, _ in checks])
    for figure, where, values, samples in checks:
        key = (figure, place(where, "compare"))
        if key not in predictions:
            raise CompareError(f"no prediction of {figure} at {where}")
        predicted, unit = predictions[key]

        # a row that the sign-off run does not hold at all is reported, and fails the run unless
        # it is pending. a row that it holds at other places only is a broken run
        if key not in values:
            if any(row == figure for row, _ in values):
                raise CompareError(f"no simulated {figure} at {where}")
            absent += 1
            lines.append(f"{figure:16s} {where:{width}s} predicted {predicted:9.4g} {unit:5s} "
                         f"simulated      none {'':5s}              MISSING, the values hold no row {figure}")
            continue

        judged = []
        for simulated, simulated_unit, netlist, count in values[key]:
            if unit != simulated_unit:
                raise CompareError(f"{figure} at {where}: predicted in {unit}, simulated in {simulated_unit}")
            if samples is not None and count != samples:
                raise CompareError(f"{figure} at {where}: the simulation has {count} samples, not {samples}")
            ratio, within = judge(predicted, simulated, tolerance)
            judged.append((abs(ratio - 1), simulated, ratio, within, netlist))
        _, simulated, ratio, within, netlist = max(judged, key=lambda entry: entry[0])

        source = netlist
        if samples is not None:
            low, high = sigma_band(samples)
            source = f"{netlist}, {samples} samples, 95% band {low:+.0%} {high:+.0%}"
        if len(judged) > 1:
            source = f"worst of {len(judged)}, {source}"
        misses += not within
        verdict = f"within {tolerance:.0%}" if within else f"MISS, outside {tolerance:.0%}"
        lines.append(f"{figure:16s} {where:{width}s} predicted {predicted:9.4g} {unit:5s} "
                     f"simulated {simulated:9.4g} {unit:5s} ratio {ratio:6.3f}  {verdict} ({source})")
    return lines, misses, absent


def pending_keys(path):
    """Keys of the rows of a pending list, each the first field of its line."""
    try:
        with open(path, encoding="utf-8") as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise CompareError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise CompareError(f"{path}: cannot be read ({error})") from None
    return {line.split()[0] for line in lines if line.strip() and not line.lstrip().startswith("#")}


def split(text):
    return [item.strip() for item in text.split(",") if item.strip()]


def settings(items):
    """--at NAME=V1,V2 options as every combination of their values, each a where suffix"""
    axes = []
    for item in items or []:
        name, equals, values = item.partition("=")
        if not equals or not re.fullmatch(r"\w+", name) or not split(values):
            raise CompareError(f"--at {item!r} is not NAME=VALUE[,VALUE...]")
        axes.append([f"{name}={value}" for value in split(values)])
    return [" ".join(combination) for combination in itertools.product(*axes)]


def build_checks(args):
    checks = []
    if args.signoff:
        figures = split(args.figures)
        signoff = read_values(args.signoff, figures)
        for figure in figures:
            for corner in split(args.corners):
                for suffix in settings(args.at):
                    checks.append((figure, f"{corner} {suffix}".strip(), signoff, None))
    for path in DEFAULT_OFFSET_LIST if args.offset is None else [path for path in args.offset if path]:
        offset = read_values(path, {SIGMA_FIGURE})
        found = [corner for figure, (corner, _) in offset if figure == SIGMA_FIGURE]
        wanted = split(args.offset_corners) if args.offset_corners else found
        if not wanted:
            raise CompareError(f"{path}: no {SIGMA_FIGURE} row")
        for corner in wanted:
            checks.append((SIGMA_FIGURE, corner, offset, args.samples))
    if not checks:
        raise CompareError("nothing to compare")
    return checks


def run(args):
    try:
        predictions = read_predictions(args.predictions)
        checks = build_checks(args)
        lines, misses, absent = compare(predictions, checks, args.tolerance)
        pending = args.pending and args.pending in pending_keys(args.pending_list)
    except CompareError as error:
        print(f"sizer compare: {error}", file=sys.stderr)
        return 1

    print(f"sizer compare: {args.label} sizes, predictions of {args.predictions} against ngspice")
    for line in lines:
        print(f"  {line}")
    count = len(lines)
    parts = []
    if misses:
        parts.append(f"{misses} of {count} outside {args.tolerance:.0%}")
    if absent:
        parts.append(f"{absent} of {count} without a simulated value")
    summary = ", ".join(parts) or f"{count} of {count} within {args.tolerance:.0%}"
    if pending:
        # a miss of a pending proof is printed but does not fail the run
        print(f"sizer compare: {summary}. PENDING, these lines do not gate while {args.pending_list} "
              f"lists {args.pending}")
        return 0
    if parts:
        print(f"sizer compare: {summary}", file=sys.stderr)
        return 1
    print(f"sizer compare: {summary}")
    return 0


def add_parser(commands):
    parser = commands.add_parser("compare", help="hold the predictions against the simulated figures")
    parser.add_argument("--label", default="design", help="name of the sizes in the output (default design)")
    parser.add_argument("--predictions", default=DEFAULT_PREDICTIONS,
                        help=f"predictions of sizer predict (default {DEFAULT_PREDICTIONS})")
    parser.add_argument("--signoff", default=DEFAULT_SIGNOFF,
                        help=f"values.csv with the current, threshold and slope rows (default {DEFAULT_SIGNOFF}); "
                             "an empty string leaves them out")
    parser.add_argument("--figures", default=DEFAULT_FIGURES, help=f"rows taken from --signoff (default {DEFAULT_FIGURES})")
    parser.add_argument("--corners", default=DEFAULT_CORNERS, help=f"their corners (default {DEFAULT_CORNERS})")
    parser.add_argument("--at", action="append", metavar="NAME=VALUES",
                        help="settings of rows run at several settings, for example edge=10n,50n,100n, "
                             "repeatable; every combination is compared at each corner")
    parser.add_argument("--offset", action="append",
                        help=f"values.csv of an offset Monte Carlo run, repeatable (default {DEFAULT_OFFSET}); "
                             "--offset '' leaves the offset out")
    parser.add_argument("--offset-corners", default="",
                        help="corners of the offset sigma (default every corner that the files hold)")
    parser.add_argument("--samples", type=int, default=60, help="sample count that the offset runs must have (default 60)")
    parser.add_argument("--tolerance", type=float, default=TOLERANCE, help="largest relative difference (default 0.2)")
    parser.add_argument("--pending", default="", metavar="KEY",
                        help="a miss, or a row that the values do not hold, does not fail the run while the "
                             "pending list holds a row of this key (for example unbuilt:proof:slope_prediction)")
    parser.add_argument("--pending-list", default=DEFAULT_PENDING_LIST,
                        help=f"pending list read for --pending (default {DEFAULT_PENDING_LIST})")
    parser.set_defaults(run=run)
