#-------------------------------------------------------------------------------
# netlist.py          strict reader for exported cell netlists
#-------------------------------------------------------------------------------

import re
from dataclasses import dataclass, field
from pathlib import Path

SCALE = {
    "t": 1e12,
    "g": 1e9,
    "meg": 1e6,
    "k": 1e3,
    "m": 1e-3,
    "u": 1e-6,
    "n": 1e-9,
    "p": 1e-12,
    "f": 1e-15,
}

NUMBER = re.compile(
    r"(?P<mantissa>[+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(?P<suffix>meg|[tgkmunpf])?",
    re.IGNORECASE,
)


class SpiceError(Exception):
    pass


@dataclass
class Instance:
    name: str
    nodes: list
    model: str
    params: dict


@dataclass
class Subckt:
    name: str
    ports: list
    instances: dict = field(default_factory=dict)


#=== Values ====================================================================


def parse_value(text: str) -> float:
    bare = text.strip()
    if len(bare) >= 2 and bare[0] == bare[-1] == "'":
        bare = bare[1:-1].strip()
    match = NUMBER.fullmatch(bare)
    if match is None:
        raise SpiceError(f"not a number: {text!r}")
    scale = SCALE[match["suffix"].lower()] if match["suffix"] else 1.0
    return float(match["mantissa"]) * scale


#=== Lines =====================================================================


def logical_lines(text: str):
    """Yield (line number, statement) with continuations joined."""
    statement, start = None, 0
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if statement is None:
                raise SpiceError(f"line {number}: continuation without a statement")
            statement += " " + line[1:].strip()
            continue
        if statement is not None:
            yield start, statement
        statement, start = line, number
    if statement is not None:
        yield start, statement


#=== Netlist ===================================================================


def parse_instance(number: int, tokens: list) -> Instance:
    name = tokens[0]
    positional = [token for token in tokens[1:] if "=" not in token]
    assigned = tokens[1 + len(positional):]
    if any("=" not in token for token in assigned):
        raise SpiceError(f"line {number}: positional token after a parameter in {name}")
    if len(positional) < 2:
        raise SpiceError(f"line {number}: {name} has no nodes or no model")

    params = {}
    for token in assigned:
        key, _, value = token.partition("=")
        if not key or not value:
            raise SpiceError(f"line {number}: bad parameter {token!r} in {name}")
        key = key.lower()
        if key in params:
            raise SpiceError(f"line {number}: parameter {key} given twice in {name}")
        try:
            params[key] = parse_value(value)
        except SpiceError as error:
            raise SpiceError(f"line {number}: {name}: {error}") from None

    return Instance(name, positional[:-1], positional[-1], params)


def parse(text: str) -> dict:
    subckts = {}
    current = None

    for number, statement in logical_lines(text):
        tokens = statement.split()
        keyword = tokens[0].lower()

        if keyword == ".subckt":
            if current is not None:
                raise SpiceError(f"line {number}: .SUBCKT inside {current.name}")
            if len(tokens) < 2:
                raise SpiceError(f"line {number}: .SUBCKT without a name")
            if any("=" in token for token in tokens[2:]):
                raise SpiceError(f"line {number}: subcircuit parameters are not supported")
            current = Subckt(tokens[1], tokens[2:])
        elif keyword == ".ends":
            if current is None:
                raise SpiceError(f"line {number}: .ENDS without .SUBCKT")
            if current.name in subckts:
                raise SpiceError(f"line {number}: {current.name} defined twice")
            subckts[current.name] = current
            current = None
        elif keyword == ".end":
            break
        elif keyword.startswith("x"):
            if current is None:
                raise SpiceError(f"line {number}: instance outside a subcircuit")
            instance = parse_instance(number, tokens)
            if instance.name in current.instances:
                raise SpiceError(f"line {number}: instance {instance.name} given twice")
            current.instances[instance.name] = instance
        else:
            raise SpiceError(f"line {number}: unsupported statement {tokens[0]!r}")

    if current is not None:
        raise SpiceError(f"{current.name} has no .ENDS")
    if not subckts:
        raise SpiceError("no subcircuit found")
    return subckts


def read(path) -> dict:
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SpiceError(f"cannot read {path}: {error}") from None
    return parse(text)
