import copy
import math
import sys

from . import current as supply
from . import equations, gmid, mismatch, netlist, slope

DEFAULT_CONFIG = "signoff/detector.toml"
DEFAULT_TABLES = "build/gmid"
DEFAULT_OUT = "build/predict/k1.csv"
DEFAULT_SLOPES = "build/signoff/detector/spec/values.csv"

# drain-source voltages of the table lookups. The cascoded sinks and sources sit near the 0.3 V
# of the self-biased cascode (0.30 to 0.41 V at tt), and the two pairs have 1.4 to 1.9 V at tt,
# for which vdd/2 stands in. The threshold sink's drain is estimated, because its narrow, short
# channel makes its current follow the drain voltage.
LOW_VDS = 0.3

# drain-source voltage of the voff follower, whose drain is at vss
FOLLOWER_VDS = 1.6

# figures, their rows in the sign-off configuration and their units
FIGURES = {
    "k1_offset_sigma": "mV",
    "k1_threshold": "mV",
    "k1_current": "uA",
}


class PredictError(Exception):
    pass


# configuration

def load_toml(path):
    try:
        return netlist.load_toml(path)
    except netlist.SizesError as error:
        raise PredictError(str(error)) from None


def read_config(path):
    """Corners and spec rows of a sign-off configuration, with its included files."""
    config = load_toml(path)
    corners, rows = {}, {}
    tables = [config]
    for included in ([config["include"]] if isinstance(config.get("include"), str) else config.get("include", [])):
        tables.append(load_toml(included))
    for table in tables:
        for corner in table.get("corner", []):
            corners[corner["name"]] = corner
        for row in table.get("spec", []):
            rows[row["name"]] = row
    return corners, rows


def figure_corners(rows, figure):
    if figure not in rows:
        raise PredictError(f"the sign-off configuration has no row {figure}")
    corners = rows[figure].get("corners")
    if not corners:
        raise PredictError(f"row {figure} names no corners")
    return list(corners)


# devices

def device(sizes, name):
    """Total width, finger width and length of a transistor, in um."""
    table = sizes.get("mos", {}).get(name)
    if table is None:
        raise PredictError(f"sizes: no device mos.{name}")
    return table["w"] * table.get("m", 1), table["w"] / table.get("ng", 1), table["l"]


def drain_current(table, sizes, name, vgs, vds):
    width, finger, length = device(sizes, name)
    return table.lookup(length, vds, w_um=finger, vgs_v=vgs)["id_w_a_um"] * width


def gate_voltage(table, sizes, name, current, vds):
    width, finger, length = device(sizes, name)
    return table.lookup(length, vds, w_um=finger, id_w=current / width)["vgs_v"]


def transconductance(table, sizes, name, current, vds):
    width, finger, length = device(sizes, name)
    return table.lookup(length, vds, w_um=finger, id_w=current / width)["gm_id"] * current


# K1

