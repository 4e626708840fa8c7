#-------------------------------------------------------------------------------
# dlat_review.py      figures and verdicts of the latch review
#-------------------------------------------------------------------------------

import argparse
import bisect
import math
import re
import sys
from pathlib import Path

#=== Limits ====================================================================
# printed against the figures, never gating

VOH_MAX    = 40.0                   # mV below VDD
VOL_MIN    = 350.0                  # mV below VDD
DIFF_MIN   = VOL_MIN - VOH_MAX      # mV, Q - Q_N of two legal levels
OPEN_MIN   = 250.0                  # mV, opening at speed

#=== Bench constants ===========================================================

CORNERS    = {"tt": "mos_tt", "ss": "mos_ss"}
DIRECTIONS = (("rise", 1, "rising"), ("fall", 0, "falling"))
SWING      = 0.310                  # V, weakest legal drive
HOLD_NS    = 100.0
SKIP       = 4                      # clock periods before the divider is judged
STORED     = 0.5                    # share of the settled Q - Q_N
SETUP_TOL  = 0.1                    # ps, asked against measured setup
EPSILON_0  = 8.8541878128e-12       # F/m
NUMBER     = re.compile(r"^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$")


class ReviewError(Exception):
    pass


#=== Readers ===================================================================

def number(text, where):
    if not NUMBER.match(text):
        raise ReviewError(f"{where}: '{text}' is no number")
    return float(text)


def microns(text, where):
    if not text.endswith("u"):
        raise ReviewError(f"{where}: '{text}' is not in um")
    return number(text[:-1], where)


def shown(value, width):
    return f"{'-':>{width}}" if math.isnan(value) else f"{value:{width}.2f}"


class Figures:
    """The "NAME = value" lines of one ngspice log."""

    def __init__(self, path):
        self.name = Path(path).name
        try:
            text = Path(path).read_text()
        except OSError:
            raise ReviewError(f"missing log {self.name}") from None
        self.values = {}
        for line in text.splitlines():
            fields = line.split()
            if len(fields) == 3 and fields[1] == "=":
                self.values.setdefault(fields[0], []).append(fields[2])

    def __getitem__(self, name):
        found = self.values.get(name, [])
        if not found:
            raise ReviewError(f"figure {name} missing in {self.name}")
        if len(found) > 1:
            raise ReviewError(f"figure {name} printed {len(found)} times in {self.name}")
        return number(found[0], f"figure {name} in {self.name}")


class Waves:
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""

    def __init__(self, path):
        name = Path(path).name
        try:
            lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
        except OSError:
            raise ReviewError(f"missing waveform {name}") from None
        if len(lines) < 3 or lines[0][0].lower() != "time":
            raise ReviewError(f"waveform {name} has no header and samples")
        names = [column.lower() for column in lines[0]]
        columns = [[] for _ in names]
        for index, row in enumerate(lines[1:], start=2):
            if len(row) != len(names):
                raise ReviewError(f"waveform {name} line {index} has {len(row)} values, "
                                  f"not {len(names)}")
            for column, value in zip(columns, row):
                column.append(number(value, f"waveform {name} line {index}"))
        self.name = name
        self.time = columns[0]
        if any(later <= earlier for earlier, later in zip(self.time, self.time[1:])):
            raise ReviewError(f"waveform {name}: time does not increase")
        self.columns = dict(zip(names[1:], columns[1:]))

    def column(self, name):
        if name not in self.columns:
            raise ReviewError(f"waveform {self.name} has no column {name}")
        return self.columns[name]

    def at(self, name, time):
        values = self.column(name)
        index = min(max(1, bisect.bisect_left(self.time, time)), len(self.time) - 1)
        share = (time - self.time[index - 1]) / (self.time[index] - self.time[index - 1])
        return values[index - 1] + share * (values[index] - values[index - 1])


#=== Hold ======================================================================

