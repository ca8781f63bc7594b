"""Small GDS files for layout/checks/latchup.py: N+Activ boxes, pSD Activ ties and NWell, in um."""
import klayout.db as db

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)


def um(value):
    return round(value * 1000)


def box(left, bottom, right, top):
    return db.Box(um(left), um(bottom), um(right), um(top))


def build(path, nplus=(), ties=(), wells=(), top_name="k1"):
    """nplus, ties and wells are lists of (left, bottom, right, top) boxes."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(top_name)
    activ, psd, nwell = (layout.layer(*layer) for layer in (ACTIV, PSD, NWELL))
    for shape in nplus:
        top.shapes(activ).insert(box(*shape))
    for left, bottom, right, upper in ties:
        top.shapes(activ).insert(box(left, bottom, right, upper))
        top.shapes(psd).insert(box(left - 0.1, bottom - 0.1, right + 0.1, upper + 0.1))
    for shape in wells:
        top.shapes(nwell).insert(box(*shape))
    layout.write(str(path))
    return path