def k1_operating_point(sizes, nmos, pmos, coefficients, corner):
    """Currents, transconductances and gains of K1 at its trip point, from the bias plan."""
    vdd = corner["vdd"]
    high_vds = vdd / 2
    reference = sizes["bias"]["ibias"] * 1e-6
    point = {"reference": reference}

    # nmos mirror from the reference
    vbn = gate_voltage(nmos, sizes, "mbb", reference, LOW_VDS)
    point["vbn"] = vbn
    point["tail1"] = drain_current(nmos, sizes, "m4", vbn, LOW_VDS)
    point["tail2"] = drain_current(nmos, sizes, "m8", vbn, LOW_VDS)
    point["pbias"] = drain_current(nmos, sizes, "mnp1", vbn, LOW_VDS)

    # the threshold sink's drain sits one switch gate-source voltage below vdd, where the
    # switch's gate is, and never above the load node
    loads = sizes["res"]["r1"]
    point["r_load"] = coefficients.rppd.resistance(
        loads["w"], loads["l"], loads.get("b", 0), corner.get("res", "typ"), corner["temp"])
    threshold = drain_current(nmos, sizes, "mos", vbn, high_vds)
    for _ in range(2):
        load_node = vdd - point["r_load"] * (point["tail1"] + threshold) / 2
        switch = gate_voltage(nmos, sizes, "ms1", threshold, LOW_VDS)
        point["threshold_vds"] = min(vdd - switch, load_node)
        threshold = drain_current(nmos, sizes, "mos", vbn, point["threshold_vds"])
    point["threshold_current"] = threshold
    point["load_node"] = load_node

    # pmos mirror for the folded sources
    vbp = gate_voltage(pmos, sizes, "mpb", point["pbias"], LOW_VDS)
    point["vsg_p"] = vbp
    point["fold"] = drain_current(pmos, sizes, "m9", vbp, LOW_VDS)

    # input pair at the trip point, where the threshold current unbalances it
    tail, threshold = point["tail1"], point["threshold_current"]
    if threshold >= tail:
        raise PredictError(f"{corner['name']}: threshold current {threshold * 1e6:.2f} uA exceeds the tail")
    point["i1"] = (tail + threshold) / 2
    point["i2"] = (tail - threshold) / 2
    point["gm1"] = transconductance(nmos, sizes, "m1", point["i1"], high_vds)
    point["gm2"] = transconductance(nmos, sizes, "m2", point["i2"], high_vds)

    # a small input difference moves equal and opposite currents through the two devices, so the
    # pair acts as g1 and g2 in series. each load carries (tail + threshold) / 2 at the trip point.
    # the threshold spans the whole current step between the two devices, for which the mean gm
    # stands in
    point["gm_pair"] = (point["gm1"] + point["gm2"]) / 2
    point["gm_eff"] = 2 * point["gm1"] * point["gm2"] / (point["gm1"] + point["gm2"])
    point["i_load"] = point["i1"]
    point["a1"] = point["gm_eff"] * point["r_load"]

    # folded second stage
    point["i5"] = point["tail2"] / 2
    point["i13"] = point["fold"] - point["i5"]
    if point["i13"] <= 0:
        raise PredictError(f"{corner['name']}: the folded sources do not exceed the second-stage branch current")
    point["gm5"] = transconductance(nmos, sizes, "m5", point["i5"], high_vds)
    point["gm9"] = transconductance(pmos, sizes, "m9", point["fold"], LOW_VDS)
    point["gm13"] = transconductance(nmos, sizes, "m13", point["i13"], LOW_VDS)
    return point


def k1_offset_terms(sizes, point, coefficients):
    """Offset sigma of each source in V, at the input of its own stage."""
    nmos, pmos, rppd = coefficients.nmos, coefficients.pmos, coefficients.rppd

    def area(name):
        table = sizes["mos"][name]
        return table["w"], table["l"], table.get("m", 1)

    # each device's current factor moves the trip point by its own I/gm, and the pair sigma is the
    # difference of two such draws
    factor_ratio = math.hypot(point["i1"] / point["gm1"], point["i2"] / point["gm2"]) / math.sqrt(2)
    loads = sizes["res"]["r1"]
    first = {
        "pair threshold": nmos.pair_vt_sigma(*area("m1")),
        "pair current factor": equations.beta_offset(
            i_over_gm=factor_ratio, sigma_beta=nmos.pair_beta_sigma(*area("m1"))),
        "loads": equations.load_offset(
            i_over_gm=load_sensitivity(point), sigma_load=rppd.pair_sigma(loads["w"], loads["l"], loads.get("b", 0))),
    }

    gm5 = point["gm5"]
    second = {
        "XM5, XM6 threshold": nmos.pair_vt_sigma(*area("m5")),
        "XM5, XM6 current factor": point["i5"] / gm5 * nmos.pair_beta_sigma(*area("m5")),
        "XM9, XM10 threshold": point["gm9"] / gm5 * pmos.pair_vt_sigma(*area("m9")),
        "XM9, XM10 current factor": point["fold"] / gm5 * pmos.pair_beta_sigma(*area("m9")),
        "XM13, XM14 threshold": point["gm13"] / gm5 * nmos.pair_vt_sigma(*area("m13")),
        "XM13, XM14 current factor": point["i13"] / gm5 * nmos.pair_beta_sigma(*area("m13")),
    }
    return first, second


def load_sensitivity(point):
    """Trip-point shift per unit of relative load mismatch, I_load / gm_eff, in V."""
    return point["i_load"] / point["gm_eff"]


def root_sum_square(values):
    return math.sqrt(sum(value**2 for value in values))


def k1_figures(sizes, nmos, pmos, coefficients, corner):
    point = k1_operating_point(sizes, nmos, pmos, coefficients, corner)
    first, second = k1_offset_terms(sizes, point, coefficients)
    sigma = equations.two_stage_sigma(
        first_sigma=root_sum_square(first.values()),
        second_sigma=root_sum_square(second.values()),
        first_gain=point["a1"])
    current = (point["reference"] + point["pbias"] + point["tail1"]
               + point["threshold_current"] + 2 * point["fold"])
    figures = {
        "k1_offset_sigma": sigma * 1e3,
        "k1_threshold": point["threshold_current"] / point["gm_pair"] * 1e3,
        "k1_current": current * 1e6,
    }
    return figures, point, (first, second)


