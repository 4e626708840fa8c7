#-------------------------------------------------------------------------------
# writers.py          GDS writers on klayout.db and gdstk
#-------------------------------------------------------------------------------

from pathlib import Path

from .layers import LAYERS

DBU = 0.001


def _layer(name):
    if name not in LAYERS:
        raise KeyError(f"unknown layer {name!r}")
    return LAYERS[name]


def write_klayout(cell, path):
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell(cell.name)
    for name, boxes in sorted(cell.boxes.items()):
        index = layout.layer(*_layer(name))
        for x0, y0, x1, y1, _ in boxes:
            top.shapes(index).insert(db.Box(x0, y0, x1, y1))
    for name, text, x, y in cell.labels:
        index = layout.layer(*_layer(name))
        top.shapes(index).insert(db.Text(text, db.Trans(x, y)))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    return path


def write_gdstk(cell, path):
    import gdstk

    library = gdstk.Library(unit=1e-6, precision=DBU * 1e-6)
    top = library.new_cell(cell.name)
    for name, boxes in sorted(cell.boxes.items()):
        layer, datatype = _layer(name)
        for x0, y0, x1, y1, _ in boxes:
            top.add(gdstk.rectangle((x0 * DBU, y0 * DBU), (x1 * DBU, y1 * DBU),
                                    layer=layer, datatype=datatype))
    for name, text, x, y in cell.labels:
        layer, datatype = _layer(name)
        top.add(gdstk.Label(text, (x * DBU, y * DBU), layer=layer, texttype=datatype))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    return path


WRITERS = {"klayout": write_klayout, "gdstk": write_gdstk}


def write(cell, path, writer="klayout"):
    if writer not in WRITERS:
        raise ValueError(f"unknown writer {writer!r}")
    return WRITERS[writer](cell, path)
