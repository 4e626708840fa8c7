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

KIT_LIB = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
ROUNDS  = 200

#  CML cell       kit cell        CML input  kit input
PAIRS = [("cml_buf_x1", "sg13g2_buf_1", "A", "A")]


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


def figures(report, cml_lib, kit_lib, chain_log):
    rows = []
    chain = chain_rate(chain_log)
    corner = json.loads(Path(report).read_text())
    ours, kit = read(cml_lib), read(kit_lib)
    vdd = float(ours.attributes["nom_voltage"])
    if abs(vdd - float(kit.attributes["nom_voltage"])) > 1e-9:
        raise CharacteriseError("the two libraries are not at one supply")
    for name, kit_name, pin, kit_pin in PAIRS:
        if name not in corner["cells"]:
            raise CharacteriseError(f"{report} has no figures of {name}")
        measured = corner["cells"][name]
        cml, cmos = cell_of(ours, name), cell_of(kit, kit_name)
        cml_fo1, kit_fo1 = fan_out_of_one(cml, pin), fan_out_of_one(cmos, kit_pin)
        cml_watts = leakage(ours, cml)
        kit_watts = leakage(kit, cmos)
        energy = switching_energy(cmos, kit_pin, kit_fo1["slew"], kit_fo1["load"], vdd) * 1e-12
        rows.append({"cell": name, "kit": kit_name,
                     "area": (float(cml.attributes["area"]), float(cmos.attributes["area"])),
                     "swing_mv": measured["swing_mv"], "tail_ua": measured["tail_ua"],
                     "capacitance_ff": (cml_fo1["load"] * 1e3, kit_fo1["load"] * 1e3),
                     "delay_ps": (cml_fo1["delay"] * 1e3, kit_fo1["delay"] * 1e3),
                     "static_uw": (cml_watts * 1e6, kit_watts * 1e6),
                     "toggle_ghz": min(measured["toggle_ghz"].values()),
                     "chain_ghz": chain,
                     "kit_energy_fj": energy * 1e15,
                     "crossover_ghz": crossover(cml_watts, kit_watts, energy) * 1e-9})
    return rows


#=== Writer ====================================================================

def write(path, rows):
    lines = [".. datasheet.rst: generated by python -m ignis_cml.datasheet; do not edit",
             "",
             "====================",
             "ignis-cml datasheet",
             "====================",
             "",
             "1 Cells at 1.2 V",
             "================",
             "",
             "The figures below are those of the typical corner (tt, 1.2 V, 25 °C).",
             "The CML figures come from the characterisation run of ``make characterise``",
             "(``python -m ignis_cml.characterise``) on the netlists of ``make extract``,",
             "each cell's bias from cml_bias_x1 on a supply of its own. The kit figures",
             "are read from the kit's Liberty file sg13g2_stdcell_typ_1p20V_25C. The",
             "table is written by ``python -m ignis_cml.datasheet`` from both.",
             "",
             "A fan-out of one is the cell's own input capacitance as load, driven at",
             "the slew the cell itself gives into that load. The delay is the slowest",
             "edge of every arc there. The maximum toggle rate is that of the chain",
             "bench (five cells, 5 fF on every net, ignis-cml specification, section 4.3),",
             "the highest rate of its list at which stage 5 opens 250 mV at every bit.",
             "The toggle rate of one stage is that of a square wave at VDD − 250 mV",
             "and VDD − 40 mV with 30 ps edges into one cml_buf_x1 input and 5 fF.",
             ""]
    for row in rows:
        cml, kit = row["cell"], row["kit"]
        char = "``make characterise``"
        sheet = "``make datasheet`` from the Liberty files"
        entries = [
            ("Area (µm²)", f"{row['area'][0]:.2f}", f"{row['area'][1]:.2f}",
             "Liberty area, equal to the LEF size"),
            ("Single-ended swing (mV)", f"{row['swing_mv']:.1f}", "1200 (rail to rail)", char),
            ("Tail current (µA)", f"{row['tail_ua']:.1f}", "none", char),
            ("Input capacitance (fF)", f"{row['capacitance_ff'][0]:.2f}",
             f"{row['capacitance_ff'][1]:.2f}", f"{char} and the kit's Liberty"),
            ("Delay at a fan-out of one (ps)", f"{row['delay_ps'][0]:.1f}",
             f"{row['delay_ps'][1]:.1f}", sheet),
            ("Static power (µW)", f"{row['static_uw'][0]:.1f}", f"{row['static_uw'][1]:.5f}",
             f"{char} and the kit's Liberty"),
            ("Energy of one input cycle at a fan-out of one (fJ)", "none (the power is static)",
             f"{row['kit_energy_fj']:.2f}", sheet),
            ("Maximum toggle rate of a chain (GHz)", f"{row['chain_ghz']:.2f}", "not measured",
             "``signoff sim signoff/cml.toml chain --corner tt``"),
            ("Toggle rate of one stage at the weakest drive (GHz)", f"{row['toggle_ghz']:.2f}",
             "not measured", char),
        ]
        lines += [f"The table below sets {cml} beside {kit}.",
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
        if row["crossover_ghz"] > max(row["toggle_ghz"], row["chain_ghz"]):
            lines += [f"The crossover lies above the maximum toggle rate of {cml}, so at every",
                      "rate the CML cell can run it draws more power than the kit's cell."]
        lines.append("")
    Path(path).write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ignis_cml.datasheet")
    parser.add_argument("--report", default="build/lib/ignis_cml_tt.json")
    parser.add_argument("--lib", default="views/lib/ignis_cml_tt.lib")
    parser.add_argument("--kit-lib", default=None)
    parser.add_argument("--chain", default="build/lib/chain_tt.txt")
    parser.add_argument("--out", default="doc/datasheet.rst")
    args = parser.parse_args(argv)
    try:
        kit_lib = args.kit_lib
        if kit_lib is None:
            if not os.environ.get("PDK_ROOT"):
                raise CharacteriseError("PDK_ROOT is not set")
            kit_lib = Path(os.environ["PDK_ROOT"]) / KIT_LIB
        for path in (args.report, args.lib, kit_lib, args.chain):
            if not Path(path).is_file():
                raise CharacteriseError(f"no file {path}")
        rows = figures(args.report, args.lib, kit_lib, args.chain)
    except (CharacteriseError, KeyError, ValueError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    write(args.out, rows)
    for row in rows:
        print(f"datasheet: {row['cell']}: {row['delay_ps'][0]:.1f} ps against "
              f"{row['delay_ps'][1]:.1f} ps, crossover {row['crossover_ghz']:.2f} GHz")
    return 0


if __name__ == "__main__":
    sys.exit(main())
