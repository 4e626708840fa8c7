#-------------------------------------------------------------------------------
# liberty.py          Liberty writer and reader
#-------------------------------------------------------------------------------

import re
from pathlib import Path

from . import CharacteriseError
from .cells import CONSTRAINT_SLEWS, LOADS, SLEWS

TEMPLATE = f"cml_delay_{len(SLEWS)}x{len(LOADS)}"
CONSTRAINT = f"cml_constraint_{len(CONSTRAINT_SLEWS)}x{len(CONSTRAINT_SLEWS)}"
TIMING_TYPES = {"positive_unate": "combinational", "negative_unate": "combinational",
                "rising_edge": "rising_edge"}


def numbers(values, digits=6):
    return ", ".join(f"{value:.{digits}f}" for value in values)


def table(kind, rows, indent, template=TEMPLATE, first=SLEWS, second=LOADS):
    pad = " " * indent
    lines = [f"{pad}{kind} ({template}) {{",
             f'{pad}  index_1 ("{numbers(first)}");',
             f'{pad}  index_2 ("{numbers(second)}");',
             f"{pad}  values ( \\"]
    for index, row in enumerate(rows):
        end = ", \\" if index < len(rows) - 1 else " \\"
        lines.append(f'{pad}    "{numbers(value * 1e9 for value in row)}"{end}')
    lines += [f"{pad}  );", f"{pad}}}"]
    return lines


def cell_group(cell, corner, found):
    static = found["static"]
    watts = [corner.vdd * state["current"] * 1e9 for state in static["states"]]
    lines = [f"  cell ({cell.name}) {{",
             f"    area : {cell.area:.4f};",
             f"    cell_leakage_power : {sum(watts) / len(watts):.1f};"]
    if not cell.pairs:
        lines += ["    dont_touch : true;",
                  "    dont_use : true;",
                  "    pin (VBN) {",
                  "      direction : output;",
                  "    }",
                  "  }"]
        return lines
    tables = found["tables"]
    if cell.latch:
        enable, data = cell.latch
        lines += ["    latch (IQ, IQN) {",
                  f'      enable : "{enable}";',
                  f'      data_in : "{data}";',
                  "    }"]
    for state, power in zip(static["states"], watts):
        terms = []
        for pin, pin_n in cell.pairs.items():
            terms += [pin, f"!{pin_n}"] if state["state"][pin] else [f"!{pin}", pin_n]
        if cell.latch:
            out, out_n = next(iter(cell.outputs.items()))
            terms += [out, f"!{out_n}"] if state["state"]["IQ"] else [f"!{out}", out_n]
        lines += ["    leakage_power () {",
                  f'      when : "{"&".join(terms)}";',
                  f"      value : {power:.1f};",
                  "    }"]

    for pin, pin_n in cell.pairs.items():
        for name in (pin, pin_n):
            rise = tables["capacitance"][(name, "rise")] * 1e12
            fall = tables["capacitance"][(name, "fall")] * 1e12
            lines += [f"    pin ({name}) {{",
                      "      direction : input;",
                      "      input_voltage : cml;",
                      f"      capacitance : {(rise + fall) / 2:.6f};",
                      f"      rise_capacitance : {rise:.6f};",
                      f"      fall_capacitance : {fall:.6f};",
                      f"      max_transition : {SLEWS[-1]:.6f};"]
            if cell.latch and name == cell.latch[1]:
                lines += constraint_groups(cell, found)
            lines.append("    }")
    lines += ["    pin (VBN) {",
              "      direction : input;",
              f"      capacitance : {found['bias_capacitance'] * 1e12:.6f};",
              "    }"]

    for out, out_n in cell.outputs.items():
        for name in (out, out_n):
            lines += [f"    pin ({name}) {{",
                      "      direction : output;",
                      "      output_voltage : cml;",
                      f'      function : "{cell.functions[name]}";',
                      f"      /* 250 mV opening at {cell.rate:g} GHz, weakest legal drive */",
                      f"      max_capacitance : {min(found['max_load_pf'].values()):.6f};"]
            for related, output, sense in cell.arcs:
                if output != name:
                    continue
                lines += ["      timing () {",
                          f'        related_pin : "{related}";',
                          f"        timing_sense : {'non_unate' if sense == 'rising_edge' else sense};",
                          f"        timing_type : {TIMING_TYPES[sense]};"]
                for kind, source in (("cell_rise", ("delay", "rise")),
                                     ("rise_transition", ("slew", "rise")),
                                     ("cell_fall", ("delay", "fall")),
                                     ("fall_transition", ("slew", "fall"))):
                    rows = tables[source[0]].get((related, name, source[1]))
                    if rows is None or any(value is None for row in rows for value in row):
                        raise CharacteriseError(f"{cell.name}: the {kind} table of {related} to "
                                                f"{name} is incomplete")
                    lines += table(kind, rows, 8)
                lines.append("      }")
            lines.append("    }")
    lines.append("  }")
    return lines


