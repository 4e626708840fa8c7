#-------------------------------------------------------------------------------
# datasheet.py        datasheet of the cells beside the kit's
#-------------------------------------------------------------------------------

import argparse
import bisect
import json
import math
import os
import re
import sys
import textwrap
import tomllib
from pathlib import Path

from . import netlist
from .characterise import CharacteriseError
from .characterise.cells import LOADS, MIDDLE, MIN_SWING, SLEWS
from .characterise.library import CLOCK_RATE, LEVEL, LOGIC, RATE
from .characterise.liberty import read

KIT_LIBS = {
    "tt": "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib",
    "ss": "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib",
}
ROUNDS  = 200

#  CML cell        kit cell          inputs compared  kit pins by ours
PAIRS = [("cml_buf_x1",  "sg13g2_buf_1",  ("A",),          {}),
         ("cml_and2_x1", "sg13g2_and2_1", ("A", "B"),      {}),
         ("cml_dlat_x1", "sg13g2_dlhq_1", ("D", "G"),      {"G": "GATE"})]

# cells whose chain bench gives a maximum toggle rate, and whose divider bench
# gives a highest clock
CHAINED = {"cml_buf_x1"}
DIVIDED = {"cml_dlat_x1"}

# Highest clock (GHz) of the kit's flip-flop with Q_N fed back to D, extracted
# and loaded by 5 fF on every net, as the architecture gives it in section 2.7.
# It is cited and not run here.
KIT_DIVIDER      = {"tt": 2.5, "ss": 1.5}
KIT_DIVIDER_CELL = "sg13g2_dfrbp_1"
KIT_DIVIDER_NOTE = "ignis-cml architecture, section 2.7"

#  clock (GHz)  opening printed by the divider bench
DIVIDER_OPENINGS = {1.28: "open_1g28_mv",
                    2.56: "open_2g56_mv"}

BIAS = "cml_bias_x1"
UNIT = "cml_buf_x1"

# common load, the table point of the Verilog delays, and the slew of D and of
# the enable at which setup and hold are given
COMMON_SLEW     = SLEWS[MIDDLE[0]]
COMMON_LOAD     = LOADS[MIDDLE[1]]
CONSTRAINT_SLEW = COMMON_SLEW

LEVEL_TOLERANCE = 0.0005    # V, Liberty levels are written to 1 mV
TIME_TOLERANCE  = 0.0005    # ps, Liberty times are written to 1 fs
RATE_TOLERANCE  = 1e-6      # GHz
UNIT_TOLERANCE  = 1e-3      # share of one tail unit

# evidence for cells taken below the clock rate; none is, since the second cut
HALF_RATE = {}


#=== Liberty tables ============================================================

def index(group, name):
    return [float(value) for value in group.attributes[name][0].split(",")]


def bracket(axis, value):
    """Lower and upper point of an axis around a value, and the value's share
    of the way between them. An axis of one point has only that point."""
    if len(axis) == 1:
        return 0, 0, 0.0
    i = min(max(bisect.bisect_right(axis, value) - 1, 0), len(axis) - 2)
    return i, i + 1, (value - axis[i]) / (axis[i + 1] - axis[i])


def interpolate(group, slew, load):
    """Bilinear interpolation inside a table, rows by index_1 and columns by
    index_2; a point outside it is refused. A constraint table takes the
    constrained slew as slew and the related slew as load."""
    slews, loads, rows = index(group, "index_1"), index(group, "index_2"), group.table()
    if len(rows) != len(slews) or any(len(row) != len(loads) for row in rows):
        raise CharacteriseError(f"a {group.kind} table does not match its {len(slews)} by "
                                f"{len(loads)} index")
    if any(b <= a for axis in (slews, loads) for a, b in zip(axis, axis[1:])):
        raise CharacteriseError(f"a {group.kind} table has an index that does not rise")
    if not (slews[0] <= slew <= slews[-1] and loads[0] <= load <= loads[-1]):
        raise CharacteriseError(f"slew {slew:g} and load {load:g} lie outside the table")
    i, i_next, u = bracket(slews, slew)
    j, j_next, v = bracket(loads, load)
    return ((1 - u) * (1 - v) * rows[i][j] + u * (1 - v) * rows[i_next][j]
            + (1 - u) * v * rows[i][j_next] + u * v * rows[i_next][j_next])


def beyond(difference, tolerance):
    """A difference past its tolerance; it is rounded first, so that a decimal
    value exactly at the limit is within it."""
    return round(abs(difference), 12) > tolerance


def check_units(library):
    """Times in ns and loads in pF, as every lookup here assumes."""
    name = library.args[0] if library.args else "a library"
    if library.attributes.get("time_unit") != "1ns":
        raise CharacteriseError(f"{name} has time unit {library.attributes.get('time_unit')}, "
                                "not 1ns")
    load = library.attributes.get("capacitive_load_unit")
    if not isinstance(load, list) or [item.strip().lower() for item in load] != ["1", "pf"]:
        raise CharacteriseError(f"{name} has capacitive load unit {load}, not (1, pf)")


def cell_of(library, name):
    found = library.find("cell", name)
    if len(found) != 1:
        raise CharacteriseError(f"{library.args[0]} has {len(found)} cells named {name}")
    return found[0]


def arcs(cell, related):
    """Delay arcs from a pin. They are taken from the outputs alone, because an
    input's own timing groups are setup, hold or pulse-width checks."""
    found = [timing for pin in cell.find("pin")
             if pin.attributes.get("direction", "").strip('"') == "output"
             for timing in pin.find("timing")
             if timing.attributes.get("related_pin") == related]
    if not found:
        raise CharacteriseError(f"{cell.args[0]} has no arc from {related}")
    return found


def table(timing, kind):
    groups = timing.find(kind)
    if len(groups) != 1:
        raise CharacteriseError(f"an arc has {len(groups)} {kind} tables")
    return groups[0]


def slowest(cell, related, slew, load):
    """The slowest edge of every arc from a pin at one slew and load."""
    return max(interpolate(table(timing, kind), slew, load)
               for timing in arcs(cell, related) for kind in ("cell_rise", "cell_fall"))


def common_delay(cell, related):
    return slowest(cell, related, COMMON_SLEW, COMMON_LOAD)


