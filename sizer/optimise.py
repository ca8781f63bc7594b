import copy
import math
import sys
import time
from pathlib import Path

from . import gmid, mismatch, netlist, predict

DEFAULT_OUT = "design/sizes.optimised.toml"
DEFAULT_STORAGE_DIR = "build/optuna"
DEFAULT_TRIALS = 1000
DEFAULT_SEED = 2718

# design targets of the study
SIGMA_TARGET_MV = 1.5
THRESHOLD_BAND_MV = (45.0, 55.0)
STEERED_SHARE = 0.3

# searched sizes. A transistor is searched by its gate area (um2, for each unit of m) and its
# W/L, which set its mismatch and its current density separately. Devices of a pair share their
# sizes, the dummies follow the input pair, and W and L are rounded to the 0.05 um grid. The
# load range keeps the first-stage output above 2 V at 3.0 V, so the second-stage tail stays
# saturated without a constraint of its own. The folded sources' W/L sets their current, which
# must stay between the steered-branch bound and today's current, a band of about 10%, so it is
# searched near there only.
TRANSISTORS = {
    "m1": {"area": (10.0, 80.0), "ratio": (2.2, 3.0)},
    "m5": {"area": (4.0, 60.0), "ratio": (1.0, 12.0)},
    "m9": {"area": (4.0, 80.0), "ratio": (2.5, 3.2)},
    "m13": {"area": (2.0, 50.0), "ratio": (0.3, 4.0)},
}
LOAD_LENGTH = (30.0, 75.0, 0.5)
GRID = 0.05
FOLLOWERS = {
    "m1": ("m2", "md"),
    "m5": ("m6",),
    "m9": ("m10",),
    "m13": ("m14",),
    "r1": ("r2",),
}


def on_grid(value):
    return round(round(value / GRID) * GRID, 4)


def dimensions(parameters):
    """Sizes of the searched devices from the study's parameters, as {"m1.w": ..., "r1.l": ...}."""
    sizes = {}
    for name in TRANSISTORS:
        area, ratio = parameters[f"{name}.area"], parameters[f"{name}.ratio"]
        sizes[f"{name}.w"] = on_grid(math.sqrt(area * ratio))
        sizes[f"{name}.l"] = on_grid(math.sqrt(area / ratio))
    sizes["r1.l"] = parameters["r1.l"]
    return sizes


def parameters_of(sizes):
    parameters = {}
    for name in TRANSISTORS:
        table = sizes["mos"][name]
        parameters[f"{name}.area"] = table["w"] * table["l"]
        parameters[f"{name}.ratio"] = table["w"] / table["l"]
    parameters["r1.l"] = sizes["res"]["r1"]["l"]
    return parameters


class OptimiseError(Exception):
    pass


def apply(sizes, parameters):
    """A copy of the sizes with the searched devices and their followers set."""
    result = copy.deepcopy(sizes)
    for key, value in dimensions(parameters).items():
        name, field = key.split(".")
        group = "res" if name.startswith("r") else "mos"
        for target in (name, *FOLLOWERS.get(name, ())):
            result[group][target][field] = value
    return result


def active_area(sizes):
    """Gate area of every transistor and body area of every rppd, in um2."""
    area = 0.0
    for table in sizes["mos"].values():
        area += table["w"] * table["l"] * table.get("m", 1)
    for table in sizes["res"].values():
        area += table["w"] * table["l"] * (table.get("b", 0) + 1) * table.get("m", 1)
    return area


class Model:
    """Predictions of a set of sizes at every K1 corner, with the tables read once."""

    def __init__(self, config_path, tables_dir):
        self.corners = [corner for corner, _ in predict.wanted_corners(config_path)]
        self.tables = predict.Tables(tables_dir)
        self.coefficients = mismatch.load()

    def evaluate(self, sizes):
        results = {}
        for corner in self.corners:
            name = corner["name"]
            nmos, pmos = self.tables.get("nmos", name), self.tables.get("pmos", name)
            figures, point, _ = predict.k1_figures(sizes, nmos, pmos, self.coefficients, corner)
            figures["steered_share"] = (point["fold"] - point["tail2"]) / point["tail2"]
            results[name] = figures
        return results


