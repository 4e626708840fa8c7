#-------------------------------------------------------------------------------
# build.py            stick source to GDS and LEF
#-------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from . import check, compact, lef, stick, template, writers


class CellRefused(Exception):
    pass


def build(name, out, writer="klayout", root="."):
    source = stick.read(Path(root) / "cells" / name / f"{name}.stick")
    rows = template.default()
    cell = compact.compact(source, rows)
    problems = check.check(cell, rows.rules)
    if problems:
        raise CellRefused(f"{name} refused by its own check:\n  " + "\n  ".join(problems))
    writers.write(cell, Path(out) / "gds" / f"{name}.gds", writer)
    lef.write(cell, Path(out) / "lef" / f"{name}.lef")
    return cell


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ignis_cml.build")
    parser.add_argument("--cell", action="append", required=True)
    parser.add_argument("--out", default="build")
    parser.add_argument("--writer", default="klayout", choices=sorted(writers.WRITERS))
    args = parser.parse_args(argv)
    for name in args.cell:
        try:
            cell = build(name, args.out, args.writer)
        except (stick.StickError, compact.CompactionError, CellRefused, lef.LefError) as error:
            print(f"build: {error}", file=sys.stderr)
            return 1
        slices = cell.width // 480
        print(f"build: {name} {cell.width / 1000:.2f} um ({slices} slices) by "
              f"{cell.height / 1000:.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
