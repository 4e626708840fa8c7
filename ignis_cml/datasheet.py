#-------------------------------------------------------------------------------
# datasheet.py        datasheet tables beside the kit's cells
#-------------------------------------------------------------------------------

import argparse
import bisect
import json
import os
import re
import sys
from pathlib import Path

from .characterise import CharacteriseError
from .characterise.liberty import read

KIT_LIBS = {
    "tt": "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib",
    "ss": "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib",
}
CONDITIONS = {"tt": "tt, 1.2 V, 25 °C", "ss": "ss, 1.08 V, 125 °C"}
ROUNDS  = 200

#  CML cell        kit cell          inputs compared
PAIRS = [("cml_buf_x1",  "sg13g2_buf_1",  ("A",)),
         ("cml_and2_x1", "sg13g2_and2_1", ("A", "B"))]

# cells whose chain bench gives a maximum toggle rate
CHAINED = {"cml_buf_x1"}


def index(group, name):
    return [float(value) for value in group.attributes[name][0].split(",")]


def interpolate(group, slew, load):
    """Bilinear interpolation inside a table; a point outside it is refused."""
    slews, loads, rows = index(group, "index_1"), index(group, "index_2"), group.table()
    if not (slews[0] <= slew <= slews[-1] and loads[0] <= load <= loads[-1]):
        raise CharacteriseError(f"slew {slew:g} and load {load:g} lie outside the table")
    i = min(max(bisect.bisect_right(slews, slew) - 1, 0), len(slews) - 2)
    j = min(max(bisect.bisect_right(loads, load) - 1, 0), len(loads) - 2)
    u = (slew - slews[i]) / (slews[i + 1] - slews[i])
    v = (load - loads[j]) / (loads[j + 1] - loads[j])
    return ((1 - u) * (1 - v) * rows[i][j] + u * (1 - v) * rows[i + 1][j]
            + (1 - u) * v * rows[i][j + 1] + u * v * rows[i + 1][j + 1])


def cell_of(library, name):
    found = library.find("cell", name)
    if len(found) != 1:
        raise CharacteriseError(f"{library.args[0]} has {len(found)} cells named {name}")
    return found[0]


def arcs(cell, related):
    found = [timing for pin in cell.find("pin") for timing in pin.find("timing")
             if timing.attributes.get("related_pin") == related]
    if not found:
        raise CharacteriseError(f"{cell.args[0]} has no arc from {related}")
    return found


def table(timing, kind):
    groups = timing.find(kind)
    if len(groups) != 1:
        raise CharacteriseError(f"an arc has {len(groups)} {kind} tables")
    return groups[0]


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
    delay = max(interpolate(table(timing, kind), slew, load)
                for timing in timings for kind in ("cell_rise", "cell_fall"))
    return {"delay": delay, "slew": slew, "load": load}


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


def chain_rate(log, corner="tt"):
    """The chain bench's highest passing rate, from the line signoff sim prints."""
    try:
        text = Path(log).read_text()
    except OSError as problem:
        raise CharacteriseError(f"cannot read {log}: {problem}") from None
    lines = [line for line in text.splitlines() if line.startswith(f"chain {corner}:")]
    if len(lines) != 1:
        raise CharacteriseError(f"{log} has {len(lines)} chain lines at {corner}")
    found = re.findall(r"\bmax_ghz=([0-9.eE+-]+)", lines[0])
    if len(found) != 1:
        raise CharacteriseError(f"{log} gives no max_ghz at {corner}")
    return float(found[0])


def figures(report, cml_lib, kit_lib, chain_log, corner):
    rows = []
    chain = chain_rate(chain_log, corner)
    measured_cells = json.loads(Path(report).read_text())["cells"]
    ours, kit = read(cml_lib), read(kit_lib)
    vdd = float(ours.attributes["nom_voltage"])
    if abs(vdd - float(kit.attributes["nom_voltage"])) > 1e-9:
        raise CharacteriseError("the two libraries are not at one supply")
    for name, kit_name, pins in PAIRS:
        if name not in measured_cells:
            raise CharacteriseError(f"{report} has no figures of {name}")
        measured = measured_cells[name]
        cml, cmos = cell_of(ours, name), cell_of(kit, kit_name)
        inputs = {}
        for pin in pins:
            cml_fo1, kit_fo1 = fan_out_of_one(cml, pin), fan_out_of_one(cmos, pin)
            inputs[pin] = {"capacitance_ff": (cml_fo1["load"] * 1e3, kit_fo1["load"] * 1e3),
                           "delay_ps": (cml_fo1["delay"] * 1e3, kit_fo1["delay"] * 1e3),
                           "toggle_ghz": measured["toggle_ghz"][pin],
                           "kit_slew": kit_fo1["slew"], "kit_load": kit_fo1["load"]}
        first = inputs[pins[0]]
        cml_watts = leakage(ours, cml)
        kit_watts = leakage(kit, cmos)
        energy = switching_energy(cmos, pins[0], first["kit_slew"], first["kit_load"], vdd) * 1e-12
        rows.append({"cell": name, "kit": kit_name, "corner": corner, "inputs": inputs,
                     "area": (float(cml.attributes["area"]), float(cmos.attributes["area"])),
                     "swing_mv": measured["swing_mv"], "tail_ua": measured["tail_ua"],
                     "static_uw": (cml_watts * 1e6, kit_watts * 1e6),
                     "chain_ghz": chain if name in CHAINED else None,
                     "kit_energy_fj": energy * 1e15,
                     "crossover_ghz": crossover(cml_watts, kit_watts, energy) * 1e-9})
    return rows