class Tables:
    """gm/ID tables by device and corner, read once."""

    def __init__(self, directory):
        self.directory = directory
        self.cache = {}

    def get(self, device_name, corner):
        key = (device_name, corner)
        if key not in self.cache:
            try:
                self.cache[key] = gmid.load_table(self.directory, device_name, corner)
            except gmid.GmidError as error:
                raise PredictError(str(error)) from None
        return self.cache[key]


def wanted_corners(config_path):
    """Corners that a figure's row names, in the configuration's order, each with its figures."""
    corners, rows = read_config(config_path)
    wanted = {}
    for figure in FIGURES:
        for name in figure_corners(rows, figure):
            if name not in corners:
                raise PredictError(f"row {figure} names corner {name}, which the configuration does not define")
            wanted.setdefault(name, []).append(figure)
    return [(corners[name], wanted[name]) for name in corners if name in wanted]


def predict(sizes, config_path, tables, coefficients):
    """(corner, figure, value, unit) rows for every corner of each figure's row."""
    results, details = [], {}
    for corner, figures_wanted in wanted_corners(config_path):
        name = corner["name"]
        try:
            figures, point, terms = k1_figures(
                sizes, tables.get("nmos", name), tables.get("pmos", name), coefficients, corner)
        except gmid.GmidError as error:
            raise PredictError(f"{name}: {error}") from None
        except KeyError as error:
            raise PredictError(f"sizes: no {error.args[0]} where K1 needs one") from None
        details[name] = (point, terms)
        for figure in figures_wanted:
            results.append((name, figure, figures[figure], FIGURES[figure]))
    return results, details


def follower_conductance(sizes, pmos):
    """Transconductance of the voff follower at its bias, source at voff and drain at vss. Its well
    is tied to its source, so the body adds nothing."""
    follower = sizes.get("reference", {}).get("mos", {}).get("msf")
    if not isinstance(follower, dict) or not all(field in follower for field in ("w", "l")):
        raise PredictError("sizes: no reference.mos.msf with w and l")
    current = slope.follower_current(sizes)
    width, finger = follower["w"] * follower.get("m", 1), follower["w"] / follower.get("ng", 1)
    return pmos.lookup(follower["l"], FOLLOWER_VDS, w_um=finger, id_w=current / width)["gm_id"] * current


def predict_slopes(sizes, config_path, tables, coefficients, signoff_values):
    """(corner, figure, value, unit) rows of the charge and pair slopes at the corners of their rows,
    and of the capacitor slope at each corner and edge of its row, its corner written as "tt edge=10n".
    K1's threshold is its own prediction, and its ramp delays and the filter node capacitance come
    from the sign-off run's values."""
    corners, rows = read_config(config_path)
    wanted = {}
    for figure in slope.FIGURES:
        # the pair bench has left the sign-off run, so a pair slope without a row of its own is
        # predicted at the corners of the capacitor slope, for make pair
        source = slope.CAPACITOR_FIGURE if figure in slope.EDGES_NS and figure not in rows else figure
        for name in figure_corners(rows, source):
            if name not in corners:
                raise PredictError(f"row {figure} names corner {name}, which the configuration does not define")
            wanted.setdefault(name, []).append(figure)
    capacitor = {}
    for name in figure_corners(rows, slope.CAPACITOR_FIGURE):
        if name not in corners:
            raise PredictError(f"row {slope.CAPACITOR_FIGURE} names corner {name}, which the configuration "
                               "does not define")
        capacitor[name] = rows[slope.CAPACITOR_FIGURE]

    results, details = [], {}
    try:
        run = slope.SignoffFigures(signoff_values, rows)
        for name in corners:
            if name not in wanted and name not in capacitor:
                continue
            corner = corners[name]
            edges = slope.capacitor_edges(capacitor[name]) if name in capacitor else []
            charge = slope.charge_point(sizes, coefficients, corner)
            pair = {"edges": {}}
            pairs = [figure for figure in slope.EDGES_NS
                     if figure in wanted.get(name, []) or figure in {pair for _, pair in edges}]
            if pairs:
                k1, _, _ = k1_figures(sizes, tables.get("nmos", name), tables.get("pmos", name), coefficients, corner)
                pair = slope.pair_point(sizes, coefficients, corner, k1["k1_threshold"] * 1e-3, run, pairs,
                                        follower_conductance(sizes, tables.get("pmos", name)))
            details[name] = (charge, pair)
            values = slope.slope_figures(charge, pair)
            for figure in wanted.get(name, []):
                results.append((name, figure, values[figure], slope.FIGURES[figure]))
            for suffix, figure in edges:
                results.append((f"{name} {suffix}", slope.CAPACITOR_FIGURE, values[figure], slope.FIGURES[figure]))
    except slope.SlopeError as error:
        raise PredictError(str(error)) from None
    except gmid.GmidError as error:
        raise PredictError(f"{name}: {error}") from None
    except KeyError as error:
        raise PredictError(f"sizes: no {error.args[0]} where the slopes need one") from None
    return results, details