def fan_out_of_one(cell, related):
    """Delay and slew into the cell's own input, at the slew the cell itself makes.

    The slew is found by repeating the table lookup from the middle of the
    table until it stops moving; the delay is the slowest edge of any arc."""
    load = float(cell.one("pin", related).attributes["capacitance"])
    timings = arcs(cell, related)
    slews = index(table(timings[0], "cell_rise"), "index_1")
    slew = slews[len(slews) // 2]
    for _ in range(ROUNDS):
        previous = slew
        slew = max(interpolate(table(timing, kind), slew, load)
                   for timing in timings for kind in ("rise_transition", "fall_transition"))
        if abs(slew - previous) < 1e-6:
            break
    else:
        raise CharacteriseError(f"the slew of {cell.args[0]} at a fan-out of one does not settle")
    return {"delay": slowest(cell, related, slew, load), "slew": slew, "load": load}


def switching_energy(cell, related, slew, load, vdd):
    """Energy of one rise and one fall of the input, from the supply: internal and load."""
    energy = 0.0
    for pin in cell.find("pin"):
        for power in pin.find("internal_power"):
            if power.attributes.get("related_pin") != related:
                continue
            for kind in ("rise_power", "fall_power"):
                energy += interpolate(table(power, kind), slew, load)
    if energy <= 0:
        raise CharacteriseError(f"{cell.args[0]} has no internal power from {related}")
    return energy + load * vdd ** 2


def leakage(library, cell):
    units = {"1pW": 1e-12, "1nW": 1e-9, "1uW": 1e-6, "1mW": 1e-3}
    unit = library.attributes.get("leakage_power_unit")
    if unit not in units:
        raise CharacteriseError(f"leakage power unit {unit} is not read")
    return float(cell.attributes["cell_leakage_power"]) * units[unit]


def crossover(cml_watts, kit_leakage, kit_energy):
    """Toggle rate above which the CMOS cell draws more than the CML cell."""
    if kit_energy <= 0:
        raise CharacteriseError("the kit cell's switching energy is not positive")
    return (cml_watts - kit_leakage) / kit_energy


#=== Latches ===================================================================

def latch_of(cell):
    """State, inverted state, enable and data pin of a latch, or None."""
    name = cell.args[0]
    found = cell.find("latch")
    if not found:
        return None
    if len(found) != 1 or len(found[0].args) != 2:
        raise CharacteriseError(f"{name} has {len(found)} latch groups, or one without two states")
    group = found[0]
    for key in ("enable", "data_in"):
        if key not in group.attributes:
            raise CharacteriseError(f"the latch of {name} has no {key}")
    return {"state": group.args[0], "state_n": group.args[1],
            "enable": group.attributes["enable"], "data": group.attributes["data_in"]}


def check_latches(name, kit_name, ours, theirs, kit_pins):
    """Both cells are latches or neither is, and the kit's enable and data are
    our own under the pin map."""
    if (ours is None) != (theirs is None):
        latch, other = (name, kit_name) if theirs is None else (kit_name, name)
        raise CharacteriseError(f"{latch} is a latch and {other} is not")
    if ours is None:
        return
    for key in ("enable", "data"):
        wanted = kit_pins.get(ours[key], ours[key])
        if theirs[key] != wanted:
            raise CharacteriseError(f"the {key} of {kit_name} is {theirs[key]}, not {wanted}")


def constraint(library, cell, data, enable, kind, edge,
               constrained=CONSTRAINT_SLEW, related=CONSTRAINT_SLEW):
    """Setup or hold (ns) of a rising or falling data pin against the falling
    enable, at a slew of each."""
    name = cell.args[0]
    found = [timing for timing in cell.one("pin", data).find("timing")
             if timing.attributes.get("related_pin") == enable
             and timing.attributes.get("timing_type") == f"{kind}_falling"]
    if len(found) != 1:
        raise CharacteriseError(f"{data} of {name} has {len(found)} {kind}_falling groups "
                                f"from {enable}")
    group = table(found[0], f"{edge}_constraint")
    templates = library.find("lu_table_template", group.args[0]) if group.args else []
    if len(templates) != 1:
        raise CharacteriseError(f"the {kind} table of {name} has no template of its own")
    axes = [templates[0].attributes.get(f"variable_{n}") for n in (1, 2)]
    if axes != ["constrained_pin_transition", "related_pin_transition"]:
        raise CharacteriseError(f"the {kind} table of {name} is indexed by "
                                f"{' and '.join(map(str, axes))}")
    return interpolate(group, constrained, related)


def constraints(library, cell, latch):
    """Setup and hold (ps) of the data pin, rising and falling."""
    return {(kind, edge): constraint(library, cell, latch["data"], latch["enable"], kind,
                                     edge) * 1e3
            for kind in ("setup", "hold") for edge in ("rise", "fall")}


def check_constraints(name, found, measured, report):
    """Setup and hold of the Liberty must be those of the report, so that a
    Liberty file older than the report is refused."""
    given = measured[name].get("constraint_ps")
    if not isinstance(given, dict):
        raise CharacteriseError(f"{report} has no setup and hold of {name}")
    for (kind, edge), value in found.items():
        try:
            stated = float(given[f"{kind}/{edge}"])
        except (KeyError, TypeError, ValueError):
            raise CharacteriseError(f"{report} has no {kind}/{edge} of {name}") from None
        if not math.isfinite(stated) or beyond(value - stated, TIME_TOLERANCE):
            raise CharacteriseError(f"{name}: the Liberty gives a {kind}/{edge} of {value:.3f} ps "
                                    f"and {report} {stated:.3f} ps")


def described(function, latch):
    """A function with a latch's states named by the data they hold."""
    if latch and function == latch["state"]:
        return f"{latch['data']}, held while {latch['enable']} is low"
    if latch and function == latch["state_n"]:
        return f"!{latch['data']}, held while {latch['enable']} is low"
    return function


#=== Pins, levels and limits ===================================================

def levels(config, name):
    """Closed low and high levels of each signal pin, as depths below VDD (V)."""
    try:
        data = tomllib.loads(Path(config).read_text())
    except (OSError, tomllib.TOMLDecodeError) as problem:
        raise CharacteriseError(f"cannot read {config}: {problem}") from None
    entries = [entry for entry in data.get("cell", []) if entry.get("name") == name]
    if len(entries) != 1:
        raise CharacteriseError(f"{config} has {len(entries)} [[cell]] entries for {name}")
    found = {}
    for pin, pair in entries[0].get("levels", {}).items():
        if not isinstance(pair, list) or len(pair) != 2:
            raise CharacteriseError(f"{name}: the levels of {pin} are not a low and a high level")
        depths = []
        for text in pair:
            match = LEVEL.match(str(text))
            if not match:
                raise CharacteriseError(f"{name}: level '{text}' of {pin} is not 'vdd - number'")
            depths.append(float(match[1]))
        if depths[0] <= depths[1]:
            raise CharacteriseError(f"{name}: the low level of {pin} is not below its high level")
        found[pin] = tuple(depths)
    if not found:
        raise CharacteriseError(f"{config} gives no levels for {name}")
    return found


def liberty_levels(library, vdd, kind):
    """Depths below VDD of the low and high level of a cml input_voltage or
    output_voltage group."""
    group = library.one(kind, "cml")
    keys = {"input_voltage": ("vil", "vih"), "output_voltage": ("vol", "voh")}[kind]
    try:
        return tuple(vdd - float(group.attributes[key]) for key in keys)
    except KeyError as missing:
        raise CharacteriseError(f"the cml {kind} group has no {missing}") from None


def check_levels(name, found, declared):
    """Every pin's configured levels must be those the Liberty declares for its direction."""
    for pin in found:
        if pin["levels"] is None:
            continue
        for configured, stated in zip(pin["levels"], declared[pin["direction"]]):
            if beyond(configured - stated, LEVEL_TOLERANCE):
                raise CharacteriseError(f"{name}: {pin['pin']} is at VDD - "
                                        f"{configured * 1e3:.1f} mV in the configuration and "
                                        f"VDD - {stated * 1e3:.1f} mV in the Liberty")


def pins(cell, name, depths):
    """Signal and bias pins of a cell with their direction, role and levels."""
    inputs, outputs = (LOGIC[name][0], LOGIC[name][1]) if name in LOGIC else ({}, {})
    complements = {pin_n: pin for pairs in (inputs, outputs) for pin, pin_n in pairs.items()}
    latch = latch_of(cell)
    found = []
    for pin in cell.find("pin"):
        pin_name = pin.args[0]
        direction = pin.attributes.get("direction", "").strip('"')
        if direction not in ("input", "output"):
            raise CharacteriseError(f"pin {pin_name} of {name} has direction '{direction}'")
        if pin_name == "VBN":
            role = "bias line, driven" if direction == "output" else "bias line from cml_bias_x1"
            found.append({"pin": pin_name, "direction": direction, "role": role, "levels": None})
            continue
        if pin_name not in depths:
            raise CharacteriseError(f"{name}: pin {pin_name} has no levels in the configuration")
        if direction == "output":
            if "function" not in pin.attributes:
                raise CharacteriseError(f"output {pin_name} of {name} has no function")
            role = described(pin.attributes["function"], latch)
        elif latch and pin_name == latch["enable"]:
            role = "enable, transparent while high"
        elif pin_name in complements:
            role = f"complement of {complements[pin_name]}"
        else:
            role = "true input"
        found.append({"pin": pin_name, "direction": direction, "role": role,
                      "levels": depths[pin_name]})
    return found


RATE_NOTE = re.compile(r"\bcell\s*\(\s*(\w+)\s*\)|\bpin\s*\(\s*(\w+)\s*\)"
                       r"|(?:/\*((?:(?!\*/).)*)\*/\s*)?\bmax_capacitance\s*:", re.S)


def rates(path):
    """Rate (GHz) named in the comment before each max_capacitance, by cell and pin.

    The Liberty reader drops comments, so the raw text is read here. An
    output without such a comment maps to None."""
    try:
        text = Path(path).read_text()
    except OSError as problem:
        raise CharacteriseError(f"cannot read {path}: {problem}") from None
    found = {}
    cell = pin = None
    for match in RATE_NOTE.finditer(text):
        if match[1]:
            cell, pin = match[1], None
        elif match[2]:
            pin = match[2]
        else:
            rate = re.search(r"\bat ([0-9.]+) GHz\b", match[3] or "")
            found[(cell, pin)] = float(rate[1]) if rate else None
    return found


def load_limit(cell, name, noted):
    """Least max_capacitance (pF) over the outputs, and the one rate it is taken at."""
    limits, taken = [], set()
    for pin in cell.find("pin"):
        if pin.attributes.get("direction", "").strip('"') != "output" or pin.args[0] == "VBN":
            continue
        if "max_capacitance" not in pin.attributes:
            raise CharacteriseError(f"output {pin.args[0]} of {name} has no max_capacitance")
        rate = noted.get((name, pin.args[0]))
        if rate is None:
            raise CharacteriseError(f"the max_capacitance of {name} {pin.args[0]} names no rate")
        limits.append(float(pin.attributes["max_capacitance"]))
        taken.add(rate)
    if not limits:
        raise CharacteriseError(f"{name} has no outputs")
    if len(taken) != 1:
        raise CharacteriseError(f"the outputs of {name} name {len(taken)} rates")
    rate = taken.pop()
    if name not in RATE or beyond(rate - RATE[name], RATE_TOLERANCE):
        raise CharacteriseError(f"the Liberty takes {name} at {rate:g} GHz and the characteriser "
                                f"at {RATE.get(name)} GHz")
    return min(limits), rate


def slew_limit(cell, name):
    """Least max_transition (ns) over the signal inputs."""
    found = []
    for pin in cell.find("pin"):
        if pin.attributes.get("direction", "").strip('"') != "input" or pin.args[0] == "VBN":
            continue
        if "max_transition" not in pin.attributes:
            raise CharacteriseError(f"input {pin.args[0]} of {name} has no max_transition")
        found.append(float(pin.attributes["max_transition"]))
    if not found:
        raise CharacteriseError(f"{name} has no inputs")
    return min(found)


def unit_load(cell):
    """Greatest capacitance (pF) of the pins of one x1 input pair."""
    found = [float(pin.attributes["capacitance"]) for pin in cell.find("pin")
             if pin.attributes.get("direction", "").strip('"') == "input" and pin.args[0] != "VBN"]
    if not found:
        raise CharacteriseError(f"{UNIT} has no input capacitance")
    return max(found)


def x1_inputs(limit, load):
    """Whole x1 input pairs within a load limit, on each net of the output pair."""
    return math.floor(limit / load + 1e-9)


#=== Netlists and benches ======================================================

def tail(path, name):
    """Total width (m) and the one length of the NMOS devices gated by VBN."""
    try:
        subckts = netlist.read(path)
    except netlist.SpiceError as error:
        raise CharacteriseError(f"{path}: {error}") from None
    if name not in subckts:
        raise CharacteriseError(f"{path} has no subcircuit {name}")
    widths, lengths = 0.0, set()
    for instance in subckts[name].instances.values():
        nodes, parameters = instance.nodes, instance.params
        if "nmos" not in instance.model or len(nodes) < 4 or nodes[1] != "VBN":
            continue
        try:
            widths += parameters["w"] * parameters.get("m", 1.0)
            lengths.add(parameters["l"])
        except KeyError as missing:
            raise CharacteriseError(f"a tail device of {name} has no {missing}") from None
    if not lengths:
        raise CharacteriseError(f"{name} has no NMOS gated by VBN in {path}")
    if len(lengths) != 1:
        raise CharacteriseError(f"the tail devices of {name} differ in length")
    return widths, lengths.pop()


def tail_units(path, name, unit_path):
    """Tail units of a cell: its tail width over that of the x1 tail, of one length."""
    width, length = tail(path, name)
    unit_width, unit_length = tail(unit_path, UNIT)
    if abs(length - unit_length) > 1e-12:
        raise CharacteriseError(f"the tail of {name} is not as long as the x1 tail")
    ratio = width / unit_width
    units = round(ratio)
    if units < 1 or beyond(ratio - units, UNIT_TOLERANCE):
        raise CharacteriseError(f"the tail of {name} is {ratio:.4f} x1 tails, not a whole number")
    return units


def served(bench):
    """Largest number of x1 buffers on one VBN line in the bias bench."""
    try:
        text = Path(bench).read_text()
    except OSError as problem:
        raise CharacteriseError(f"cannot read {bench}: {problem}") from None
    counts = []
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x") or UNIT not in words:
            continue
        multipliers = [word for word in words if word.lower().startswith("m=")]
        if len(multipliers) > 1:
            raise CharacteriseError(f"{bench}: '{line.strip()}' has {len(multipliers)} multipliers")
        try:
            counts.append(int(multipliers[0][2:]) if multipliers else 1)
        except ValueError:
            raise CharacteriseError(f"{bench}: multiplier {multipliers[0]} is not read") from None
    if not counts:
        raise CharacteriseError(f"{bench} has no {UNIT} on a bias line")
    if min(counts) < 1:
        raise CharacteriseError(f"{bench} has a multiplier below one")
    return max(counts)


#=== Bench logs and report =====================================================

def bench_line(log, bench, corner):
    """Figures of the one line that signoff sim prints for a bench at a corner."""
    try:
        text = Path(log).read_text()
    except OSError as problem:
        raise CharacteriseError(f"cannot read {log}: {problem}") from None
    lines = [line for line in text.splitlines() if line.startswith(f"{bench} {corner}:")]
    if len(lines) != 1:
        raise CharacteriseError(f"{log} has {len(lines)} {bench} lines at {corner}")
    found = {}
    for part in lines[0].split(":", 1)[1].split(","):
        match = re.fullmatch(r"\s*(\w+)=(\S+)\s*", part)
        try:
            value = float(match[2])
        except (TypeError, ValueError):
            raise CharacteriseError(f"{log}: '{part.strip()}' of the {bench} line at {corner} "
                                    "is not read") from None
        if not math.isfinite(value) or match[1] in found:
            raise CharacteriseError(f"{log}: '{part.strip()}' of the {bench} line at {corner} "
                                    "is not read")
        found[match[1]] = value
    return found


def chain_rate(log, corner="tt"):
    """The chain bench's highest passing rate."""
    found = bench_line(log, "chain", corner)
    if "max_ghz" not in found:
        raise CharacteriseError(f"{log} gives no max_ghz at {corner}")
    return found["max_ghz"]


def divider_figures(log, corner):
    """Highest clock (GHz) of the divider bench and its openings (mV) at 1.28
    and 2.56 GHz. The bench takes its highest passing clock, so a named clock
    below it that opens less than the minimum swing is refused."""
    found = bench_line(log, "divider", corner)
    keys = ["max_ghz"] + list(DIVIDER_OPENINGS.values())
    for key in keys:
        if key not in found:
            raise CharacteriseError(f"{log} gives no {key} at {corner}")
    for rate, key in DIVIDER_OPENINGS.items():
        if rate <= found["max_ghz"] and found[key] < MIN_SWING * 1e3:
            raise CharacteriseError(f"{log}: the divider opens {found[key]:g} mV at {rate:g} GHz, "
                                    f"below its max_ghz of {found['max_ghz']:g} at {corner}")
    return {key: found[key] for key in keys}


def kit_divider(corner):
    if corner not in KIT_DIVIDER:
        raise CharacteriseError(f"no divider clock of {KIT_DIVIDER_CELL} is known at {corner}")
    return KIT_DIVIDER[corner]


def report_cells(report, corner):
    try:
        data = json.loads(Path(report).read_text())
    except (OSError, json.JSONDecodeError) as problem:
        raise CharacteriseError(f"cannot read {report}: {problem}") from None
    if not isinstance(data, dict):
        raise CharacteriseError(f"{report} is not a report")
    if data.get("corner") != corner:
        raise CharacteriseError(f"{report} is of corner {data.get('corner')}, not {corner}")
    if not isinstance(data.get("cells"), dict):
        raise CharacteriseError(f"{report} has no cells")
    return data["cells"]


def bias_current(measured, report):
    """Supply current (A) of the bias cell on its own supply."""
    try:
        current = float(measured[BIAS]["supply_ua"]) * 1e-6
    except (KeyError, TypeError, ValueError):
        raise CharacteriseError(f"{report} has no supply current of {BIAS}") from None
    if not current > 0:
        raise CharacteriseError(f"{report} gives {BIAS} a supply current of {current:g} A")
    return current


def bias_share(bias_watts, units_served, units):
    """Power of the bias cell that falls to a cell of some tail units."""
    if units_served < 1:
        raise CharacteriseError("a bias cell serves no units")
    return bias_watts / units_served * units


def toggles(measured, name, inputs, enable, report):
    """Toggle rate (GHz) of one stage from each input. A latch's enable has
    none, and one in the report is refused rather than dropped."""
    rates = measured[name].get("toggle_ghz")
    if not isinstance(rates, dict):
        raise CharacteriseError(f"{report} has no toggle rates of {name}")
    found = {}
    for pin in inputs:
        if pin == enable:
            if pin in rates:
                raise CharacteriseError(f"{report} gives the enable {pin} of {name} a toggle rate")
            found[pin] = None
            continue
        try:
            found[pin] = float(rates[pin])
        except (KeyError, TypeError, ValueError):
            raise CharacteriseError(f"{report} has no toggle rate of {name} {pin}") from None
        if not found[pin] > 0:
            raise CharacteriseError(f"{report} gives {name} {pin} a toggle rate of "
                                    f"{found[pin]:g} GHz")
    return found


def least_toggle(corners, name):
    """Least toggle rate of one stage over the inputs and corners: (GHz, pin, corner)."""
    found = [(rate, pin, corner) for corner, data in corners.items()
             for pin, rate in data["measured"][name]["toggle_ghz"].items()]
    if not found:
        raise CharacteriseError(f"no toggle rate of {name}")
    return min(found, key=lambda item: item[0])


def restriction(name, rate, toggle, clock=CLOCK_RATE):
    """Sentences restricting a cell taken below the clock rate, or None."""
    if rate >= clock or not beyond(rate - clock, RATE_TOLERANCE):
        return None
    if name not in HALF_RATE:
        raise CharacteriseError(f"{name} is taken at {rate:g} GHz and no restriction is written")
    least, pin, corner = toggle
    return [f"{name} is a gate for half-rate data. Its max_capacitance holds at {rate:g} GHz,",
            f"the fastest pattern of {2 * rate:g} Gb/s data, and it must be kept off every net",
            f"that carries the {clock:g} GHz clock.",
            HALF_RATE[name].format(clock=clock),
            f"Its least toggle rate of one stage is {least:.2f} GHz, from {pin} at {corner}."]


#=== Figures of one corner =====================================================

def figures(paths, corner):
    """Every figure of one corner from its report, Liberty files, chain and
    divider logs, configuration, bias bench and netlists."""
    measured = report_cells(paths["report"], corner)
    ours, kit = read(paths["lib"]), read(paths["kit_lib"])
    for library in (ours, kit):
        check_units(library)
    vdd = float(ours.attributes["nom_voltage"])
    if abs(vdd - float(kit.attributes["nom_voltage"])) > 1e-9:
        raise CharacteriseError("the two libraries are not at one supply")
    noted = rates(paths["lib"])
    declared = {"input": liberty_levels(ours, vdd, "input_voltage"),
                "output": liberty_levels(ours, vdd, "output_voltage")}
    unit_input = unit_load(cell_of(ours, UNIT))
    units_served = served(paths["bench"])
    bias = cell_of(ours, BIAS)
    current = bias_current(measured, paths["report"])
    data = {"corner": corner, "vdd": vdd, "temp": float(ours.attributes["nom_temperature"]),
            "levels_v": (vdd - declared["input"][0], vdd - declared["input"][1]),
            "measured": measured,
            "bias": {"area": float(bias.attributes["area"]), "current_ua": current * 1e6,
                     "power_uw": vdd * current * 1e6, "served": units_served,
                     "pins": pins(bias, BIAS, {})},
            "cells": {}, "rows": []}
    chain = chain_rate(paths["chain"], corner)
    divider = divider_figures(paths["divider"], corner)
    divider["kit_ghz"] = kit_divider(corner)

    for name, kit_name, inputs, kit_pins in PAIRS:
        if name not in measured:
            raise CharacteriseError(f"{paths['report']} has no figures of {name}")
        cml, cmos = cell_of(ours, name), cell_of(kit, kit_name)
        depths = levels(paths["config"], name)
        found_pins = pins(cml, name, depths)
        check_levels(name, found_pins, declared)
        limit, rate = load_limit(cml, name, noted)
        units = tail_units(paths["netlist"].format(cell=name), name,
                           paths["netlist"].format(cell=UNIT))
        cml_watts = leakage(ours, cml)
        share = bias_share(vdd * current, units_served, units)
        latch, kit_latch = latch_of(cml), latch_of(cmos)
        check_latches(name, kit_name, latch, kit_latch, kit_pins)
        output = next(iter(LOGIC[name][1]))
        data["cells"][name] = {"area": float(cml.attributes["area"]), "units": units,
                               "pins": found_pins, "levels": depths, "output": output,
                               "function": described(cml.one("pin", output)
                                                     .attributes["function"], latch),
                               "max_capacitance": limit, "rate": rate,
                               "x1_inputs": x1_inputs(limit, unit_input),
                               "max_transition": slew_limit(cml, name),
                               "power_uw": cml_watts * 1e6, "share_uw": share * 1e6}

        # per input, and the clock's complement beside the enable
        enable = latch["enable"] if latch else None
        toggle = toggles(measured, name, inputs, enable, paths["report"])
        found = {}
        for pin in inputs:
            theirs = kit_pins.get(pin, pin)
            cml_fo1, kit_fo1 = fan_out_of_one(cml, pin), fan_out_of_one(cmos, theirs)
            found[pin] = {"kit_pin": theirs,
                          "capacitance_ff": (cml_fo1["load"] * 1e3, kit_fo1["load"] * 1e3),
                          "delay_ps": (cml_fo1["delay"] * 1e3, kit_fo1["delay"] * 1e3),
                          "common_ps": (common_delay(cml, pin) * 1e3,
                                        common_delay(cmos, theirs) * 1e3),
                          "toggle_ghz": toggle[pin], "complement": None,
                          "kit_slew": kit_fo1["slew"], "kit_load": kit_fo1["load"]}
            if pin == enable:
                other = LOGIC[name][0][pin]
                found[pin]["complement"] = (other, float(cml.one("pin", other)
                                                         .attributes["capacitance"]) * 1e3)
        first = found[inputs[0]]
        kit_watts = leakage(kit, cmos)
        energy = switching_energy(cmos, first["kit_pin"], first["kit_slew"], first["kit_load"],
                                  vdd)
        energy *= 1e-12

        setup_hold = None
        if latch:
            cml_times, kit_times = constraints(ours, cml, latch), constraints(kit, cmos, kit_latch)
            check_constraints(name, cml_times, measured, paths["report"])
            setup_hold = {key: (cml_times[key], kit_times[key]) for key in cml_times}
        data["rows"].append({"cell": name, "kit": kit_name, "corner": corner, "inputs": found,
                             "area": (float(cml.attributes["area"]),
                                      float(cmos.attributes["area"])),
                             "swing_mv": measured[name]["swing_mv"],
                             "tail_ua": measured[name]["tail_ua"],
                             "static_uw": cml_watts * 1e6, "total_uw": (cml_watts + share) * 1e6,
                             "kit_leakage_nw": kit_watts * 1e9,
                             "chain_ghz": chain if name in CHAINED else None,
                             "divider": divider if name in DIVIDED else None,
                             "latch": latch, "constraints_ps": setup_hold,
                             "kit_energy_fj": energy * 1e15,
                             "crossover_ghz": crossover(cml_watts + share, kit_watts,
                                                        energy) * 1e-9})
    return data


#=== Writer ====================================================================

WIDTH = 78


KEEP = re.compile(r"``.*?``|\d (?:GHz|Gb/s|mV|fF|ps|µA|µW|nW|V|°C)\b")


def paragraph(*sentences):
    """Sentences wrapped to the page, never between a number and its unit or
    inside a literal."""
    text = KEEP.sub(lambda match: match[0].replace(" ", "\x00"), " ".join(sentences))
    lines = textwrap.wrap(text, WIDTH, break_on_hyphens=False)
    return [line.replace("\x00", " ") for line in lines] + [""]


def heading(title, rule):
    return [title, rule * len(title), ""]


def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}".rstrip())
        lines += [f"     - {entry}".rstrip() for entry in row[1:]]
    return lines + [""]


