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
    rate: float = 1.28
    latch: tuple = ()          # (enable, data) of a latch

    @property
    def toggled(self):
        """Inputs whose toggling moves the outputs: a latch's data, every gate input."""
        if self.latch:
            return [self.latch[1]]
        return list(self.pairs)

    def side(self, pin):
        """The one state of the other true inputs in which pin moves the outputs."""
        if self.latch:
            enable, data = self.latch
            if pin != data:
                raise CharacteriseError(f"{self.name}: {pin} moves the outputs only at an "
                                        f"edge, which has no side state")
            return {enable: 1}
        others = [other for other in self.pairs if other != pin]
        out = next(iter(self.outputs))
        found = []
        for index in range(2 ** len(others)):
            state = {other: (index >> bit) & 1 for bit, other in enumerate(others)}
            if evaluate(self.functions[out], {**state, pin: 0}) != \
                    evaluate(self.functions[out], {**state, pin: 1}):
                found.append(state)
        if len(found) != 1:
            raise CharacteriseError(f"{self.name}: {pin} moves {out} in {len(found)} side "
                                    f"states, and the characteriser takes exactly one")
        return found[0]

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


#=== Functions =================================================================

OPERATORS = re.compile(r"\s*([A-Za-z_][A-Za-z0-9_]*|[!&|^()])")


def evaluate(function, values):
    """Value (0 or 1) of a Liberty function: ! before &, then ^, then |."""
    tokens = []
    position = 0
    text = function.rstrip()
    while position < len(text):
        match = OPERATORS.match(text, position)
        if not match:
            raise CharacteriseError(f"function '{function}' is not read at offset {position}")
        tokens.append(match[1])
        position = match.end()

    def take(expected=None):
        if not tokens:
            raise CharacteriseError(f"function '{function}' ends early")
        token = tokens.pop(0)
        if expected and token != expected:
            raise CharacteriseError(f"function '{function}' has {token} for {expected}")
        return token

    def atom():
        token = take()
        if token == "!":
            return 1 - atom()
        if token == "(":
            value = either()
            take(")")
            return value
        if token not in values:
            raise CharacteriseError(f"function '{function}' names {token}, which has no value")
        return int(bool(values[token]))

    def both():
        value = atom()
        while tokens and tokens[0] == "&":
            take()
            value &= atom()
        return value

    def differ():
        value = both()
        while tokens and tokens[0] == "^":
            take()
            value ^= both()
        return value

    def either():
        value = differ()
        while tokens and tokens[0] == "|":
            take()
            value |= differ()
        return value

    result = either()
    if tokens:
        raise CharacteriseError(f"function '{function}' has {tokens[0]} left over")
    return result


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
    "cml_buf_x1":  ({"A": "A_N"}, {"Z": "Z_N"}, {"Z": "A", "Z_N": "!A"}),
    "cml_and2_x1": ({"A": "A_N", "B": "B_N"}, {"Z": "Z_N"}, {"Z": "A&B", "Z_N": "!(A&B)"}),
    "cml_dlat_x1": ({"D": "D_N", "G": "G_N"}, {"Q": "Q_N"}, {"Q": "IQ", "Q_N": "IQN"}),
}

#  latch       enable, data: Q follows D while the enable is high
LATCH = {
    "cml_dlat_x1": ("G", "D"),
}

#  cell        related pin, output, sense
ARCS = {
    "cml_buf_x1": [("A", "Z",   "positive_unate"),
                   ("A", "Z_N", "negative_unate")],
    "cml_and2_x1": [("A", "Z",   "positive_unate"),
                    ("A", "Z_N", "negative_unate"),
                    ("B", "Z",   "positive_unate"),
                    ("B", "Z_N", "negative_unate")],
    "cml_dlat_x1": [("D", "Q",   "positive_unate"),
                    ("D", "Q_N", "negative_unate"),
                    ("G", "Q",   "rising_edge"),
                    ("G", "Q_N", "rising_edge")],
}


# Rate (GHz) at which max_capacitance is taken. Every cell so far opens
# 250 mV at the link's clock, so each may carry it.
CLOCK_RATE = 1.28
RATE = {
    "cml_buf_x1":  CLOCK_RATE,
    "cml_and2_x1": CLOCK_RATE,
    "cml_dlat_x1": CLOCK_RATE,
}

BIAS = {"cml_bias_x1"}


def cell(name, config, root="."):
    """A cell as the sign-off configuration describes it."""
    if name in BIAS:
        lef = Path(root, "views", "lef", f"{name}.lef")
        return Cell(name, ["VBN", "VDD", "VSS"], {}, {}, {}, [], "", {}, area(lef, name))
    if name not in LOGIC or name not in ARCS or name not in RATE:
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
                entry["fixture"], entry["levels"], area(lef, name), RATE[name],
                LATCH.get(name, ()))