def k1_at_bias(sizes):
    """K1's sizes with its bias at the current that the detector's bias mirror gives it"""
    sizes = copy.deepcopy(sizes)
    sizes.setdefault("bias", {})["ibias"] = supply.k1_bias(sizes) * 1e6
    return sizes


def predict_current(sizes, config_path, tables, coefficients, oxide):
    """(corner, figure, value, unit) rows of the detector current at the corners of its row, and the
    block currents of each corner"""
    corners, rows = read_config(config_path)
    names = figure_corners(rows, supply.FIGURE)
    for name in names:
        if name not in corners:
            raise PredictError(f"row {supply.FIGURE} names corner {name}, which the configuration does not define")

    results, details = [], {}
    try:
        k1_sizes = k1_at_bias(sizes)
        capacitance = supply.logic_capacitance(sizes, oxide, coefficients)
        for name in names:
            corner = corners[name]
            k1, _, _ = k1_figures(k1_sizes, tables.get("nmos", name), tables.get("pmos", name), coefficients, corner)
            terms = supply.block_currents(sizes, k1["k1_current"] * 1e-6,
                                          supply.logic_current(capacitance, corner["vdd"]))
            details[name] = terms
            results.append((name, supply.FIGURE, sum(terms.values()) * 1e6, supply.UNIT))
    except supply.CurrentError as error:
        raise PredictError(str(error)) from None
    except gmid.GmidError as error:
        raise PredictError(f"{name}: {error}") from None
    except KeyError as error:
        raise PredictError(f"sizes: no {error.args[0]} where the detector current needs one") from None
    return results, details


def write_csv(path, rows, command):
    lines = [f"# generated by {command}", "corner,figure,value,unit"]
    lines += [f"{corner},{figure},{value:.6g},{unit}" for corner, figure, value, unit in rows]
    netlist.write(path, "\n".join(lines) + "\n")


def print_details(details, file=sys.stdout):
    for name, (point, terms) in details.items():
        print(f"{name}: tail {point['tail1'] * 1e6:.2f} uA, threshold current "
              f"{point['threshold_current'] * 1e6:.3f} uA at {point['threshold_vds']:.2f} V, gm1 {point['gm1'] * 1e6:.1f} uS, "
              f"gm2 {point['gm2'] * 1e6:.1f} uS, load {point['r_load'] / 1e3:.2f} kOhm, A1 {point['a1']:.2f}, "
              f"gm5 {point['gm5'] * 1e6:.1f} uS, gm9 {point['gm9'] * 1e6:.1f} uS, "
              f"gm13 {point['gm13'] * 1e6:.1f} uS, folded source {point['fold'] * 1e6:.2f} uA", file=file)
        first, second = terms
        for term, value in first.items():
            print(f"{name}:   {term:26s} {value * 1e3:.3f} mV at the input", file=file)
        for term, value in second.items():
            print(f"{name}:   {term:26s} {value * 1e3:.3f} mV at the second stage, "
                  f"{value / point['a1'] * 1e3:.3f} mV at the input", file=file)


