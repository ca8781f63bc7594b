"""Cost and accuracy of the transient settings on the detector: one deck of 34 transitions at
1 Mbit/s with the plan's sequence, written and run once for each setting. Run from the project's
root after `signoff extract signoff/detector.toml k1`:

    .venv/bin/python benches/study/settings.py --out build/study/settings -j 4
"""
import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
CELLS = ("bias_mirror", "reference", "differentiator", "input_selector", "charge", "k2", "delay_latch",
         "detector")

BIT = 1000.0
START = 1000.0
EDGE_START = 60.0
VDD = 3.3

# name: reltol, maximum step in ns, method, step inside the windows in ns (0: no windows), solver
SETTINGS = {
    "tight": (1e-6, 0.25, "trap", 0),
    "r5_t1": (1e-5, 1.0, "trap", 0),
    "r4_t1": (1e-4, 1.0, "trap", 0),
    "r4_t5": (1e-4, 5.0, "trap", 0),
    "r4_w05": (1e-4, 10.0, "trap", 0.5),
    "r5_w05": (1e-5, 10.0, "trap", 0.5),
    "r4_gear": (1e-4, 1.0, "gear", 0),
    "r5_t2": (1e-5, 2.0, "trap", 0),
    "r5_t5": (1e-5, 5.0, "trap", 0),
    "r5_t10": (1e-5, 10.0, "trap", 0),
    "r25_t5": (2.5e-5, 5.0, "trap", 0),
    "r5_t5_klu": (1e-5, 5.0, "trap", 0, "klu"),
    "r5_c13": (1e-5, 5.0, "trap", 0, "klu", "chgtol=1e-13"),
    "r5_c13_tr15": (1e-5, 5.0, "trap", 0, "klu", "chgtol=1e-13", "trtol=15"),
    "r2_c13_tr15": (2e-5, 5.0, "trap", 0, "klu", "chgtol=1e-13", "trtol=15"),
    "r3_t1": (1e-3, 1.0, "trap", 0),
}

# eight pairs and two more transitions: equal 50 ns edges, canh 1 ns slower, the same at 10 ns
PAIRS = ((50, 0), (50, 0), (50, 1), (50, 1), (10, 0), (10, 0), (10, 1), (10, 1))
WINDOW = (50.0, 260.0)


def transitions():
    """(edge in ns, canh extra rise time in ns, recessive to dominant, swap) for each bit"""
    plan = []
    for edge, slower in PAIRS:
        for swap in (0, 1):
            for dominant in (1, 0):
                plan.append((edge, slower, dominant, swap))
    plan += [(50, 0, 1, 0), (50, 0, 0, 0)]
    return plan


def pwl(points):
    text = " ".join(f"{time:.4f}n {value:g}" for time, value in points)
    return re.sub(r"((?:\S+ \S+ ){6})", r"\1\n+ ", text)


def digital(levels, edge=0.5):
    """PWL of a full-swing signal from (time in ns, high) changes"""
    points, state = [(0.0, VDD if levels[0][1] else 0.0)], levels[0][1]
    for time, high in levels[1:]:
        if high != state:
            points += [(time, VDD if state else 0.0), (time + edge, VDD if high else 0.0)]
            state = high
    return points


def sources(plan):
    canh, canl = [(0.0, 1.5)], [(0.0, 1.5)]
    dir_levels, swap_levels = [(0.0, 1), (100.0, 0), (START - BIT + 825.0, plan[0][2])], [(0.0, 0)]
    az, cmp, latch, clear, arm = [(0.0, 1)], [(0.0, 0)], [(0.0, 0)], [(0.0, 1), (200.0, 0)], [(0.0, 1)]
    arm.append((START - BIT + 900.0, 0))
    az.append((START - BIT + 249.5, 0))
    latch.append((START - BIT + 300.0, 1))
    for index, (edge, slower, dominant, swap) in enumerate(plan):
        start = START + index * BIT
        begin = start + EDGE_START
        high, low = (2.5, 0.5) if dominant else (1.5, 1.5)
        canh += [(begin, 1.5 if dominant else 2.5), (begin + edge + slower, high if dominant else 1.5)]
        canl += [(begin, 1.5 if dominant else 0.5), (begin + edge, low if dominant else 1.5)]
        az += [(start + 50.0, 1), (start + 249.5, 0)]
        if index % 4 >= 2:
            cmp += [(start + 250.0, 1), (start + 300.0, 0)]
            latch += [(start + 250.0, 0), (start + 300.0, 1)]
            clear += [(start + 350.0, 1), (start + 800.0, 0)]
        if index + 1 < len(plan):
            dir_levels.append((start + 825.0, plan[index + 1][2]))
            swap_levels.append((start + 825.0, plan[index + 1][3]))
        arm += [(start + 850.0, 1), (start + 900.0, 0)]
    return {"canh": canh, "canl": canl, "dir": digital(dir_levels), "swap": digital(swap_levels),
            "az": digital(az), "cmp": digital(cmp), "latch": digital(latch), "clear": digital(clear),
            "arm": digital(arm)}