def hold(log):
    figures = Figures(log)
    if abs(figures["hold_ns"] - HOLD_NS) > 0.01:
        raise ReviewError(f"{figures.name}: the hold window is {figures['hold_ns']} ns")
    if abs(figures["hold_d_swing_mv"] - SWING * 1000) > 1:
        raise ReviewError(f"{figures.name}: D swings {figures['hold_d_swing_mv']} mV while held")
    found = {}
    for stored in ("one", "zero"):
        found[stored] = {key: figures[f"hold_{stored}_{key}"]
                         for key in ("open_mv", "least_mv", "voh_drop_mv", "vol_drop_mv",
                                     "q_ripple_mv", "qn_ripple_mv")}
    return found


#=== Divider ===================================================================

def crossings(waves, out, out_n, start, stop):
    """Times at which out - out_n changes sign; a sample at exactly zero
    belongs to no side."""
    found = []
    last = None
    for time in (time for time in waves.time if start <= time <= stop):
        diff = waves.at(out, time) - waves.at(out_n, time)
        if diff == 0:
            continue
        if last and (last[1] > 0) != (diff > 0):
            share = last[1] / (last[1] - diff)
            found.append(last[0] + share * (time - last[0]))
        last = (time, diff)
    return found


def bits(waves, out, out_n, start, stop, vdd):
    """Crossings, opening and worst level drops (mV) at the centres of the bits."""
    found = crossings(waves, out, out_n, start, stop)
    if len(found) < 3:
        return {"crossings": len(found), "open_mv": 0.0, "voh_drop_mv": math.nan,
                "vol_drop_mv": math.nan}
    centres = [(a + b) / 2 for a, b in zip(found, found[1:])]
    opening = math.inf
    for pin in (out, out_n):
        levels = [waves.at(pin, time) for time in centres]
        opening = min(opening, min(abs(b - a) for a, b in zip(levels, levels[1:])))
    highs = [max(waves.at(out, time), waves.at(out_n, time)) for time in centres]
    lows = [min(waves.at(out, time), waves.at(out_n, time)) for time in centres]
    return {"crossings": len(found), "open_mv": opening * 1000,
            "voh_drop_mv": (vdd - min(highs)) * 1000, "vol_drop_mv": (vdd - max(lows)) * 1000}


def divider(log, wave):
    figures = Figures(log)
    vdd = figures["divider_vdd_v"]
    period = 1 / figures["divider_freq_hz"]
    periods = figures["divider_periods"]
    if periods != int(periods) or periods < SKIP + 4:
        raise ReviewError(f"{figures.name}: {periods} clock periods are too few")
    waves = Waves(wave)
    start, stop = SKIP * period, periods * period
    if waves.time[0] > start or waves.time[-1] < stop * (1 - 1e-6):
        raise ReviewError(f"waveform {waves.name} ends at {waves.time[-1] * 1e9:.3f} ns, "
                          f"not {stop * 1e9:.3f} ns")
    judged = int(periods) - SKIP
    clock = bits(waves, "v(ck)", "v(ckn)", start, stop, vdd)
    output = bits(waves, "v(q)", "v(qn)", start, stop, vdd)
    clock["expected"] = 2 * judged
    output["expected"] = judged
    return clock, output


#=== Clock capacitance =========================================================

CAP_CASES = [(pin, edge, level) for pin in ("g", "gn") for edge in ("rise", "fall")
             for level in ("high", "low")]


def clock_cap(log):
    figures = Figures(log)
    found = {}
    for pin, edge, level in CAP_CASES:
        charge = figures[f"charge_{pin}_{edge}_d_{level}_fc"]
        found[pin, edge, level] = charge / (SWING if edge == "rise" else -SWING)
    return found