#=== Writer ====================================================================

def table_lines(row):
    cml, kit = row["cell"], row["kit"]
    char = "``make characterise``"
    sheet = "``make datasheet`` from the Liberty files"
    entries = [("Area (µm²)", f"{row['area'][0]:.2f}", f"{row['area'][1]:.2f}",
                "Liberty area, equal to the LEF size"),
               ("Single-ended swing (mV)", f"{row['swing_mv']:.1f}", "rail to rail", char),
               ("Tail current (µA)", f"{row['tail_ua']:.1f}", "none", char)]
    for pin, found in row["inputs"].items():
        entries += [(f"Input capacitance of {pin} (fF)", f"{found['capacitance_ff'][0]:.2f}",
                     f"{found['capacitance_ff'][1]:.2f}", f"{char} and the kit's Liberty"),
                    (f"Delay from {pin} at a fan-out of one (ps)", f"{found['delay_ps'][0]:.1f}",
                     f"{found['delay_ps'][1]:.1f}", sheet)]
    entries += [("Static power (µW)", f"{row['static_uw'][0]:.1f}", f"{row['static_uw'][1]:.5f}",
                 f"{char} and the kit's Liberty"),
                ("Energy of one input cycle at a fan-out of one (fJ)",
                 "none (the power is static)", f"{row['kit_energy_fj']:.2f}", sheet)]
    if row["chain_ghz"] is not None:
        entries.append(("Maximum toggle rate of a chain (GHz)", f"{row['chain_ghz']:.2f}",
                        "not measured",
                        f"``signoff sim signoff/cml.toml chain --corner {row['corner']}``"))
    for pin, found in row["inputs"].items():
        entries.append((f"Toggle rate of one stage from {pin} at the weakest drive (GHz)",
                        f"{found['toggle_ghz']:.2f}", "not measured", char))
    lines = [f"The table below sets {cml} beside {kit}.",
             "",
             ".. list-table::",
             "   :header-rows: 1",
             "",
             "   * - Figure",
             f"     - {cml}",
             f"     - {kit}",
             "     - Made by"]
    for figure, ours, theirs, source in entries:
        lines += [f"   * - {figure}", f"     - {ours}", f"     - {theirs}", f"     - {source}"]
    lines += ["",
              f"Above a toggle rate of {row['crossover_ghz']:.2f} GHz {kit} at a fan-out of one",
              f"would draw more power than {cml}. The static power of the CML cell",
              "does not include its share of the bias cell."]
    fastest = max([found["toggle_ghz"] for found in row["inputs"].values()]
                  + [row["chain_ghz"] or 0.0])
    if row["crossover_ghz"] > fastest:
        lines += [f"The crossover lies above the maximum toggle rate of {cml}, so at every",
                  "rate the CML cell can run it draws more power than the kit's cell."]
    lines.append("")
    return lines


def write(path, sections):
    lines = [".. datasheet.rst: generated by python -m ignis_cml.datasheet; do not edit",
             "",
             "====================",
             "ignis-cml datasheet",
             "====================",
             "",
             "The CML figures come from the characterisation run of ``make characterise``",
             "(``python -m ignis_cml.characterise``) on the netlists of ``make extract``,",
             "each cell's bias from cml_bias_x1 on a supply of its own. The kit figures",
             "are read from the kit's Liberty file of the same corner. The tables are",
             "written by ``python -m ignis_cml.datasheet`` from both.",
             "",
             "A fan-out of one is the cell's own input capacitance of the same pin as",
             "load, driven at the slew the cell itself gives into that load. The delay",
             "is the slowest edge of every arc from that pin there. The maximum toggle",
             "rate of a chain is that of the chain bench (five cells, 5 fF on every net,",
             "ignis-cml specification, section 4.3), the highest rate of its list at",
             "which stage 5 opens 250 mV at every bit. The toggle rate of one stage is",
             "that of a square wave at VDD − 250 mV and VDD − 40 mV with 30 ps edges",
             "into one cml_buf_x1 input and 5 fF, with the other inputs of the cell",
             "holding the levels in which the output follows.",
             ""]
    for number, (corner, rows) in enumerate(sections.items(), 1):
        title = f"{number} Cells at {CONDITIONS.get(corner, corner)}"
        lines += [title, "=" * len(title), ""]
        for row in rows:
            lines += table_lines(row)
    Path(path).write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ignis_cml.datasheet")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss"])
    parser.add_argument("--report", default="build/lib/ignis_cml_{corner}.json")
    parser.add_argument("--lib", default="views/lib/ignis_cml_{corner}.lib")
    parser.add_argument("--kit-lib", default=None)
    parser.add_argument("--chain", default="build/lib/chain_{corner}.txt")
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
            paths = [pattern.format(corner=corner) for pattern in (args.report, args.lib, args.chain)]
            for path in paths[:2] + [kit_lib] + paths[2:]:
                if not Path(path).is_file():
                    raise CharacteriseError(f"no file {path}")
            sections[corner] = figures(paths[0], paths[1], kit_lib, paths[2], corner)
    except (CharacteriseError, KeyError, ValueError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    write(args.out, sections)
    for corner, rows in sections.items():
        for row in rows:
            for pin, found in row["inputs"].items():
                print(f"datasheet: {corner} {row['cell']} {pin}: {found['delay_ps'][0]:.1f} ps "
                      f"against {found['delay_ps'][1]:.1f} ps")
    return 0


if __name__ == "__main__":
    sys.exit(main())