def condition(data):
    return f"{data['corner']}, {data['vdd']:g} V, {data['temp']:g} °C"


def depth(value):
    return f"VDD − {value * 1e3:.0f} mV"


def design_lines(names):
    return paragraph(
        "ignis-cml is a library of MOS current-mode logic (CML) cells for the IHP SG13G2",
        "process. A logic cell steers the current of its tail through NMOS differential",
        "pairs into two rppd loads. Every input and output is a pair of nets that swings",
        "below VDD, one net high and the other low, and the supply current is the same",
        "whether the cell switches or not. The tail current is set by the bias line VBN,",
        f"which the row's {BIAS} drives from a replica of one x1 gate held at a fixed",
        "swing, so each logic cell also takes a share of its bias cell's power. The",
        f"library holds {', '.join(names[:-1])} and {names[-1]}, and each logic cell is",
        "set beside the kit's sg13g2_stdcell cell of the same function.")


def cell_section(sections, number):
    first = next(iter(sections.values()))
    lines = heading(f"{number} Cells", "=")
    lines += paragraph(
        f"The cells are listed below. A tail unit is the tail of {UNIT}, and each cell's",
        f"count is its width of NMOS gated by VBN over that of {UNIT}, read from the",
        "cell's netlist. The areas are those of the Liberty files, equal to the LEF",
        "sizes.")
    rows = [[name, f"{cell['output']} = {cell['function']}", str(cell["units"]), f"{cell['area']:.2f}"]
            for name, cell in first["cells"].items()]
    rows.append([BIAS, "drives VBN", "none (a replica of one)", f"{first['bias']['area']:.2f}"])
    lines += list_table(["Cell", "Function", "Tail units", "Area (µm²)"], rows)

    levels_v = ", and ".join(f"{data['levels_v'][0]:.3f} V and {data['levels_v'][1]:.3f} V at "
                             f"{corner}" for corner, data in sections.items())
    lines += paragraph(
        "Every signal pin has two closed levels, read from the sign-off configuration",
        "and equal to the cml input_voltage and output_voltage groups of the Liberty",
        "files. An input pair is legal with one pin at or above its high level and the",
        "other at or below its low level, and the cells are characterised and signed",
        f"off at exactly those levels. The levels are {levels_v}. VDD and VSS are the",
        "kit's rails.")
    for part, (name, cell) in enumerate(first["cells"].items(), 1):
        lines += heading(f"{number}.{part} Pins of {name}", "-")
        lines += paragraph(f"The pins of {name} are listed below.")
        rows = []
        for pin in cell["pins"]:
            low, high = (depth(pin["levels"][0]), depth(pin["levels"][1])) if pin["levels"] \
                else ("", "")
            rows.append([pin["pin"], pin["direction"], pin["role"], low, high])
        lines += list_table(["Pin", "Direction", "Function", "Low level", "High level"], rows)
    part = len(first["cells"]) + 1
    lines += heading(f"{number}.{part} Pins of {BIAS}", "-")
    lines += paragraph(f"The one signal pin of {BIAS} is listed below. VBN must reach only",
                       "the VBN pins of the cells it serves.")
    lines += list_table(["Pin", "Direction", "Function"],
                        [[pin["pin"], pin["direction"], pin["role"]]
                         for pin in first["bias"]["pins"]])
    return lines