def oxide(models, corner):
    """Cox in fF/um2 of sg13g2_lv_nmos_psp at a corner, with its sources."""
    parm = Path(models) / "sg13g2_moslv_parm.lib"
    library = Path(models) / "cornerMOSlv.lib"
    try:
        text = parm.read_text()
        corners = library.read_text()
    except OSError as problem:
        raise ReviewError(f"cannot read the kit's model files: {problem}") from None
    block = re.search(r"^\.model\s+sg13g2_lv_nmos_psp\s(.*?)(?=^\.model|\Z)", text, re.M | re.S | re.I)
    if not block:
        raise ReviewError(f"no model sg13g2_lv_nmos_psp in {parm.name}")
    toxo = re.search(r"\btoxo\s*=\s*'?\s*([0-9.eE+-]+)\s*\*\s*sg13g2_lv_nmos_toxo\s*'?", block.group(1))
    epsroxo = re.search(r"\bepsroxo\s*=\s*([0-9.eE+-]+)", block.group(1))
    if not toxo or not epsroxo:
        raise ReviewError(f"toxo or epsroxo of sg13g2_lv_nmos_psp not found in {parm.name}")
    section = re.search(rf"^\.lib\s+{CORNERS[corner]}\s*$(.*?)^\.endl", corners,
                        re.M | re.S | re.I)
    factor = section and re.search(r"^\s*\.param\s+sg13g2_lv_nmos_toxo\s*=\s*([0-9.eE+-]+)",
                                   section.group(1), re.M | re.I)
    if not factor:
        raise ReviewError(f"sg13g2_lv_nmos_toxo of {CORNERS[corner]} not found in {library.name}")
    thickness = number(toxo.group(1), parm.name) * number(factor.group(1), library.name)
    relative = number(epsroxo.group(1), parm.name)
    cox = EPSILON_0 * relative / thickness * 1e3
    return {"cox": cox, "toxo": number(toxo.group(1), parm.name),
            "factor": number(factor.group(1), library.name), "epsroxo": relative}


def clock_fingers(cells):
    """Fingers, total width and length (um) of the MOS on G and on G_N."""
    try:
        text = Path(cells).read_text()
    except OSError:
        raise ReviewError(f"missing {Path(cells).name}") from None
    inside = False
    found = {"G": [], "G_N": []}
    for line in text.splitlines():
        fields = line.split()
        if fields[:2] == [".subckt", "cml_dlat_x1"]:
            inside = True
        elif fields[:1] == [".ends"]:
            inside = False
        elif inside and fields and fields[0][0] in "Xx" and "sg13_lv_nmos" in fields:
            gate = fields[2].split("__")[0]
            if gate in found:
                sizes = dict(field.split("=", 1) for field in fields if "=" in field)
                width = microns(sizes.get("w", ""), f"w of {fields[0]}")
                length = microns(sizes.get("l", ""), f"l of {fields[0]}")
                found[gate].append((width, length))
    for gate, fingers in found.items():
        if not fingers:
            raise ReviewError(f"no MOS finger on {gate} in cml_dlat_x1 of {Path(cells).name}")
        if len({length for _, length in fingers}) != 1:
            raise ReviewError(f"the fingers on {gate} have different lengths")
    return {gate: (len(fingers), sum(width for width, _ in fingers), fingers[0][1])
            for gate, fingers in found.items()}


#=== Setup sweep ===============================================================

def sweep_list(deck):
    try:
        text = Path(deck).read_text()
    except OSError:
        raise ReviewError(f"missing deck {Path(deck).name}") from None
    loops = re.findall(r"^\s*foreach\s+setup_ps\s+(.+)$", text, re.M)
    if len(loops) != 1:
        raise ReviewError(f"{Path(deck).name} has {len(loops)} setup_ps loops")
    values = [number(word, f"the setup list of {Path(deck).name}") for word in loops[0].split()]
    if len(values) < 2 or any(later - earlier != 1 for earlier, later in zip(values, values[1:])):
        raise ReviewError(f"the setup list of {Path(deck).name} is not in steps of 1 ps")
    return values


