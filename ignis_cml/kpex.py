#-------------------------------------------------------------------------------
# kpex.py             klayout-pex netlist to an ngspice cell view
#-------------------------------------------------------------------------------

import argparse
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?(?:meg|[tgkmunpfa])?", re.IGNORECASE)
NAME   = re.compile(r"[\w.$\\\[\]<>:#/+-]+")
KEY    = re.compile(r"[A-Za-z_]\w*")

MOS_MODELS      = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
RESISTOR_MODELS = {"rppd", "rsil", "rhigh"}

# Both are set as in the Magic view. With postsim=1 a poly resistor model drops
# the contact resistance and capacitance that the extraction holds as wires.
ADDED = {
    **{model: {"pre_layout": "0"} for model in MOS_MODELS},
    **{model: {"postsim": "1"} for model in RESISTOR_MODELS},
}
TERMINALS = {
    **{model: 4 for model in MOS_MODELS},
    **{model: 3 for model in RESISTOR_MODELS},
}


class KpexError(Exception):
    pass


@dataclass
class Element:
    name: str
    nodes: list
    model: str = ""
    value: str = ""
    params: list = field(default_factory=list)


@dataclass
class Subckt:
    name: str
    ports: list
    elements: list = field(default_factory=list)


#=== Lines =====================================================================


def statements(text):
    """Yield (line number, fields) with continuations joined."""
    fields, start = None, 0
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if fields is None:
                raise KpexError(f"line {number}: continuation without a statement")
            fields += line[1:].split()
            continue
        if fields is not None:
            yield start, fields
        fields, start = line.split(), number
    if fields is not None:
        yield start, fields


def check_name(number, text, what):
    if not NAME.fullmatch(text):
        raise KpexError(f"line {number}: cannot parse {what} {text!r}")
    return text


def check_number(number, text, what):
    if not NUMBER.fullmatch(text):
        raise KpexError(f"line {number}: {what} {text!r} is no number")
    return text


#=== Elements ==================================================================


def parse_device(number, fields):
    name = check_name(number, fields[0], "instance name")
    first = next((i for i, token in enumerate(fields) if "=" in token), len(fields))
    positional, assigned = fields[1:first], fields[first:]
    if any("=" not in token for token in assigned):
        raise KpexError(f"line {number}: {name} has a node after its parameters")
    if len(positional) < 2:
        raise KpexError(f"line {number}: {name} has no nodes or no model")

    model = positional[-1].lower()
    if model not in TERMINALS:
        raise KpexError(f"line {number}: {name} is an unknown device {positional[-1]!r}")
    nodes = [check_name(number, node, "node") for node in positional[:-1]]
    if len(nodes) != TERMINALS[model]:
        raise KpexError(f"line {number}: {name} has {len(nodes)} nodes, "
                        f"{model} takes {TERMINALS[model]}")

    params, keys = [], set()
    for token in assigned:
        key, _, value = token.partition("=")
        if not KEY.fullmatch(key):
            raise KpexError(f"line {number}: {name} has a bad parameter {token!r}")
        check_number(number, value, f"{name} parameter {key}")
        if key.lower() in keys:
            raise KpexError(f"line {number}: {name} gives {key} twice")
        keys.add(key.lower())
        params.append((key, value))
    for key, value in ADDED[model].items():
        if key not in keys:
            params.append((key, value))

    return Element(name, nodes, model=model, params=params)


def parse_passive(number, fields):
    name = check_name(number, fields[0], "element name")
    if len(fields) != 4:
        raise KpexError(f"line {number}: {name} needs two nodes and a value, "
                        f"found {len(fields) - 1} fields")
    nodes = [check_name(number, node, "node") for node in fields[1:3]]
    value = check_number(number, fields[3], f"{name} value")
    return Element(name, nodes, value=value)


#=== Netlist ===================================================================


