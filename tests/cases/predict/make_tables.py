import math
from pathlib import Path

COLUMNS = "w_um,l_um,vds_v,vgs_v,id_a,id_w_a_um,gm_s,gds_s,gm_id,gm_gds,vth_v"
WIDTHS = (0.5, 2.0, 10.0)
LENGTHS = (0.45, 0.6, 1.0, 2.0, 4.0, 8.0)
SLOPE = 2 * 1.3 * 0.02585
THRESHOLD = 0.6
FACTOR = 50e-6


def id_w(length, vgs):
    """Current density of a long-channel device in all regions, whatever its width and Vds."""
    return FACTOR / length * SLOPE**2 * math.log1p(math.exp((vgs - THRESHOLD) / SLOPE)) ** 2


def gm_id(vgs):
    x = (vgs - THRESHOLD) / SLOPE
    return 2 / (SLOPE * (1 + math.exp(-x)) * math.log1p(math.exp(x)))


def vgs_at(length, density):
    low, high = -1.0, 5.0
    for _ in range(200):
        middle = (low + high) / 2
        if id_w(length, middle) < density:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def write_tables(folder, corners, step=0.01):
    """Tables of both devices at each corner ({"name": ..., "vdd": ...}) with the closed forms above."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for corner in corners:
        vdd = corner["vdd"]
        vds_values = sorted({0.3, round(vdd / 2, 9), round(vdd - 0.3, 9)})
        points = round(vdd / step) + 1
        for device in ("nmos", "pmos"):
            lines = [
                f"# synthetic table written by tests/cases/predict/make_tables.py: device={device} "
                f"corner={corner['name']} process=tt vdd={vdd:g} temp=27 "
                f"widths_um={','.join(f'{width:g}' for width in WIDTHS)} ng=1 "
                f"lengths_um={','.join(f'{length:g}' for length in LENGTHS)} "
                f"vds_v={','.join(f'{vds:g}' for vds in vds_values)} step_v={step:g}",
                COLUMNS,
            ]
            for width in WIDTHS:
                for length in LENGTHS:
                    for vds in vds_values:
                        for index in range(points):
                            vgs = round(index * step, 9)
                            density = id_w(length, vgs)
                            current = density * width
                            gm = gm_id(vgs) * current
                            values = (width, length, vds, vgs, current, density, gm, gm / 100, gm_id(vgs),
                                      100.0, THRESHOLD)
                            lines.append(",".join(f"{value:.12g}" for value in values))
            (folder / f"{device}_{corner['name']}.csv").write_text("\n".join(lines) + "\n", encoding="utf-8")
    return folder