def limit_section(sections, number):
    corners = list(sections)
    first = sections[corners[0]]
    lines = heading(f"{number} Limits", "=")
    lines += paragraph(
        "The limits below are read from the Liberty files of ``make characterise``. An",
        "output's max_capacitance is the largest load on each net of the pair at which",
        "the output still opens 250 mV at every bit of a square wave on the input at",
        "the stated rate, driven at the weakest legal levels. The x1 inputs are the",
        "whole x1 input pairs within that load, each taken at the greater capacitance",
        f"of A and A_N of {UNIT}. max_transition is the largest input slew of the",
        "tables.")
    header = ["Cell", "Rate (GHz)"]
    header += [f"max_capacitance at {corner} (fF)" for corner in corners]
    header += [f"x1 inputs at {corner}" for corner in corners]
    header += ["max_transition (ps)"]
    rows = []
    for name, cell in first["cells"].items():
        row = [name, f"{cell['rate']:g}"]
        row += [f"{sections[corner]['cells'][name]['max_capacitance'] * 1e3:.1f}"
                for corner in corners]
        row += [str(sections[corner]["cells"][name]["x1_inputs"]) for corner in corners]
        slew = min(sections[corner]["cells"][name]["max_transition"] for corner in corners)
        rows.append(row + [f"{slew * 1e3:.0f}"])
    lines += list_table(header, rows)
    lines += paragraph(
        "A cell's max_capacitance is taken at the clock rate when the cell opens",
        "250 mV there and may carry the clock, and at half that rate, the fastest",
        "pattern of the half-rate data, when it does not. Each rate is read from the",
        "comment beside max_capacitance in the Liberty file.")

    restricted = []
    for name, cell in first["cells"].items():
        found = restriction(name, cell["rate"], least_toggle(sections, name))
        if found:
            restricted.append(found)
    if restricted:
        lines += heading(f"{number}.1 Restrictions on use", "-")
        for found in restricted:
            lines += paragraph(*found)
    return lines


