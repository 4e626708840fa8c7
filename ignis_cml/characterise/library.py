#-------------------------------------------------------------------------------
# library.py          corners, fixtures and cells from the sign-off files
#-------------------------------------------------------------------------------

import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import CharacteriseError

LEVEL = re.compile(r"^\s*vdd\s*-\s*([0-9.]+)\s*$")


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    include: str = ""

    def header(self):
        if self.include:
            return f'.include "{self.include}"'
        return "\n".join([f".lib cornerMOSlv.lib mos_{self.process}",
                          f".lib cornerRES.lib res_{self.res}",
                          f".lib cornerCAP.lib cap_{self.cap}",
                          f".temp {self.temp:g}",
                          f".param vdd={self.vdd:g}"])


@dataclass
class Cell:
    name: str
    ports: list
    pairs: dict
    outputs: dict
    functions: dict
    arcs: list
    fixture: str
    levels: dict = field(default_factory=dict)
    area: float = 0.0

    def level(self, pin, corner):
        """(low, high) of a pin at a corner, from the configured levels."""
        try:
            low, high = self.levels[pin]
        except (KeyError, ValueError):
            raise CharacteriseError(f"{self.name}: no levels for pin {pin}") from None
        return value(low, corner.vdd), value(high, corner.vdd)


def value(text, vdd):
    if isinstance(text, (int, float)):
        return float(text)
    match = LEVEL.match(str(text))
    if not match:
        raise CharacteriseError(f"level '{text}' is neither a number nor 'vdd - number'")
    return vdd - float(match[1])


def corners(limits):
    data = tomllib.loads(Path(limits).read_text())
    found = []
    for entry in data.get("corner", []):
        try:
            found.append(Corner(entry["name"], entry["process"], float(entry["vdd"]),
                                float(entry["temp"]), entry.get("res", "typ"),
                                entry.get("cap", "typ")))
        except KeyError as missing:
            raise CharacteriseError(f"corner {entry.get('name', '?')} in {limits} has no {missing}") from None
    if not found:
        raise CharacteriseError(f"{limits} names no corner")
    return found


def area(lef_path, name):
    text = Path(lef_path).read_text()
    match = re.search(rf"MACRO {name}\b.*?SIZE ([0-9.]+) BY ([0-9.]+)", text, re.S)
    if not match:
        raise CharacteriseError(f"{lef_path} gives no size for {name}")
    return float(match[1]) * float(match[2])


#=== Cells =====================================================================

#  cell        input pairs    output pairs   functions on the true inputs
LOGIC = {
    "cml_buf_x1": ({"A": "A_N"}, {"Z": "Z_N"}, {"Z": "A", "Z_N": "!A"}),
}

#  cell        related pin, output, sense
ARCS = {
    "cml_buf_x1": [("A", "Z",   "positive_unate"),
                   ("A", "Z_N", "negative_unate")],
}


BIAS = {"cml_bias_x1"}


def cell(name, config, root="."):
    """A cell as the sign-off configuration describes it."""
    if name in BIAS:
        lef = Path(root, "views", "lef", f"{name}.lef")
        return Cell(name, ["VBN", "VDD", "VSS"], {}, {}, {}, [], "", {}, area(lef, name))
    if name not in LOGIC:
        raise CharacteriseError(f"{name} is no cell of the characteriser")
    data = tomllib.loads(Path(root, config).read_text())
    entries = [entry for entry in data.get("cell", []) if entry.get("name") == name]
    if len(entries) != 1:
        raise CharacteriseError(f"{config} has {len(entries)} [[cell]] entries for {name}")
    entry = entries[0]
    for key in ("fixture", "ports", "levels"):
        if key not in entry:
            raise CharacteriseError(f"{name} has no {key} in {config}")
    pairs, outputs, functions = LOGIC[name]
    lef = Path(root, "views", "lef", f"{name}.lef")
    return Cell(name, entry["ports"].split(), pairs, outputs, functions, ARCS[name],
                entry["fixture"], entry["levels"], area(lef, name))
