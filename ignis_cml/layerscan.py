#-------------------------------------------------------------------------------
# layerscan.py        forbidden layers in written GDS files
#-------------------------------------------------------------------------------

import sys
from pathlib import Path

from .layers import forbidden_numbers


def scan(path):
    """Shapes on forbidden layers, as (cell, layer name, count)."""
    import klayout.db as db

    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(path)
    layout = db.Layout()
    layout.read(str(path))
    if layout.cells() == 0:
        raise ValueError(f"{path}: no cells")
    forbidden = forbidden_numbers()
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        name = forbidden.get((info.layer, info.datatype))
        if name is None:
            continue
        for cell in layout.each_cell():
            count = cell.shapes(index).size()
            if count:
                found.append((cell.name, name, count))
    return found


def main(argv=None):
    paths = (argv if argv is not None else sys.argv[1:])
    if not paths:
        print("layerscan: no GDS given", file=sys.stderr)
        return 2
    status = 0
    for path in paths:
        try:
            found = scan(path)
        except Exception as error:
            print(f"layerscan: {path}: {error}", file=sys.stderr)
            status = 2
            continue
        for cell, name, count in found:
            print(f"layerscan: {path}: {cell} has {count} shape(s) on {name}")
            status = max(status, 1)
        if not found:
            print(f"layerscan: {path}: clean")
    return status


if __name__ == "__main__":
    sys.exit(main())