def power_section(sections, number):
    corners = list(sections)
    first = sections[corners[0]]
    lines = heading(f"{number} Bias cell and power", "=")
    lines += paragraph(
        f"The figures of {BIAS} are listed below. The supply current is that of",
        "``make characterise``, with the bias cell on a supply of its own and VBN",
        "unloaded, and the power is VDD times that current. The units served are the",
        "x1 buffers on one VBN line of the bias bench, the most for which its settling",
        "and overshoot are shown (ignis-cml specification, section 5.2).")
    bias = {corner: sections[corner]["bias"] for corner in corners}
    rows = [["Area (µm²)"] + [f"{bias[corner]['area']:.2f}" for corner in corners],
            ["Supply current (µA)"] + [f"{bias[corner]['current_ua']:.1f}" for corner in corners],
            ["Power (µW)"] + [f"{bias[corner]['power_uw']:.1f}" for corner in corners],
            ["x1 units served"] + [str(bias[corner]["served"]) for corner in corners],
            ["Power per unit served (µW)"]
            + [f"{bias[corner]['power_uw'] / bias[corner]['served']:.2f}" for corner in corners]]
    lines += list_table(["Figure"] + corners, rows)
    lines += paragraph(
        "A logic cell's share of the bias cell is the bias cell's power divided by the",
        "units it serves, times the cell's own tail units. The power of each logic",
        "cell, the cell_leakage_power of the Liberty file (the mean over its legal input",
        "states), is listed below with that share.")
    rows = []
    for name in first["cells"]:
        for corner in corners:
            cell = sections[corner]["cells"][name]
            rows.append([name, corner, str(cell["units"]), f"{cell['power_uw']:.1f}",
                         f"{cell['share_uw']:.2f}", f"{cell['power_uw'] + cell['share_uw']:.1f}"])
    lines += list_table(["Cell", "Corner", "Tail units", "Own power (µW)", "Bias share (µW)",
                         "Total (µW)"], rows)
    return lines