def violations(results, current_limits):
    """Worst value of each constraint over the corners, feasible where every one is at most zero."""
    low, high = THRESHOLD_BAND_MV
    values = {}
    for name, figures in results.items():
        corner = {
            "sigma": figures["k1_offset_sigma"] - SIGMA_TARGET_MV,
            "threshold low": low - figures["k1_threshold"],
            "threshold high": figures["k1_threshold"] - high,
            "current": figures["k1_current"] - current_limits[name],
            "steered branch": STEERED_SHARE - figures["steered_share"],
        }
        for key, value in corner.items():
            values[key] = max(value, values.get(key, -math.inf))
    return values


def study_objects(storage, study_name, seed, join):
    import optuna

    optuna.logging.set_verbosity(optuna.logging.WARNING)
    sampler = optuna.samplers.TPESampler(seed=seed, multivariate=True)
    if not join:
        try:
            optuna.delete_study(study_name=study_name, storage=storage)
        except KeyError:
            pass
    return optuna.create_study(study_name=study_name, storage=storage, sampler=sampler,
                               direction="minimize", load_if_exists=join)


def keep(study_name, memory, storage):
    """Copies a study run in memory into a database, in place of any study of its name."""
    import optuna

    try:
        optuna.delete_study(study_name=study_name, storage=storage)
    except KeyError:
        pass
    optuna.copy_study(from_study_name=study_name, from_storage=memory, to_storage=storage, to_study_name=study_name)


def run_study(sizes, model, trials, seed, storage, study_name, join=False):
    import optuna

    today = model.evaluate(sizes)
    current_limits = {name: figures["k1_current"] for name, figures in today.items()}
    study = study_objects(storage, study_name, seed, join)

    # the first trial is the present design, so the study starts from a feasible point
    if not join:
        study.enqueue_trial(parameters_of(sizes))

    def objective(trial):
        parameters = {}
        for name, ranges in TRANSISTORS.items():
            for field, (low, high) in ranges.items():
                parameters[f"{name}.{field}"] = trial.suggest_float(f"{name}.{field}", low, high, log=True)
        low, high, step = LOAD_LENGTH
        parameters["r1.l"] = trial.suggest_float("r1.l", low, high, step=step)
        candidate = apply(sizes, parameters)
        try:
            results = model.evaluate(candidate)
        except (predict.PredictError, gmid.GmidError) as error:
            trial.set_user_attr("error", str(error))
            trial.set_constraint("prediction", 1e3)
            return active_area(candidate)
        for key, value in violations(results, current_limits).items():
            trial.set_constraint(key, value)
        trial.set_user_attr("figures", results)
        return active_area(candidate)

    begin = time.perf_counter()
    study.optimize(objective, n_trials=trials)
    elapsed = time.perf_counter() - begin

    feasible = [trial for trial in study.trials
                if trial.state == optuna.trial.TrialState.COMPLETE and "figures" in trial.user_attrs
                and all(value <= 0 for value in trial.constraints.values())]
    if not feasible:
        raise OptimiseError(f"none of {len(study.trials)} trials meets the constraints")
    best = min(feasible, key=lambda trial: (trial.value, trial.number))
    return study, best, today, elapsed


def toml_number(value):
    if isinstance(value, float) and value.is_integer():
        return str(int(value))
    return repr(value)


def dump_sizes(sizes, header):
    lines = [f"# {line}" if line else "#" for line in header]
    for group, content in sizes.items():
        if all(not isinstance(value, dict) for value in content.values()):
            lines += ["", f"[{group}]"]
            lines += [f"{key} = {toml_number(value)}" for key, value in content.items()]
            continue
        for name, table in content.items():
            lines += ["", f"[{group}.{name}]"]
            lines += [f"{key} = {toml_number(value)}" for key, value in table.items()]
    return "\n".join(lines) + "\n"


def describe(figures_by_corner):
    parts = []
    for name, figures in figures_by_corner.items():
        parts.append(f"{name} sigma {figures['k1_offset_sigma']:.3f} mV, threshold "
                     f"{figures['k1_threshold']:.2f} mV, current {figures['k1_current']:.1f} uA")
    return parts