def window_source(count, step):
    points = [(0.0, 0.0)]
    for index in range(count):
        start = START + index * BIT + WINDOW[0]
        value, time = 1.0, start
        while time <= START + index * BIT + WINDOW[1]:
            points.append((time, value))
            value, time = 1.0 - value, time + step
    return points


def deck(setting, k1):
    reltol, tmax, method, window, *solver = SETTINGS[setting]
    plan = transitions()
    stop = START + len(plan) * BIT
    lines = [f"detector, {len(plan)} transitions at 1 Mbit/s, setting {setting}",
             f".lib {KIT / 'models' / 'cornerMOShv.lib'} mos_tt",
             f".lib {KIT / 'models' / 'cornerRES.lib'} res_typ",
             f".lib {KIT / 'models' / 'cornerCAP.lib'} cap_typ",
             f".include {k1}"]
    lines += [f".include {ROOT / 'netlist' / (cell + '.spice')}" for cell in CELLS]
    lines += [f"Vdd vdd 0 {VDD}", "Vss vss 0 0", f"Vpd pd 0 PWL(0 {VDD} 100n {VDD} 100.5n 0)", "Iref 0 iref 10u",
              "Xdut canh canl iref pd dir swap az cmp latch clear arm hsr htd seen vdd vss detector"]
    for name, points in sources(plan).items():
        lines.append(f"V{name} {name} 0 PWL({pwl(points)})")
    if window:
        lines.append(f"Vwindow window 0 PWL({pwl(window_source(len(plan), window))})")
        lines.append("Rwindow window 0 1meg")

    # canh pulse start after canl's at the arbiter, read as one interval because a measured time is kept
    # to seven digits, then htd and seen at 300 ns and hsr at 350 ns of each bit
    measure = []
    for index in range(len(plan)):
        start = START + index * BIT
        measure += [
            f"meas tran lead_{index} trig v(xdut.xdelay.l) val={VDD / 2} rise=1 td={start}n "
            f"targ v(xdut.xdelay.h) val={VDD / 2} rise=1 td={start}n",
            f"meas tran htd_{index} find v(htd) at={start + 300}n",
            f"meas tran seen_{index} find v(seen) at={start + 300}n",
            f"meas tran hsr_{index} find v(hsr) at={start + 350}n",
        ]
        # each pair is read after its second measurement, before cmp
        if index % 4 >= 2 and index < 32:
            kind = "rd" if index % 4 == 2 else "dr"
            for line in ("ch", "cl"):
                measure.append(f"meas tran {line}_{kind}_{index // 4} find v(xdut.xcharge.{line}_{kind}) at={start + 248}n")
    # the idle pair's capacitors and, in pd, the bias nodes have no dc path, and the operating
    # point fails without a shunt from every node
    lines += [".control", "set num_threads=1", f"option reltol={reltol:g} method={method} rshunt=1e12" + "".join(f" {name}" for name in solver),
              "save v(xdut.xdelay.h) v(xdut.xdelay.l) v(htd) v(seen) v(hsr) v(xdut.xcharge.ch_rd) "
              "v(xdut.xcharge.cl_rd) v(xdut.xcharge.ch_dr) v(xdut.xcharge.cl_dr)",
              f"tran 0.5n {stop}n 0 {tmax}n", *measure,
              "shell python3 -c \"import os; stat = lambda pid: open('/proc/%d/stat' % pid).read().rsplit(')', 1)[1].split(); "
              "pid = os.getppid(); pid = pid if open('/proc/%d/comm' % pid).read().strip() == 'ngspice' else int(stat(pid)[1]); "
              "fields = stat(pid); print(); print('cpu_s', '=', round((int(fields[11]) + int(fields[12])) / os.sysconf('SC_CLK_TCK'), 2))\"",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(setting, out, k1):
    folder = out / setting
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("".join(
        f"osdi {KIT / 'osdi' / name}\n" for name in ("psp103.osdi", "r3_cmc.osdi")))
    (folder / "run.sp").write_text(deck(setting, k1))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2"))
    (folder / "run.out").write_text(result.stdout + result.stderr)
    return result.returncode, result.stdout


def figures(text):
    values = {}
    for line in text.splitlines():
        match = re.match(r"^\s*(\w+)\s+=\s+(\S+)", line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return values


def summary(values):
    """error_ns and lead_ns of the run, in the risetime and decision benches' senses"""
    plan = transitions()
    required = [f"{name}_{index}" for index in range(len(plan)) for name in ("lead", "htd")]
    required += [f"{capacitor}_{pair}" for pair in range(len(PAIRS)) for capacitor in ("ch_rd", "cl_rd", "ch_dr", "cl_dr")]
    missing = [name for name in required if name not in values]
    if missing:
        raise ValueError(f"not measured: {', '.join(missing[:6])}")
    result = {}
    for edge, equal_pairs, slower_pairs in ((50, (0, 1), (2, 3)), (10, (4, 5), (6, 7))):
        for kind in ("rd", "dr"):
            errors = []
            for equal, slower in zip(equal_pairs, slower_pairs):
                difference = values[f"ch_{kind}_{equal}"] - values[f"cl_{kind}_{equal}"]
                slope = values[f"ch_{kind}_{slower}"] - values[f"cl_{kind}_{slower}"] - difference
                if not slope > 0:
                    raise ValueError(f"no positive slope at {edge} ns, {kind}")
                errors.append(difference / slope)
            result[f"error_{edge}_{kind}_ns"] = errors
    for edge, indices in ((50, [i for i in range(len(plan)) if plan[i][0] == 50 and plan[i][1] == 0]),
                          (10, [i for i in range(len(plan)) if plan[i][0] == 10 and plan[i][1] == 0])):
        for kind, dominant in (("rd", 1), ("dr", 0)):
            leads = [values[f"lead_{i}"] * 1e9 for i in indices if plan[i][2] == dominant]
            result[f"lead_{edge}_{kind}_ns"] = leads
            result[f"htd_{edge}_{kind}"] = [round(values[f"htd_{i}"] / VDD) for i in indices if plan[i][2] == dominant]
    result["cpu_s"] = values.get("cpu_s")
    return result


def table(out, names, reference="tight"):
    """each setting's CPU time and its largest distance from the reference setting, from the runs
    already in out"""
    results, stopped = {}, {}
    for name in names:
        path = out / name / "run.out"
        if not path.is_file():
            raise ValueError(f"{name}: no run in {path.parent}")
        text = path.read_text()
        try:
            results[name] = summary(figures(text))
        except ValueError as error:
            # a run that stopped is a row of the table, with the reason
            reason = re.search(r"Timestep too small", text)
            stopped[name] = "timestep too small" if reason else str(error)
    if reference not in results:
        raise ValueError(f"the reference setting {reference} did not complete")
    base = results[reference]
    rows = []
    for name in names:
        reltol, tmax, method, window, *solver = SETTINGS[name]
        described = (name, f"{reltol:g}", f"{tmax:g}", " ".join([method, *solver]) + (f" window {window:g} ns" if window else ""))
        if name in stopped:
            rows.append(described + ("-", "-", "stopped", stopped[name]))
            continue
        result = results[name]
        farthest = {}
        for kind in ("error", "lead"):
            keys = [key for key in base if key.startswith(kind)]
            farthest[kind] = max(abs(a - b) for key in keys for a, b in zip(result[key], base[key]))
        rows.append(described + (f"{result['cpu_s']:.0f}", f"{result['cpu_s'] / len(transitions()):.1f}",
                     f"{farthest['error']:.4f}", f"{farthest['lead']:.4f}"))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default="build/study/settings")
    parser.add_argument("--k1", default="build/extracted/k1.spice")
    parser.add_argument("--settings", default=",".join(SETTINGS))
    parser.add_argument("-j", "--jobs", type=int, default=1)
    parser.add_argument("--table", action="store_true", help="only tabulate the runs already in --out")
    args = parser.parse_args(argv)
    out, k1 = Path(args.out).resolve(), Path(args.k1).resolve()
    if not k1.is_file():
        print(f"settings: no K1 netlist at {k1}", file=sys.stderr)
        return 1
    names = args.settings.split(",")
    unknown = [name for name in names if name not in SETTINGS]
    if unknown:
        print(f"settings: unknown setting {', '.join(unknown)}", file=sys.stderr)
        return 1
    if args.table:
        try:
            rows = table(out, names)
        except ValueError as error:
            print(f"settings: {error}", file=sys.stderr)
            return 1
        print("setting reltol tmax_ns method cpu_s cpu_s_per_transition error_ns_from_tight lead_ns_from_tight")
        for row in rows:
            print(" ".join(row))
        return 0

    status = 0
    with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
        runs = {name: pool.submit(run, name, out, k1) for name in names}
        for name in names:
            code, text = runs[name].result()
            try:
                print(name, summary(figures(text)), flush=True)
            except ValueError as error:
                print(f"settings: {name}: {error}", file=sys.stderr)
                status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
