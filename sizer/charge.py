from . import kit as rules

CAPACITORS = ("ch_rd", "cl_rd", "ch_dr", "cl_dr")
FIELDS = ("w", "l", "ng", "m")


def dummy_switch(problems, table, key, dummy, switch, notes):
    """the charge-injection dummy: half the width of its discharge switch at the same length"""
    # frontend imports this module, so it is reached at run time
    from . import frontend

    entry = frontend.device(problems, table, key, "mos", dummy, (), FIELDS)
    reference = table.get("mos", {}).get(switch)
    if entry is None:
        return
    if not isinstance(reference, dict) or not all(field in reference for field in FIELDS):
        problems.add(f"{key}.mos.{switch}", "missing device table or size")
        return
    width = frontend.on_grid(reference["w"] / 2)
    finger = width / reference["ng"]
    if finger < rules.HV_MIN_FINGER_WIDTH - rules.MARGIN:
        problems.add(f"{key}.mos.{switch}.w", f"gives a dummy finger of {finger:g} um, below the sg13_hv minimum "
                     f"of {rules.HV_MIN_FINGER_WIDTH:g} um")
        return
    entry.update(w=width, l=reference["l"], ng=reference["ng"], m=reference["m"])
    notes.append(f"mos.{dummy}: w = {width:g} um, l = {reference['l']:g} um, half of mos.{switch} "
                 f"(W2 = W1/2, L2 = L1)")


def derive(problems, table, key, kit, notes):
    """fills in the sizes of the charge cell that follow from an equation"""
    from . import frontend

    capacitance = frontend.design_value(problems, table, key, "capacitance_pf")
    if capacitance is not None:
        for name in CAPACITORS:
            frontend.square_cap(problems, table, key, name, capacitance * 1e-12, kit, notes)
    dummy_switch(problems, table, key, "mkd", "mk", notes)