def constraint_groups(cell, found):
    """Setup and hold of the data pin against the falling enable."""
    enable, _ = cell.latch
    lines = []
    for kind in ("setup", "hold"):
        lines += ["      timing () {",
                  f'        related_pin : "{enable}";',
                  f"        timing_type : {kind}_falling;"]
        for edge in ("rise", "fall"):
            rows = found["constraints"].get((kind, edge))
            if rows is None or any(value is None for row in rows for value in row):
                raise CharacteriseError(f"{cell.name}: the {kind} {edge} table is incomplete")
            lines += table(f"{edge}_constraint", rows, 8, CONSTRAINT, CONSTRAINT_SLEWS,
                           CONSTRAINT_SLEWS)
        lines.append("      }")
    return lines


def cml_levels(cells, corner):
    """(low, high) of the CML pins, which every logic cell must share."""
    found = {cell.level(pin, corner) for cell in cells if cell.pairs
             for pair in cell.pairs.items() for pin in pair}
    if len(found) != 1:
        raise CharacteriseError(f"the CML pins must share one pair of levels at {corner.name}, "
                                f"and {len(found)} are configured")
    return found.pop()


def write(path, corner, cells, results, source):
    low, high = cml_levels(cells, corner)
    lines = [f"/* {Path(path).name}: generated by python -m ignis_cml.characterise from",
             f"   {source}; do not edit */",
             f"library (ignis_cml_{corner.name}) {{",
             "  delay_model : table_lookup;",
             '  time_unit : "1ns";',
             '  voltage_unit : "1V";',
             '  current_unit : "1uA";',
             '  pulling_resistance_unit : "1kohm";',
             '  leakage_power_unit : "1nW";',
             "  capacitive_load_unit (1, pf);",
             "  nom_process : 1;",
             f"  nom_temperature : {corner.temp:g};",
             f"  nom_voltage : {corner.vdd:g};",
             "  input_threshold_pct_rise : 50;",
             "  input_threshold_pct_fall : 50;",
             "  output_threshold_pct_rise : 50;",
             "  output_threshold_pct_fall : 50;",
             "  slew_lower_threshold_pct_rise : 20;",
             "  slew_lower_threshold_pct_fall : 20;",
             "  slew_upper_threshold_pct_rise : 80;",
             "  slew_upper_threshold_pct_fall : 80;",
             f"  operating_conditions ({corner.name}) {{",
             "    process : 1;",
             f"    temperature : {corner.temp:g};",
             f"    voltage : {corner.vdd:g};",
             "  }",
             f"  default_operating_conditions : {corner.name};",
             "  input_voltage (cml) {",
             f"    vil : {low:.3f};",
             f"    vih : {high:.3f};",
             "    vimin : 0;",
             f"    vimax : {corner.vdd:.3f};",
             "  }",
             "  output_voltage (cml) {",
             f"    vol : {low:.3f};",
             f"    voh : {high:.3f};",
             "    vomin : 0;",
             f"    vomax : {corner.vdd:.3f};",
             "  }",
             f"  lu_table_template ({TEMPLATE}) {{",
             "    variable_1 : input_net_transition;",
             "    variable_2 : total_output_net_capacitance;",
             f'    index_1 ("{numbers(SLEWS)}");',
             f'    index_2 ("{numbers(LOADS)}");',
             "  }"]
    if any(cell.latch for cell in cells):
        lines += [f"  lu_table_template ({CONSTRAINT}) {{",
                  "    variable_1 : constrained_pin_transition;",
                  "    variable_2 : related_pin_transition;",
                  f'    index_1 ("{numbers(CONSTRAINT_SLEWS)}");',
                  f'    index_2 ("{numbers(CONSTRAINT_SLEWS)}");',
                  "  }"]
    for cell in cells:
        lines += cell_group(cell, corner, results[cell.name])
    lines += ["}", ""]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines))


