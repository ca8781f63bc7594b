import math
from pathlib import Path

COLUMNS = "w_um,l_um,vds_v,vgs_v,id_a,id_w_a_um,gm_s,gds_s,gm_id,gm_gds,vth_v"


def id_w(length, vds, vgs, width=10.0):
    return 1e-9 * 100 ** vgs / length * 2 ** ((vds - 0.3) / 1.2) * 2 ** (1 / width)


def gm_id(length, vds, vgs, width=10.0):
    return 30 - 5 * vgs + 2 * math.log2(length) + (vds - 0.3) / 1.2 + 1 / width


def gm_gds(length, vds, vgs):
    return 10 * length * (1 + (vds - 0.3) / 1.2)


def vth(length, vds, vgs):
    return 0.6 + 0.05 * math.log2(length) - 0.02 * (vds - 0.3) / 1.2


def write_table(folder, device="nmos", corner="known", lengths=(1.0, 4.0), vds_values=(0.3, 1.5), vdd=3.0,
                step=0.5, widths=(10.0,), leakage=False, droop=False, drop_rows=0, replace=None):
    """Writes a table whose values are the closed forms above and returns its folder.

    leakage raises the current at Vgs 0 above the next point, droop lowers it at the top of the
    sweep, drop_rows leaves off the last rows, and replace swaps one text for another in the rows.
    """
    points = round(vdd / step) + 1
    lines = [
        f"# synthetic table written by tests/cases/gmid/make_cases.py: device={device} corner={corner} "
        f"process=tt vdd={vdd:g} temp=27 widths_um={','.join(f'{width:g}' for width in widths)} ng=1 "
        f"lengths_um={','.join(f'{length:g}' for length in lengths)} "
        f"vds_v={','.join(f'{vds:g}' for vds in vds_values)} step_v={step:g}",
        COLUMNS,
    ]
    rows = []
    for width in widths:
        for length in lengths:
            for vds in vds_values:
                for index in range(points):
                    vgs = round(index * step, 9)
                    density = id_w(length, vds, vgs, width)
                    if leakage and index == 0:
                        density = 10 * id_w(length, vds, step, width)
                    if droop and index == points - 1:
                        density = 0.5 * id_w(length, vds, vgs - step, width)
                    current = density * width
                    gm = gm_id(length, vds, vgs, width) * current
                    gds = gm / gm_gds(length, vds, vgs)
                    values = (width, length, vds, vgs, current, density, gm, gds, gm_id(length, vds, vgs, width),
                              gm_gds(length, vds, vgs), vth(length, vds, vgs))
                    rows.append(",".join(f"{value:.12g}" for value in values))
    if drop_rows:
        rows = rows[:-drop_rows]
    text = "\n".join(lines + rows) + "\n"
    if replace:
        text = text.replace(*replace, 1)

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{device}_{corner}.csv").write_text(text, encoding="utf-8")
    return folder