def parse(text):
    subckts = {}
    current = None

    for number, fields in statements(text):
        keyword = fields[0].lower()

        if keyword == ".subckt":
            if current is not None:
                raise KpexError(f"line {number}: .SUBCKT inside {current.name}")
            if len(fields) < 2:
                raise KpexError(f"line {number}: .SUBCKT without a name")
            if any("=" in token for token in fields[2:]):
                raise KpexError(f"line {number}: subcircuit parameters are not supported")
            ports = [check_name(number, port, "port") for port in fields[2:]]
            current = Subckt(fields[1], ports)
        elif keyword == ".ends":
            if current is None:
                raise KpexError(f"line {number}: .ENDS without .SUBCKT")
            if current.name in subckts:
                raise KpexError(f"line {number}: {current.name} is defined twice")
            subckts[current.name] = current
            current = None
        elif keyword == ".end":
            break
        elif current is None:
            raise KpexError(f"line {number}: cannot parse {fields[0]!r} outside a subcircuit")
        elif keyword[0] == "x":
            current.elements.append(parse_device(number, fields))
        elif keyword[0] in "cr":
            current.elements.append(parse_passive(number, fields))
        else:
            raise KpexError(f"line {number}: cannot parse {' '.join(fields)!r}")

    if current is not None:
        raise KpexError(f"{current.name} has no .ENDS")
    return subckts


#=== Names =====================================================================


class Renamer:
    """ngspice names for klayout-pex names, which escape and carry '$'."""

    def __init__(self):
        self.names = {}
        self.sources = {}

    def __call__(self, raw):
        if raw not in self.names:
            clean = raw.replace("\\", "").replace("$", "_")
            other = self.sources.setdefault(clean.lower(), raw)
            if other != raw:
                raise KpexError(f"{raw!r} and {other!r} both become {clean!r}")
            self.names[raw] = clean
        return self.names[raw]


#=== Conversion ================================================================


def convert(text, cell, ports):
    subckts = parse(text)
    matches = [subckt for name, subckt in subckts.items() if name.lower() == cell.lower()]
    if not matches:
        found = ", ".join(subckts) or "none"
        raise KpexError(f"no subcircuit {cell} (found: {found})")
    subckt = matches[0]

    if len(ports) != len(set(ports)):
        raise KpexError(f"a port is asked for twice in {' '.join(ports)}")
    nodes, instances = Renamer(), Renamer()
    found = [nodes(port) for port in subckt.ports]
    missing = [port for port in ports if port not in found]
    if missing:
        raise KpexError(f"{cell} lacks the port(s) {' '.join(missing)}")
    extra = [port for port in found if port not in ports]
    if extra:
        raise KpexError(f"{cell} has the unexpected port(s) {' '.join(extra)}")
    if len(found) != len(set(found)):
        raise KpexError(f"{cell} lists a port twice")

    lines = [f"* {cell}, extracted by klayout-pex 2.5D",
             f".subckt {cell} {' '.join(ports)}"]
    for element in subckt.elements:
        fields = [instances(element.name)] + [nodes(node) for node in element.nodes]
        if element.model:
            fields += [element.model] + [f"{key}={value}" for key, value in element.params]
        else:
            fields.append(element.value)
        lines.append(" ".join(fields))
    lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n"


def run(source, target, cell, ports):
    try:
        text = Path(source).read_text()
    except FileNotFoundError:
        raise KpexError(f"{source}: no such file") from None
    except OSError as error:
        raise KpexError(f"{source}: {error.strerror}") from None
    try:
        netlist = convert(text, cell, ports)
    except KpexError as error:
        raise KpexError(f"{source}: {error}") from None

    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    partial = target.with_name(target.name + ".partial")
    partial.write_text(netlist)
    os.replace(partial, target)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ignis_cml.kpex",
                                     description="klayout-pex netlist to an ngspice cell view")
    parser.add_argument("source", help="netlist written by klayout-pex")
    parser.add_argument("target", help="ngspice netlist to write")
    parser.add_argument("--cell", required=True, help="subcircuit to convert")
    parser.add_argument("--ports", required=True, nargs="+", help="ports in the order of the view")
    args = parser.parse_args(argv)

    try:
        run(args.source, args.target, args.cell, args.ports)
    except KpexError as error:
        print(f"ignis_cml.kpex: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