def run(args):
    if args.block != "k1":
        print(f"sizer optimise: no study for {args.block} (known: k1)", file=sys.stderr)
        return 1
    out = Path(args.out)
    if out.resolve() == Path(args.sizes).resolve():
        print(f"sizer optimise: --out must not be the sizes file {args.sizes}", file=sys.stderr)
        return 1

    # optuna's database layer costs four times the trial itself, so a study of its own runs in
    # memory and is written to the default SQLite file when it has ended
    if args.join and args.storage is None:
        print("sizer optimise: --join needs --storage", file=sys.stderr)
        return 1
    storage = args.storage or f"sqlite:///{DEFAULT_STORAGE_DIR}/k1.db"

    import optuna

    memory = optuna.storages.InMemoryStorage() if args.storage is None else None
    try:
        # the study sizes K1 alone, so the other cells' tables stay out of the file it writes
        sizes = {group: content for group, content in netlist.load_sizes(args.sizes).items()
                 if group not in netlist.CELL_TABLES}
        model = Model(args.config, args.tables)
        study, best, today, elapsed = run_study(
            sizes, model, args.trials, args.seed, args.storage or memory, args.study, args.join)
        if memory is not None:
            Path(DEFAULT_STORAGE_DIR).mkdir(parents=True, exist_ok=True)
            keep(args.study, memory, storage)
    except (OptimiseError, predict.PredictError, netlist.SizesError, mismatch.MismatchError, gmid.GmidError) as error:
        print(f"sizer optimise: {error}", file=sys.stderr)
        return 1

    candidate = apply(sizes, best.params)
    problems = netlist.Problems()
    netlist.check_sizes(candidate, problems)
    if problems:
        print(f"sizer optimise: the best trial breaks a size rule: {'; '.join(problems.lines)}", file=sys.stderr)
        return 1

    trials = len(study.trials)
    command = (f"python -m sizer optimise k1 --sizes {args.sizes} --trials {args.trials} --seed {args.seed} "
               f"--out {args.out}")
    header = [
        f"K1 sizes of trial {best.number} of {trials}, generated by {command}",
        "do not edit: change the study and run it again",
        f"active area {best.value:.1f} um2 against {active_area(sizes):.1f} um2 of {args.sizes}",
        *("predicted " + part for part in describe(best.user_attrs["figures"])),
    ]
    netlist.write(out, dump_sizes(candidate, header))

    print(f"sizer optimise: {trials} trials in {elapsed:.1f} s, {trials / elapsed:.1f} trials/s, "
          f"storage {storage}, study {args.study}")
    print(f"sizer optimise: {args.sizes}: area {active_area(sizes):.1f} um2")
    for part in describe(today):
        print(f"sizer optimise:   {part}")
    print(f"sizer optimise: trial {best.number}: area {best.value:.1f} um2")
    for key, value in dimensions(best.params).items():
        print(f"sizer optimise:   {key} = {value:g}")
    for part in describe(best.user_attrs["figures"]):
        print(f"sizer optimise:   {part}")
    print(f"sizer optimise: wrote {args.out}")
    return 0


def add_parser(commands):
    parser = commands.add_parser("optimise", help="search sizes against the predictions with optuna")
    parser.add_argument("block", help="block to size (k1)")
    parser.add_argument("--sizes", default=netlist.DEFAULT_SIZES, help=f"starting sizes (default {netlist.DEFAULT_SIZES})")
    parser.add_argument("--config", default=predict.DEFAULT_CONFIG,
                        help=f"sign-off configuration (default {predict.DEFAULT_CONFIG})")
    parser.add_argument("--tables", default=predict.DEFAULT_TABLES,
                        help=f"gm/ID tables (default {predict.DEFAULT_TABLES})")
    parser.add_argument("--trials", type=int, default=DEFAULT_TRIALS, help=f"trial count (default {DEFAULT_TRIALS})")
    parser.add_argument("--seed", type=int, default=DEFAULT_SEED, help=f"sampler seed (default {DEFAULT_SEED})")
    parser.add_argument("--storage", help=f"optuna storage URL (default sqlite:///{DEFAULT_STORAGE_DIR}/k1.db)")
    parser.add_argument("--study", default="k1", help="study name in the storage (default k1)")
    parser.add_argument("--join", action="store_true",
                        help="add trials to a study that the storage holds, instead of starting it again")
    parser.add_argument("--out", default=DEFAULT_OUT, help=f"sizes file to write (default {DEFAULT_OUT})")
    parser.set_defaults(run=run)