def fastest(row):
    """Greatest rate (GHz) the CML cell is shown to run: a stage's toggle rate,
    the chain's or the divider's clock."""
    found = [found["toggle_ghz"] for found in row["inputs"].values()
             if found["toggle_ghz"] is not None]
    if row["chain_ghz"] is not None:
        found.append(row["chain_ghz"])
    if row["divider"] is not None:
        found.append(row["divider"]["max_ghz"])
    if not found:
        raise CharacteriseError(f"no rate of {row['cell']} is known")
    return max(found)


def comparison_lines(row):
    cml, kit = row["cell"], row["kit"]
    load = f"{COMMON_LOAD * 1e3:g} fF and {COMMON_SLEW * 1e3:g} ps"
    entries = [("Area (µm²)", f"{row['area'][0]:.2f}", f"{row['area'][1]:.2f}"),
               ("Single-ended swing (mV)", f"{row['swing_mv']:.1f}", "rail to rail"),
               ("Tail current (µA)", f"{row['tail_ua']:.1f}", "none")]
    for pin, found in row["inputs"].items():
        entries.append((f"Input capacitance of {pin} (fF)", f"{found['capacitance_ff'][0]:.2f}",
                        f"{found['capacitance_ff'][1]:.2f}"))
        if found["complement"]:
            other, capacitance = found["complement"]
            entries.append((f"Input capacitance of {other} (fF)", f"{capacitance:.2f}",
                            f"none ({found['kit_pin']} is single-ended)"))
        entries += [(f"Delay from {pin} at {load} (ps)", f"{found['common_ps'][0]:.1f}",
                     f"{found['common_ps'][1]:.1f}"),
                    (f"Delay from {pin} at a fan-out of one (ps)", f"{found['delay_ps'][0]:.1f}",
                     f"{found['delay_ps'][1]:.1f}")]
    if row["latch"]:
        data, enable = row["latch"]["data"], row["latch"]["enable"]
        words = {"setup": "before", "hold": "after", "rise": "rising", "fall": "falling"}
        for (kind, edge), (ours, theirs) in row["constraints_ps"].items():
            entries.append((f"{kind.capitalize()} of a {words[edge]} {data} {words[kind]} "
                            f"{enable} falls (ps)", f"{ours:.1f}", f"{theirs:.1f}"))
    entries += [("Static power", f"{row['static_uw']:.1f} µW", f"{row['kit_leakage_nw']:.3f} nW"),
                ("Static power with the bias share", f"{row['total_uw']:.1f} µW", "no bias cell"),
                ("Energy of one input cycle at a fan-out of one (fJ)",
                 "none (the power is static)", f"{row['kit_energy_fj']:.2f}")]
    if row["chain_ghz"] is not None:
        entries.append(("Maximum toggle rate of a chain (GHz)", f"{row['chain_ghz']:.2f}",
                        "not measured"))
    if row["divider"] is not None:
        divider = row["divider"]
        entries.append(("Highest clock of a divide-by-two (GHz)", f"{divider['max_ghz']:.2f}",
                        f"{divider['kit_ghz']:.2f} ({KIT_DIVIDER_CELL})"))
        for rate, key in DIVIDER_OPENINGS.items():
            entries.append((f"Opening of a divide-by-two at {rate:g} GHz (mV)",
                            f"{divider[key]:.1f}", "not measured"))
    for pin, found in row["inputs"].items():
        if found["toggle_ghz"] is not None:
            entries.append((f"Toggle rate of one stage from {pin} at the weakest drive (GHz)",
                            f"{found['toggle_ghz']:.2f}", "not measured"))
    sources = []
    mapped = [(pin, found["kit_pin"]) for pin, found in row["inputs"].items()
              if found["kit_pin"] != pin]
    for pin, theirs in mapped:
        sources.append(f"The pin {theirs} of {kit} is set beside {pin}.")
    if row["chain_ghz"] is not None:
        sources += ["The chain rate is printed by",
                    f"``signoff sim signoff/cml.toml chain --corner {row['corner']}``."]
    if row["divider"] is not None:
        sources += ["The divider's clock and openings are printed by",
                    f"``signoff sim signoff/cml.toml divider --corner {row['corner']}``,",
                    f"and that of {KIT_DIVIDER_CELL} with Q_N fed back to D is cited from the",
                    f"{KIT_DIVIDER_NOTE}."]
    lines = paragraph(
        f"The table below sets {cml} beside {kit}. The CML figures are from",
        "``make characterise`` and its Liberty file, and the kit's from its own Liberty",
        "file. The delays and the energy are computed from both Liberty files by",
        "``make datasheet``. For a CML cell a delay at a fan-out of one so computed is",
        "a lookup of the tables, not the delay of a chain of like cells, which is",
        "shorter between the crossings of its pairs.", *sources)
    lines += list_table(["Figure", cml, kit], [list(entry) for entry in entries])
    note = [f"Above a toggle rate of {row['crossover_ghz']:.2f} GHz {kit} at a fan-out of one",
            f"would draw more power than {cml} with its bias share."]
    if row["crossover_ghz"] > fastest(row):
        note += [f"The crossover lies above the maximum toggle rate of {cml}, so at every",
                 "rate the CML cell can run it draws more power than the kit's cell."]
    return lines + paragraph(*note)