#=== Reader ====================================================================

TOKEN = re.compile(r'\s+|/\*.*?\*/|\\\n|"(?:[^"\\]|\\.)*"|[{}();:,]|[^\s{}();:,"]+', re.S)


class Group:
    def __init__(self, kind, args):
        self.kind = kind
        self.args = args
        self.attributes = {}
        self.groups = []

    def find(self, kind, name=None):
        return [group for group in self.groups
                if group.kind == kind and (name is None or group.args[:1] == [name])]

    def one(self, kind, name=None):
        found = self.find(kind, name)
        if len(found) != 1:
            raise CharacteriseError(f"{self.kind} {' '.join(self.args)} has {len(found)} "
                                    f"{kind} groups named {name}")
        return found[0]

    def table(self):
        """The values of a table group as rows of floats."""
        rows = [[float(value) for value in row.split(",")] for row in self.attributes["values"]]
        return rows


def tokens(text):
    position = 0
    for match in TOKEN.finditer(text):
        if match.start() != position:
            raise CharacteriseError(f"Liberty text not read at offset {position}")
        position = match.end()
        token = match.group()
        if token.isspace() or token.startswith("/*") or token == "\\\n":
            continue
        yield token
    if position != len(text):
        raise CharacteriseError(f"Liberty text not read at offset {position}")


def read(path):
    """The top group of a Liberty file."""
    try:
        items = list(tokens(Path(path).read_text()))
    except OSError as problem:
        raise CharacteriseError(f"cannot read {path}: {problem}") from None
    position = 0

    def take(expected=None):
        nonlocal position
        if position >= len(items):
            raise CharacteriseError(f"{path} ends inside a group")
        token = items[position]
        if expected and token != expected:
            raise CharacteriseError(f"{path}: '{expected}' expected, '{token}' found")
        position += 1
        return token

    def unquote(token):
        return token[1:-1] if token.startswith('"') else token

    def body(group):
        while True:
            name = take()
            if name == "}":
                return
            mark = take()
            if mark == ":":
                value = take()
                group.attributes[name] = unquote(value)
                take(";")
            elif mark == "(":
                args = []
                while (token := take()) != ")":
                    if token != ",":
                        args.append(unquote(token))
                following = take()
                if following == "{":
                    child = Group(name, args)
                    group.groups.append(child)
                    body(child)
                elif following == ";":
                    group.attributes[name] = args
                else:
                    raise CharacteriseError(f"{path}: '{following}' after {name} (...)")
            else:
                raise CharacteriseError(f"{path}: '{mark}' after {name}")

    kind = take()
    take("(")
    args = []
    while (token := take()) != ")":
        if token != ",":
            args.append(unquote(token))
    take("{")
    top = Group(kind, args)
    body(top)
    if position != len(items):
        raise CharacteriseError(f"{path}: text after the library group")
    return top
