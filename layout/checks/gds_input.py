"""Reading a GDS for the layout checks: a missing or unreadable file, or a missing cell, raises
SetupError, which each check reports with exit status 2."""
try:
    import klayout.db as db
except ImportError:
    import pya as db


class SetupError(Exception):
    pass


def load_layout(path):
    if not path.is_file():
        raise SetupError(f"GDS file not found: {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise SetupError(f"cannot read GDS {path}: {error}")
    return layout


def find_cell(layout, name, role):
    cell = layout.cell(name)
    if cell is None:
        raise SetupError(f"{role} cell {name} not found in the GDS")
    return cell


def layer_region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))