def fan_out_ratio(sections):
    """Input capacitance of the first CML input over the kit's, at the first corner."""
    row = next(iter(sections.values()))["rows"][0]
    pin, found = next(iter(row["inputs"].items()))
    ours, theirs = found["capacitance_ff"]
    return row, pin, ours, theirs


def method_lines(sections, number):
    row, pin, ours, theirs = fan_out_ratio(sections)
    lines = heading(f"{number} Method", "=")
    lines += paragraph(
        "The CML figures come from ``make characterise`` (``python -m",
        "ignis_cml.characterise``) on the netlists of ``make extract``, with each cell's",
        f"VBN from {BIAS} on a supply of its own, so the bias cell's current never",
        "counts as the cell's. The kit figures are read from the kit's Liberty file of",
        "the same corner. The tables are written by ``python -m ignis_cml.datasheet``",
        "from both.")
    lines += paragraph(
        f"The common load is {COMMON_LOAD * 1e3:g} fF on each output at an input slew of",
        f"{COMMON_SLEW * 1e3:g} ps, the table point of the Verilog delays. It is given",
        "beside the fan-out of one because the two cells' fan-outs differ. At",
        f"{row['corner']} the input {pin} of {row['cell']} is {ours:.1f} fF against",
        f"{theirs:.2f} fF of {row['kit']}, {ours / theirs:.1f} times as much. A fan-out",
        "of one is the cell's own input capacitance of the same pin as load, driven at",
        "the slew the cell itself gives into that load. Either delay is the slowest edge",
        "of every arc from that pin.")
    lines += paragraph(
        "The maximum toggle rate of a chain is that of the chain bench (five cells, 5 fF",
        "on every net, ignis-cml specification, section 4.3), the highest rate of its",
        "list at which stage 5 opens 250 mV at every bit. The toggle rate of one stage",
        "is that of a square wave at the weakest legal levels with 30 ps edges into one",
        f"{UNIT} input and 5 fF, with the other inputs of the cell holding the levels in",
        "which the output follows.")
    latches = [row for row in next(iter(sections.values()))["rows"] if row["latch"]]
    for row in latches:
        data, enable = row["latch"]["data"], row["latch"]["enable"]
        lines += paragraph(
            f"The delay of {row['cell']} from {enable} is that of the rising edge, on which",
            f"the output takes {data}. Setup and hold are those of a rising and a falling {data}",
            f"against the falling {enable}, with {CONSTRAINT_SLEW * 1e3:g} ps edges on both pins.",
            f"Those of {row['cell']} are measured by ``make characterise`` with",
            f"{COMMON_LOAD * 1e3:g} fF on each output and are the one point of its Liberty",
            f"tables. Setup is the least lead of {data} that stores the new value, and hold",
            "the least lag that keeps the old one with the outputs moving by less than half",
            f"their difference. Those of {row['kit']} are interpolated in its Liberty tables",
            f"at {CONSTRAINT_SLEW * 1e3:g} ps on both pins. A negative hold lets {data} change",
            f"before {enable} falls.")
        if row["divider"] is not None:
            lines += paragraph(
                f"The enable of {row['cell']} has no toggle rate of one stage. Its clock is",
                f"that of the divider bench, two {row['cell']} in a divide-by-two with Q_N",
                f"fed back to D, 5 fF on every net, one {UNIT} as load and the clock at the",
                "weakest legal levels with 30 ps edges. The highest clock is the highest",
                "rate of its list at which Q opens 250 mV at every bit. That of",
                f"{KIT_DIVIDER_CELL} is the clock of the same loop of one flip-flop,",
                f"extracted and loaded by 5 fF on every net ({KIT_DIVIDER_NOTE}).")
    lines += paragraph(
        "The kit cell's energy of one input cycle is the internal power of one rise and",
        "one fall of the input at a fan-out of one, plus the load's C·VDD². The",
        "crossover rate is the CML cell's power with its bias share, less the kit",
        "cell's leakage, over that energy.")
    return lines


