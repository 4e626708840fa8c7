#-------------------------------------------------------------------------------
# second.py           Magic and klayout-pex extractions side by side
#-------------------------------------------------------------------------------

import argparse
import dataclasses
import os
import re
import sys
from pathlib import Path

from . import CharacteriseError, cells, library
from .runner import Runner

RENAMED = "_kpex"


def functions(verilog, name):
    """Output functions of a Verilog model's assign lines, as Python expressions."""
    try:
        text = Path(verilog).read_text()
    except OSError as problem:
        raise CharacteriseError(f"cannot read {verilog}: {problem}") from None
    if not re.search(rf"^module {name}\b", text, re.M):
        raise CharacteriseError(f"{verilog} has no module {name}")
    found = {}
    for output, expression in re.findall(r"^\s*assign\s+(\w+)\s*=\s*([^;]+);", text, re.M):
        if re.search(r"~\s*\(", expression) or not re.fullmatch(r"[\w\s~&|^()]+", expression):
            raise CharacteriseError(f"assign of {output} in {verilog} is not one this bench reads")
        found[output] = re.sub(r"~\s*(\w+)", r"(1 - \1)", expression)
    if not found:
        raise CharacteriseError(f"{verilog} has no assign lines")
    return found


def expected(expressions, state):
    return {output: eval(expression, {"__builtins__": {}}, dict(state)) & 1
            for output, expression in expressions.items()}


def misses(cell, corner, found, expressions):
    """Each output level that is on the wrong side of the closed levels for its state."""
    wrong = []
    for entry in found["states"]:
        values = dict(entry["state"])
        for pin, pin_n in cell.pairs.items():
            values[pin_n] = 1 - values[pin]
        want = expected(expressions, values)
        for output, level in entry["levels"].items():
            low, high = cell.level(output, corner)
            if output not in want:
                raise CharacteriseError(f"the model gives no function for {output}")
            ok = level >= high if want[output] else level <= low
            if not ok:
                wrong.append(f"{output} = {level:.4f} V with {entry['state']}")
    return wrong


def swing(cell, found):
    levels = {}
    for entry in found["states"]:
        for output, level in entry["levels"].items():
            levels.setdefault(output, []).append(level)
    return min(max(values) - min(values) for values in levels.values())


def difference(first, second):
    return 100 * (second - first) / first


def worst(differences):
    """The difference of largest size, with its sign."""
    return max(differences, key=abs)


def measure(runner, cell, corner, netlists):
    found = cells.static(runner, cell, corner, netlists)
    slew, load = cells.middle()
    delays = {}
    for pin in cell.pairs:
        body, ramp = cells.arc_body(cell, corner, pin, slew, load)
        text = cells.deck(cell, corner, netlists, body, f"arcs of {pin}")
        _, outputs = runner.run(text, corner.name, ["wave.txt"])
        measured = cells.arc_measure(cell, corner, pin, outputs["wave.txt"], ramp)
        for (out, kind), values in measured["tables"].items():
            delays[f"{pin}_{out}_{kind}".lower()] = values[0]
    return found, delays


def renamed(source, name, folder):
    text = Path(source).read_text()
    pattern = re.compile(rf"^(\.subckt\s+){name}(\s)", re.I | re.M)
    if len(pattern.findall(text)) != 1:
        raise CharacteriseError(f"{source} does not define {name} once")
    path = Path(folder) / f"{name}{RENAMED}.spice"
    path.write_text(pattern.sub(rf"\g<1>{name}{RENAMED}\g<2>", text))
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ignis_cml.characterise.second")
    parser.add_argument("--cell", default="cml_buf_x1")
    parser.add_argument("--second", default="build/kpex/{cell}.spice")
    parser.add_argument("--bias", default="build/extracted/cml_bias_x1.spice")
    parser.add_argument("--config", default="signoff/cml.toml")
    parser.add_argument("--limits", default="signoff/cml.limits.toml")
    parser.add_argument("--verilog", default="views/verilog/{cell}.v")
    args = parser.parse_args(argv)

    try:
        for key in ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
            if not os.environ.get(key):
                raise CharacteriseError(f"{key} is not set: this bench runs under signoff")
        named = [corner for corner in library.corners(args.limits)
                 if corner.name == os.environ["SIGNOFF_CORNER"]]
        if not named:
            raise CharacteriseError(f"no corner {os.environ['SIGNOFF_CORNER']} in {args.limits}")
        corner = dataclasses.replace(named[0], include=os.environ["SIGNOFF_HEADER"])
        if abs(corner.vdd - float(os.environ["SIGNOFF_VDD"])) > 1e-9:
            raise CharacteriseError(f"VDD {os.environ['SIGNOFF_VDD']} is not that of corner {corner.name}")

        cell = library.cell(args.cell, args.config)
        expressions = functions(args.verilog.format(cell=cell.name), cell.name)
        folder = Path(os.environ["SIGNOFF_DIR"])
        second = Path(args.second.format(cell=cell.name))
        for path in (second, Path(args.bias)):
            if not path.is_file():
                raise CharacteriseError(f"no netlist {path}")
        runner = Runner(folder / "runs", workers=1)
        try:
            magic = measure(runner, cell, corner,
                            [Path(os.environ["SIGNOFF_NETLIST"]), Path(args.bias).resolve()])
            other = dataclasses.replace(cell, name=cell.name + RENAMED)
            kpex = measure(runner, other, corner,
                           [renamed(second, cell.name, folder), Path(args.bias).resolve()])
        finally:
            runner.close()
    except CharacteriseError as error:
        print(f"second: {error}", file=sys.stderr)
        return 1

    wrong = misses(cell, corner, kpex[0], expressions) + misses(cell, corner, magic[0], expressions)
    for line in wrong:
        print(f"second: level miss: {line}")
    figures = {"swing_magic_mv": swing(cell, magic[0]) * 1e3,
               "swing_kpex_mv": swing(cell, kpex[0]) * 1e3}
    figures["swing_difference_pct"] = difference(figures["swing_magic_mv"], figures["swing_kpex_mv"])
    for key in magic[1]:
        figures[f"delay_{key}_magic_ps"] = magic[1][key] * 1e12
        figures[f"delay_{key}_kpex_ps"] = kpex[1][key] * 1e12
    figures["delay_difference_pct"] = worst([difference(magic[1][key], kpex[1][key]) for key in magic[1]])
    figures["level_misses"] = len(wrong)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