def print_slope_details(details, file=sys.stdout):
    for name, (charge, pair) in details.items():
        print(f"{name}: charge current {charge['current'] * 1e6:.3f} uA into {charge['charge_capacitance'] * 1e12:.4f} pF",
              file=file)
        if not pair["edges"]:
            continue
        delay = pair["delay"]
        print(f"{name}: filter {pair['resistance'] / 1e3:.3f} kOhm, {pair['capacitance'] * 1e12:.4f} pF and "
              f"{pair['node_capacitance'] * 1e12:.4f} pF on the node, K1 threshold {pair['threshold'] * 1e3:.2f} mV, "
              f"ramp delay {delay.fixed * 1e9:.3f} ns + sqrt(2 x {delay.area * 1e12:.2f} mV ns / s), "
              f"fitted within {delay.worst_residual * 1e9:.3f} ns", file=file)
        print(f"{name}: voff follower {pair['voff_conductance'] * 1e6:.1f} uS, decoupling "
              f"{pair['decoupling'] * 1e12:.4f} pF", file=file)
        for figure, edge in pair["edges"].items():
            print(f"{name}:   {edge.rise_time * 1e9:g} ns edges: crossing at {edge.crossing_slope * slope.MV_PER_NS:.2f} mV/ns, "
                  f"width slope {edge.filter_slope:.4f} at the filter node, {edge.width_slope:.4f} at K1's output; "
                  f"canh slower: canh {edge.voff.own:.4f}, canl {edge.voff.other:.4f} against {edge.voff.stiff:.4f} "
                  f"with voff held, share {edge.voff.factor:.3f}", file=file)


def print_current_details(details, file=None):
    for name, terms in details.items():
        parts = ", ".join(f"{term} {value * 1e6:.2f}" for term, value in terms.items())
        print(f"{name}: detector current {sum(terms.values()) * 1e6:.2f} uA: {parts} uA", file=file)


def run(args):
    try:
        sizes = netlist.load_sizes(args.sizes)
        problems = netlist.Problems()
        netlist.check_sizes(sizes, problems)
        if problems:
            raise PredictError(f"{args.sizes}: " + "; ".join(problems.lines))
        coefficients = mismatch.load()
        tables = Tables(args.tables)
        rows, details = predict(sizes, args.config, tables, coefficients)
        slope_details = {}
        if args.slopes:
            slope_rows, slope_details = predict_slopes(sizes, args.config, tables, coefficients, args.slopes)
            rows += slope_rows

        # sizes of K1 alone (design/sizes.optimised.toml) describe no detector
        current_details = {}
        if "detector" in sizes:
            current_rows, current_details = predict_current(sizes, args.config, tables, coefficients,
                                                            supply.oxide_capacitance())
            rows += current_rows
    except (PredictError, supply.CurrentError, netlist.SizesError, mismatch.MismatchError) as error:
        print(f"sizer predict: {error}", file=sys.stderr)
        print(f"sizer predict: {args.out} not written", file=sys.stderr)
        return 1

    command = (f"python -m sizer predict --sizes {netlist.shown(args.sizes)} --config {args.config} "
               f"--tables {args.tables}{f' --slopes {args.slopes}' if args.slopes else ''} --out {args.out}")
    write_csv(args.out, rows, command)
    if args.verbose:
        print_details(details)
        print_slope_details(slope_details)
        print_current_details(current_details)
    width = max([8] + [len(corner) for corner, _, _, _ in rows])
    for corner, figure, value, unit in rows:
        print(f"sizer predict: {figure:16s} {corner:{width}s} {value:9.4g} {unit}")
    if "detector" not in sizes:
        print(f"sizer predict: {args.sizes} has no detector table, so {supply.FIGURE} is not predicted")
    print(f"sizer predict: wrote {args.out}")
    return 0


def add_parser(commands):
    parser = commands.add_parser("predict", help="predict K1's offset sigma, threshold and current, the "
                                                 "detector current, and the charge, pair and capacitor slopes, "
                                                 "per corner")
    parser.add_argument("--sizes", default=netlist.DEFAULT_SIZES, help=f"sizes file (default {netlist.DEFAULT_SIZES})")
    parser.add_argument("--config", default=DEFAULT_CONFIG, help=f"sign-off configuration (default {DEFAULT_CONFIG})")
    parser.add_argument("--tables", default=DEFAULT_TABLES, help=f"gm/ID tables (default {DEFAULT_TABLES})")
    parser.add_argument("--out", default=DEFAULT_OUT, help=f"predictions to write (default {DEFAULT_OUT})")
    parser.add_argument("--slopes", nargs="?", const=DEFAULT_SLOPES, default="", metavar="VALUES",
                        help="also predict the charge and pair slopes, with K1's ramp delays and the filter node "
                             f"capacitance from the values.csv of a sign-off run (default {DEFAULT_SLOPES})")
    parser.add_argument("-v", "--verbose", action="store_true",
                        help="print the operating point, each offset term and what the slopes come from")
    parser.set_defaults(run=run)