def sweep(deck, log, rising):
    """Least passing setup (ps) of one direction, or ReviewError."""
    values = sweep_list(deck)
    name = Path(log).name
    try:
        lines = [line.split() for line in Path(log).read_text().splitlines()
                 if line.startswith("setup_run")]
    except OSError:
        raise ReviewError(f"missing log {name}") from None
    if len(lines) != len(values):
        raise ReviewError(f"{name} holds {len(lines)} setup runs, not {len(values)}")
    new = 1 if rising else -1
    passes, settled = [], []
    for value, fields in zip(values, lines):
        if len(fields) != 6:
            raise ReviewError(f"{name}: unreadable line '{' '.join(fields)}'")
        direction, asked, measured, before, after = (number(field, name) for field in fields[1:])
        if direction != (1 if rising else 0) or asked != value:
            raise ReviewError(f"{name}: run {' '.join(fields[1:3])} where "
                              f"{1 if rising else 0} {value:g} belongs")
        if abs(measured - asked) > SETUP_TOL:
            raise ReviewError(f"{name}: setup {asked:g} ps measured as {measured:g} ps")
        if before * new >= 0:
            raise ReviewError(f"{name}: Q - Q_N is {before:g} mV while open on the old value")
        passes.append(after * new > 0 and abs(after) >= STORED * abs(before))
        settled.append(abs(before))
    if passes[0]:
        raise ReviewError(f"{name}: the first setup of the list, {values[0]:g} ps, passes")
    if not passes[-1]:
        raise ReviewError(f"{name}: the last setup of the list, {values[-1]:g} ps, fails")
    least = len(passes) - 1
    while least > 0 and passes[least - 1]:
        least -= 1
    stray = sum(passes[:least])
    return {"setup_ps": values[least], "runs": len(values), "stray": stray,
            "settled_mv": min(settled), "first": values[0], "last": values[-1]}


#=== Report ====================================================================

def verdict(value, low=None, high=None):
    if math.isnan(value):
        return "miss"
    return "miss" if (low is not None and value < low) or (high is not None and value > high) else "pass"