def write(path, sections):
    names = [pair[0] for pair in PAIRS] + [BIAS]
    lines = [".. datasheet.rst: generated by python -m ignis_cml.datasheet; do not edit",
             "",
             "===================",
             "ignis-cml datasheet",
             "===================",
             ""]
    lines += design_lines(names)
    lines += cell_section(sections, 1)
    lines += limit_section(sections, 2)
    lines += power_section(sections, 3)
    number = 4
    for data in sections.values():
        lines += heading(f"{number} Cells beside the kit's at {condition(data)}", "=")
        for row in data["rows"]:
            lines += comparison_lines(row)
        number += 1
    lines += method_lines(sections, number)
    while lines and lines[-1] == "":
        lines.pop()
    Path(path).write_text("\n".join(lines) + "\n")


#=== Command ===================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ignis_cml.datasheet")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss"])
    parser.add_argument("--report", default="build/lib/ignis_cml_{corner}.json")
    parser.add_argument("--lib", default="views/lib/ignis_cml_{corner}.lib")
    parser.add_argument("--kit-lib", default=None)
    parser.add_argument("--chain", default="build/lib/chain_{corner}.txt")
    parser.add_argument("--divider", default="build/lib/divider_{corner}.txt")
    parser.add_argument("--config", default="signoff/cml.toml")
    parser.add_argument("--bench", default="benches/bias.sp")
    parser.add_argument("--netlist", default="views/spice/{cell}.spice")
    parser.add_argument("--out", default="doc/datasheet.rst")
    args = parser.parse_args(argv)
    sections = {}
    try:
        for corner in args.corners:
            if args.kit_lib is not None:
                kit_lib = args.kit_lib.format(corner=corner)
            elif corner not in KIT_LIBS:
                raise CharacteriseError(f"no kit Liberty file is known for corner {corner}")
            elif not os.environ.get("PDK_ROOT"):
                raise CharacteriseError("PDK_ROOT is not set")
            else:
                kit_lib = Path(os.environ["PDK_ROOT"]) / KIT_LIBS[corner]
            paths = {"report": args.report.format(corner=corner),
                     "lib": args.lib.format(corner=corner), "kit_lib": kit_lib,
                     "chain": args.chain.format(corner=corner),
                     "divider": args.divider.format(corner=corner), "config": args.config,
                     "bench": args.bench, "netlist": args.netlist}
            needed = [paths[key] for key in ("report", "lib", "kit_lib", "chain", "divider",
                                             "config", "bench")]
            needed += [args.netlist.format(cell=pair[0]) for pair in PAIRS]
            for path in needed:
                if not Path(path).is_file():
                    raise CharacteriseError(f"no file {path}")
            sections[corner] = figures(paths, corner)
        write(args.out, sections)
    except (CharacteriseError, KeyError, ValueError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    for corner, data in sections.items():
        bias = data["bias"]
        print(f"datasheet: {corner} {BIAS}: {bias['current_ua']:.1f} uA, "
              f"{bias['power_uw']:.1f} uW, {bias['served']} units served")
        for name, cell in data["cells"].items():
            print(f"datasheet: {corner} {name}: {cell['power_uw']:.1f} uW and "
                  f"{cell['share_uw']:.2f} uW of bias for {cell['units']} unit(s); max_capacitance "
                  f"{cell['max_capacitance'] * 1e3:.1f} fF at {cell['rate']:g} GHz")
        for row in data["rows"]:
            for pin, found in row["inputs"].items():
                print(f"datasheet: {corner} {row['cell']} {pin}: {found['common_ps'][0]:.1f} ps "
                      f"against {found['common_ps'][1]:.1f} ps at {COMMON_LOAD * 1e3:g} fF, "
                      f"{found['delay_ps'][0]:.1f} ps against {found['delay_ps'][1]:.1f} ps "
                      f"at a fan-out of one")
            for (kind, edge), (ours, theirs) in (row["constraints_ps"] or {}).items():
                print(f"datasheet: {corner} {row['cell']} {kind} {edge}: {ours:.1f} ps against "
                      f"{theirs:.1f} ps")
            if row["divider"] is not None:
                print(f"datasheet: {corner} {row['cell']} divider: {row['divider']['max_ghz']:g} GHz "
                      f"against {row['divider']['kit_ghz']:g} GHz of {KIT_DIVIDER_CELL}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
