import csv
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
SIGMA_WHERE = re.compile(r"^(\w+), sigma of (\d+) samples$")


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


def read_predictions(path):
    predictions = {}
    for corner, figure, value, unit in read_rows(path, ["corner", "figure", "value", "unit"]):
        key = (figure, corner)
        if key in predictions:
            raise CompareError(f"{path}: {figure} at {corner} is given twice")
        predictions[key] = (parse_number(value, f"{path}: {figure} at {corner}"), unit)
    return predictions


def read_values(path, rows):
    """Figures of the given rows of a signoff values.csv, by (row, corner), with the netlist and
    sample count. Other rows may print several values at a corner and are passed over."""
    values = {}
    for row, where, value, unit, netlist in read_rows(path, ["row", "where", "value", "unit", "netlist"]):
        if row not in rows:
            continue
        samples = None
        match = SIGMA_WHERE.match(where)
        if match:
            corner, samples = match.group(1), int(match.group(2))
        elif re.fullmatch(r"\w+", where):
            corner = where
        else:
            # rows with other statistics (3sigma, mean) are not compared
            continue
        key = (row, corner)
        if key in values:
            raise CompareError(f"{path}: {row} at {corner} is given twice")
        values[key] = (parse_number(value, f"{path}: {row} at {corner}"), unit, netlist, samples)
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
    """Lines and the count of misses. A check is (figure, corner, values, samples or None)."""
    lines, misses = [], 0
    for figure, corner, values, samples in checks:
        if (figure, corner) not in predictions:
            raise CompareError(f"no prediction of {figure} at {corner}")
        if (figure, corner) not in values:
            raise CompareError(f"no simulated {figure} at {corner}")
        predicted, unit = predictions[(figure, corner)]
        simulated, simulated_unit, netlist, count = values[(figure, corner)]
        if unit != simulated_unit:
            raise CompareError(f"{figure} at {corner}: predicted in {unit}, simulated in {simulated_unit}")

        source = netlist
        if samples is not None:
            if count != samples:
                raise CompareError(f"{figure} at {corner}: the simulation has {count} samples, not {samples}")
            low, high = sigma_band(samples)
            source = f"{netlist}, {samples} samples, 95% band {low:+.0%} {high:+.0%}"

        ratio, within = judge(predicted, simulated, tolerance)
        misses += not within
        verdict = f"within {tolerance:.0%}" if within else f"MISS, outside {tolerance:.0%}"
        lines.append(f"{figure:16s} {corner:8s} predicted {predicted:9.4g} {unit:5s} "
                     f"simulated {simulated:9.4g} {unit:5s} ratio {ratio:6.3f}  {verdict} ({source})")
    return lines, misses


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


def build_checks(args):
    checks = []
    if args.signoff:
        figures = split(args.figures)
        signoff = read_values(args.signoff, figures)
        for figure in figures:
            for corner in split(args.corners):
                checks.append((figure, corner, signoff, None))
    for path in DEFAULT_OFFSET_LIST if args.offset is None else [path for path in args.offset if path]:
        offset = read_values(path, {SIGMA_FIGURE})
        found = [corner for figure, corner in offset if figure == SIGMA_FIGURE]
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
        lines, misses = compare(predictions, checks, args.tolerance)
        pending = args.pending and args.pending in pending_keys(args.pending_list)
    except CompareError as error:
        print(f"sizer compare: {error}", file=sys.stderr)
        return 1

    print(f"sizer compare: {args.label} sizes, predictions of {args.predictions} against ngspice")
    for line in lines:
        print(f"  {line}")
    summary = (f"{misses} of {len(lines)} outside {args.tolerance:.0%}" if misses
               else f"{len(lines)} of {len(lines)} within {args.tolerance:.0%}")
    if pending:
        # a miss of a pending proof is printed but does not fail the run
        print(f"sizer compare: {summary}. PENDING, these lines do not gate while {args.pending_list} "
              f"lists {args.pending}")
        return 0
    if misses:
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
    parser.add_argument("--offset", action="append",
                        help=f"values.csv of an offset Monte Carlo run, repeatable (default {DEFAULT_OFFSET}); "
                             "--offset '' leaves the offset out")
    parser.add_argument("--offset-corners", default="",
                        help="corners of the offset sigma (default every corner that the files hold)")
    parser.add_argument("--samples", type=int, default=60, help="sample count that the offset runs must have (default 60)")
    parser.add_argument("--tolerance", type=float, default=TOLERANCE, help="largest relative difference (default 0.2)")
    parser.add_argument("--pending", default="", metavar="KEY",
                        help="a miss does not fail the run while the pending list holds a row of this key "
                             "(for example unbuilt:proof:slope_prediction)")
    parser.add_argument("--pending-list", default=DEFAULT_PENDING_LIST,
                        help=f"pending list read for --pending (default {DEFAULT_PENDING_LIST})")
    parser.set_defaults(run=run)