def report(work, models, seconds, processes, workers):
    work = Path(work)
    logs = work / "logs"
    rows = []
    out = []

    def row(name, value, limit, outcome, text=None):
        rows.append((name, text if text is not None else shown(value, 0), limit, outcome))

    holds = {corner: hold(logs / f"hold_{corner}.log") for corner in CORNERS}
    dividers = {corner: divider(logs / f"divider_{corner}.log", logs / f"divider_{corner}.txt")
                for corner in CORNERS}
    caps = {corner: clock_cap(logs / f"clock_{corner}.log") for corner in CORNERS}
    oxides = {corner: oxide(models, corner) for corner in CORNERS}
    fingers = clock_fingers(work / "cells.spice")
    sweeps = {}
    for corner in CORNERS:
        for tag, rising, _ in DIRECTIONS:
            sweeps[corner, tag] = sweep(work / "decks" / f"setup_{tag}_{corner}.sp",
                                        logs / f"setup_{tag}_{corner}.log", rising)
    runs = 3 * len(CORNERS) + sum(found["runs"] for found in sweeps.values())

    out.append("cml_dlat_x1 review of the extracted latch, through the bias cell on its own supply")
    out.append("tt: mos_tt, res_typ, cap_typ, 1.2 V, 25 C; ss: mos_ss, res_wcs, cap_wcs, 1.08 V, 125 C")
    out.append("inputs at VDD - 40 mV and VDD - 350 mV")
    out.append(f"{runs} ngspice transient runs in {processes} ngspice processes, {workers} at a "
               f"time, in {seconds} s")

    #--- hold
    out.append("")
    out.append("1. Hold for 100 ns with G low while D toggles at 2.56 Gb/s (1.28 GHz square wave, "
               "30 ps edges)")
    out.append("Q and Q_N each into one cml_buf_x1 input and 5 fF. Figures in mV over the whole "
               "100 ns, the closing step included; least Q - Q_N is taken with the sign of the "
               "stored value.")
    out.append(f"{'corner':<6} {'stored':>6} {'held':>5} {'open':>8} {'least':>8} {'VDD-V_OH':>9} "
               f"{'VDD-V_OL':>9} {'ripple_Q':>9} {'ripple_QN':>10}")
    for corner, found in holds.items():
        for stored, bit in (("one", 1), ("zero", 0)):
            f = found[stored]
            held = f["least_mv"] > 0
            out.append(f"{corner:<6} {bit:>6} {'yes' if held else 'no':>5} {f['open_mv']:8.2f} "
                       f"{f['least_mv']:8.2f} {f['voh_drop_mv']:9.2f} {f['vol_drop_mv']:9.2f} "
                       f"{f['q_ripple_mv']:9.2f} {f['qn_ripple_mv']:10.2f}")
            prefix = f"{corner}_hold_{stored}"
            row(f"{prefix}_held", 0, "never flips", "pass" if held else "miss",
                "yes" if held else "no")
            row(f"{prefix}_least_mv", f["least_mv"], f">= {DIFF_MIN:g}",
                verdict(f["least_mv"], low=DIFF_MIN))
            row(f"{prefix}_voh_drop_mv", f["voh_drop_mv"], f"<= {VOH_MAX:g}",
                verdict(f["voh_drop_mv"], high=VOH_MAX))
            row(f"{prefix}_vol_drop_mv", f["vol_drop_mv"], f">= {VOL_MIN:g}",
                verdict(f["vol_drop_mv"], low=VOL_MIN))
    for corner, found in holds.items():
        greatest = max(found[stored][key] for stored in found for key in ("q_ripple_mv", "qn_ripple_mv"))
        out.append(f"{corner}_hold_ripple_greatest_mv = {greatest:.2f}")

    #--- clock load
    out.append("")
    out.append("2. One cml_buf_x1 at 1.28 GHz on the clock pins of a divide-by-two (two latches "
               "and 5 fF a net)")
    out.append(f"Judged from clock period {SKIP} on; levels in mV below VDD at the centres of "
               "the clock's half periods and of the divider's output bits.")
    out.append(f"{'corner':<6} {'net':<8} {'crossings':>9} {'expected':>8} {'opening':>8} "
               f"{'VDD-V_OH':>9} {'VDD-V_OL':>9} {'legal':>6}")
    drives = {}
    for corner, (clock, output) in dividers.items():
        legal = clock["voh_drop_mv"] <= VOH_MAX and clock["vol_drop_mv"] >= VOL_MIN
        toggles = abs(clock["crossings"] - clock["expected"]) <= 1
        divides = abs(output["crossings"] - output["expected"]) <= 1
        for net, found, judged in (("CK/CK_N", clock, "yes" if legal else "no"),
                                   ("Q/Q_N", output, "-")):
            out.append(f"{corner:<6} {net:<8} {found['crossings']:9d} {found['expected']:8d} "
                       f"{found['open_mv']:8.2f} {shown(found['voh_drop_mv'], 9)} "
                       f"{shown(found['vol_drop_mv'], 9)} {judged:>6}")
        row(f"{corner}_clock_toggles", 0, f"{clock['expected']} +- 1 crossings",
            "pass" if toggles else "miss", str(clock["crossings"]))
        row(f"{corner}_clock_open_mv", clock["open_mv"], f">= {OPEN_MIN:g}",
            verdict(clock["open_mv"], low=OPEN_MIN))
        row(f"{corner}_clock_voh_drop_mv", clock["voh_drop_mv"], f"<= {VOH_MAX:g}",
            verdict(clock["voh_drop_mv"], high=VOH_MAX))
        row(f"{corner}_clock_vol_drop_mv", clock["vol_drop_mv"], f">= {VOL_MIN:g}",
            verdict(clock["vol_drop_mv"], low=VOL_MIN))
        row(f"{corner}_divider_divides", 0, f"{output['expected']} +- 1 crossings",
            "pass" if divides else "miss", str(output["crossings"]))
        row(f"{corner}_divider_open_mv", output["open_mv"], f">= {OPEN_MIN:g}",
            verdict(output["open_mv"], low=OPEN_MIN))
        drives[corner] = (legal and toggles and clock["open_mv"] >= OPEN_MIN and divides
                          and output["open_mv"] >= OPEN_MIN)
        out.append(f"{corner}: the clock levels {'meet' if legal else 'miss'} the legal levels; "
                   f"the divider {'divides' if divides else 'does not divide'}")
    answer = "yes" if all(drives.values()) else "no"
    out.append(f"One cml_buf_x1 drives the clock pins of two latches at 1.28 GHz with the legal "
               f"levels: {answer} (" + ", ".join(f"{corner} {'yes' if ok else 'no'}"
                                                 for corner, ok in drives.items()) + ")")

    #--- capacitance
    out.append("")
    out.append("3. Clock pin capacitance: charge from an ideal 30 ps edge's start to 2 ns later, "
               f"over {SWING * 1000:.0f} mV (fF)")
    out.append("Q and Q_N each into one cml_buf_x1 input and 5 fF; G rising opens the latch, "
               "G_N moves the other way.")
    out.append(f"{'corner':<6} {'pin':<4} {'edge':<5} {'D=1':>8} {'D=0':>8}")
    for corner, found in caps.items():
        for pin in ("g", "gn"):
            for edge in ("rise", "fall"):
                out.append(f"{corner:<6} {'G' if pin == 'g' else 'G_N':<4} {edge:<5} "
                           f"{found[pin, edge, 'high']:8.2f} {found[pin, edge, 'low']:8.2f}")
    for corner, found in caps.items():
        pin, edge, level = max(found, key=found.get)
        out.append(f"largest at {corner}: {'G' if pin == 'g' else 'G_N'} "
                   f"{'rising' if edge == 'rise' else 'falling'} with D {level}")
        out.append(f"{corner}_clock_cap_largest_ff = {found[pin, edge, level]:.2f}")
    out.append("Hand calculation from the gate area, Cox W L, with Cox = eps0 epsroxo / toxo of "
               "sg13g2_lv_nmos_psp (sg13g2_moslv_parm.lib) and toxo scaled by "
               "sg13g2_lv_nmos_toxo of the corner (cornerMOSlv.lib):")
    for gate, (count, width, length) in fingers.items():
        out.append(f"  {gate}: {count} fingers, W = {width:.2f} um, L = {length:.2f} um, "
                   f"area {width * length:.3f} um2")
    for corner, found in caps.items():
        o = oxides[corner]
        out.append(f"  {corner}: toxo = {o['toxo'] * 1e9:.4f} nm x {o['factor']:.4f}, epsroxo = "
                   f"{o['epsroxo']:g}, Cox = {o['cox']:.2f} fF/um2")
        for gate, pin in (("G", "g"), ("G_N", "gn")):
            count, width, length = fingers[gate]
            hand = o["cox"] * width * length
            largest = max(value for (name, _, _), value in found.items() if name == pin)
            out.append(f"  {corner}_{pin}_hand_ff = {hand:.2f}")
            out.append(f"  {corner}_{pin}_largest_over_hand = {largest / hand:.3f}")

    #--- setup
    out.append("")
    first, last = sweeps["tt", "rise"]["first"], sweeps["tt", "rise"]["last"]
    out.append(f"4. Setup of D against G falling, hand sweep from {first:g} to {last:g} ps in "
               "1 ps")
    out.append("Straight ramps of 60 ps from 20 % to 80 %, Q and Q_N each 12 fF. A run passes "
               "when, 1.5 ns after G falls, Q - Q_N has the new value's sign and at least half "
               "of its magnitude while open.")
    out.append(f"{'corner':<6} {'D':<8} {'runs':>5} {'setup_ps':>9} {'settled_mV':>11} "
               f"{'stray':>6}")
    for (corner, tag), found in sweeps.items():
        label = dict((t, text) for t, _, text in DIRECTIONS)[tag]
        out.append(f"{corner:<6} {label:<8} {found['runs']:5d} {found['setup_ps']:9g} "
                   f"{found['settled_mv']:11.2f} {found['stray']:6d}")
    for (corner, tag), found in sweeps.items():
        out.append(f"{corner}_setup_{tag}_ps = {found['setup_ps']:g}")
    if any(found["stray"] for found in sweeps.values()):
        out.append("stray: passing runs below the least setup from which every run passes")

    #--- limits
    out.append("")
    out.append("Limits, printed and not gating")
    out.append(f"{'figure':<30} {'value':>9} {'limit':>22} {'verdict':>8}")
    for name, text, limit, outcome in rows:
        out.append(f"{name:<30} {text:>9} {limit:>22} {outcome:>8}")
    missed = [name for name, _, _, outcome in rows if outcome != "pass"]
    out.append("limits missed: " + (" ".join(missed) if missed else "none"))
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="dlat_review.py")
    parser.add_argument("work")
    parser.add_argument("models")
    parser.add_argument("--seconds", type=int, default=0)
    parser.add_argument("--processes", type=int, default=0)
    parser.add_argument("--workers", type=int, default=0)
    args = parser.parse_args(argv)
    try:
        text = report(args.work, args.models, args.seconds, args.processes, args.workers)
    except ReviewError as error:
        print(f"dlat_review: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
