# storage capacitor of each stage, one on each side, and its design value in pF
STORAGE = {"cs1": "stage1_pf", "cs2": "stage2_pf", "cs3": "stage3_pf"}


def derive(problems, table, key, kit, notes):
    """fills in the sizes of the k2 cell that follow from an equation"""
    # frontend imports this module, so it is reached at run time
    from . import frontend

    area = 0.0
    sized = 0
    for name, design in STORAGE.items():
        capacitance = frontend.design_value(problems, table, key, design)
        if capacitance is None:
            continue
        frontend.square_cap(problems, table, key, name, capacitance * 1e-12, kit, notes)
        entry = table.get("cap", {}).get(name)
        if isinstance(entry, dict) and "w" in entry and "l" in entry:
            area += 2 * entry["w"] * entry["l"]
            sized += 1
    if sized == len(STORAGE):
        notes.append(f"offset storage: {area:.0f} um2 of cap_cmim, two of each capacitor")
