import copy

from . import charge, equations, k2, kit as rules, mismatch

# layout grid of the kit, in um
GRID = 0.005


def on_grid(value):
    return round(round(value / GRID) * GRID, 6)


def design_value(problems, table, key, name):
    value = table.get("design", {}).get(name)
    if value is None:
        problems.add(f"{key}.design.{name}", "missing design value")
    return value


def device(problems, table, key, group, name, given, derived):
    """the device table that receives derived sizes, refused where the file gives one of them."""
    # a device whose sizes are all derived needs no table of its own in the file
    if not given and name not in table.get(group, {}):
        table.setdefault(group, {})[name] = {}
    entry = table.get(group, {}).get(name)
    if not isinstance(entry, dict):
        problems.add(f"{key}.{group}.{name}", "missing device table")
        return None
    ok = True
    for field in given:
        if field not in entry:
            problems.add(f"{key}.{group}.{name}.{field}", "missing size")
            ok = False
    for field in derived:
        if field in entry:
            problems.add(f"{key}.{group}.{name}.{field}", "is derived by sizer, remove it from the sizes file")
            ok = False
    return entry if ok else None


def square_cap(problems, table, key, name, capacitance, kit, notes):
    entry = device(problems, table, key, "cap", name, (), ("w", "l"))
    if entry is None:
        return
    side = on_grid(kit.cmim.square_side(capacitance))
    if side < rules.CMIM_MIN_SIZE - rules.MARGIN:
        problems.add(f"{key}.cap.{name}", f"{side:g} um square for {capacitance * 1e12:g} pF is below the "
                     f"cap_cmim minimum of {rules.CMIM_MIN_SIZE:g} um")
        return
    entry["w"] = entry["l"] = side
    notes.append(f"cap.{name}: {side:g} um square for {capacitance * 1e12:g} pF at cap_typ "
                 f"({kit.cmim.capacitance(side, side) * 1e15:.1f} fF)")


def rppd_length(problems, table, key, name, resistance, kit, notes):
    entry = device(problems, table, key, "res", name, ("w", "b"), ("l",))
    if entry is None:
        return
    rppd = kit.rppd
    weff = entry["w"] + rppd.dw_um
    leff = resistance * weff / rppd.rsh["typ"]
    bends = entry["b"]
    length = on_grid((leff - (2 / rppd.kappa * weff + rppd.ps_um) * bends) / (bends + 1))
    if length <= 0:
        problems.add(f"{key}.res.{name}.b", f"{bends} bends leave no length for {resistance:g} Ohm")
        return
    entry["l"] = length
    notes.append(f"res.{name}: l = {length:g} um for {resistance / 1e3:g} kOhm at w {entry['w']:g} um, "
                 f"b {bends}, rsh {rppd.rsh['typ']:g} Ohm at res_typ "
                 f"({rppd.resistance(entry['w'], length, bends) / 1e3:.3f} kOhm)")


def cascode_bias(problems, table, key, bias, mirror, notes):
    entry = device(problems, table, key, "mos", bias, ("w", "m"), ("l",))
    reference = table.get("mos", {}).get(mirror)
    if entry is None:
        return
    if not isinstance(reference, dict) or not all(field in reference for field in ("w", "l", "m")):
        problems.add(f"{key}.mos.{mirror}", "missing device table or size")
        return
    length = on_grid(equations.cascode_bias_length(
        bias_width=entry["w"] * entry["m"], mirror_width=reference["w"] * reference["m"],
        mirror_length=reference["l"]))
    if length < rules.HV_MIN_LENGTH - rules.MARGIN:
        problems.add(f"{key}.mos.{bias}.w", f"gives l = {length:g} um, below the sg13_hv minimum length "
                     f"of {rules.HV_MIN_LENGTH:g} um")
        return
    entry["l"] = length
    notes.append(f"mos.{bias}: l = {length:g} um from W4/L4 = W8/(4 L8) with W8/L8 of mos.{mirror} "
                 f"({reference['w'] * reference['m']:g}/{reference['l']:g})")


def derive(cell, sizes, problems, kit=None):
    """returns the sizes with the derived ones filled in, and one line for each of them."""
    sizes = copy.deepcopy(sizes)
    table = sizes.get(cell.table)
    notes = []
    if not isinstance(table, dict):
        problems.add(cell.table, "missing table")
        return sizes, notes
    key = cell.table

    if cell.name == "bias_mirror":
        cascode_bias(problems, table, key, "mpcb", "mpr", notes)
        return sizes, notes

    try:
        kit = kit or mismatch.load()
    except mismatch.MismatchError as error:
        problems.add(key, f"kit values: {error}")
        return sizes, notes

    if cell.name == "differentiator":
        tau = design_value(problems, table, key, "tau_ns")
        capacitance = design_value(problems, table, key, "capacitance_pf")
        if tau is None or capacitance is None:
            return sizes, notes
        resistance = tau * 1e-9 / (capacitance * 1e-12)
        notes.append(f"R = tau / C = {tau:g} ns / {capacitance:g} pF = {resistance / 1e3:g} kOhm, "
                     f"corner frequency {equations.corner_frequency(resistance=resistance, capacitance=capacitance * 1e-12) / 1e6:.2f} MHz")
        for name in ("ch", "cl"):
            square_cap(problems, table, key, name, capacitance * 1e-12, kit, notes)
        for name in ("rh", "rl"):
            rppd_length(problems, table, key, name, resistance, kit, notes)
    elif cell.name == "charge":
        charge.derive(problems, table, key, kit, notes)
    elif cell.name == "k2":
        k2.derive(problems, table, key, kit, notes)
    elif cell.name == "reference":
        capacitance = design_value(problems, table, key, "decoupling_pf")
        if capacitance is not None:
            square_cap(problems, table, key, "cv", capacitance * 1e-12, kit, notes)
    return sizes, notes
