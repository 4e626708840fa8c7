#-------------------------------------------------------------------------------
# second_stack.py     stacked cells at 0.40 VDD: cases and tables
#-------------------------------------------------------------------------------

import math
import os
import re
import shutil
import sys

import stack_study
from ignis_cml.characterise import CharacteriseError
from ignis_cml.characterise.cells import NoBits, opening
from ignis_cml.characterise.waveform import Waves

HERE = os.path.dirname(os.path.abspath(__file__))


class StudyError(Exception):
    pass

#=== Conditions ================================================================

CORNERS = {
    "tt": {"vdd": 1.2,  "mos": "mos_tt", "res": "res_typ", "cap": "cap_typ", "temp": 25},
    "ss": {"vdd": 1.08, "mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs", "temp": 125},
    "ff": {"vdd": 1.32, "mos": "mos_ff", "res": "res_bcs", "cap": "cap_bcs", "temp": -40},
}

HIGH_DROP   = 0.040                   # weakest legal drive, below VDD
LOW_DROP    = 0.350
DRIVE       = LOW_DROP - HIGH_DROP

MAX_HIGH    = 0.040                   # VDD - V_OH
MIN_LOW     = 0.350                   # VDD - V_OL
MIN_SWING   = 0.350
MAX_SWING   = 0.643
MIN_OPENING = 0.250
ACTIVE      = 0.5                     # share of the tail current that marks a live branch

TAIL        = 4                       # fingers of 0.70 um
HEAD        = 2                       # slices of one load head
LOAD_SLICES = 20                      # one x1 load body of 8.04 um with its heads

CLOCKS      = [1.0 + 0.25 * i for i in range(11)] + [1.28, 2.56]   # GHz
BIT_RATES   = [2.0, 2.56, 3.0, 3.5, 4.0, 4.5, 5.12]                 # Gb/s
TOGGLES     = [1.28, 0.64]                                          # GHz
SKIP        = 2                       # periods left out while the output starts
PERIODS     = 16                      # judged periods

WIRE        = 2e-15                   # on each output
LINK        = 5e-15                   # on every net between cells

PRBS_LENGTH = 127
LEAD_BITS   = 4                       # two select periods left out
EDGE        = 30e-12

#=== Cases =====================================================================
# Finger counts are per device at 0.70 um, and a load is a factor of the x1 load.

def divider(clock, data, hold, load=1.0):
    return {"clock": clock, "data": data, "hold": hold, "load": load}


def mux(select, data, load=1.0):
    return {"select": select, "data": data, "load": load}


def xor(lower, upper, load=1.0):
    return {"lower": lower, "upper": upper, "load": load}


DIVIDERS = [divider(16, 6, 8), divider(12, 6, 8), divider(20, 6, 8), divider(16, 4, 8),
            divider(16, 8, 8), divider(16, 6, 6), divider(16, 6, 12), divider(12, 4, 6)]
MUXES    = [mux(16, 8), mux(12, 8), mux(20, 8), mux(16, 6), mux(16, 12), mux(12, 6)]
XORS     = [xor(16, 8), xor(12, 8), xor(20, 8), xor(16, 6), xor(16, 12), xor(12, 6)]

CELLS = {
    "divider": {"deck": "second_divider.sp", "cases": DIVIDERS,
                "fields": ("clock", "data", "hold"), "rates": CLOCKS, "measured": 1.28},
    "mux":     {"deck": "second_mux.sp", "cases": MUXES,
                "fields": ("select", "data"), "rates": BIT_RATES, "measured": 2.56},
    "xor":     {"deck": "second_xor2.sp", "cases": XORS,
                "fields": ("lower", "upper"), "rates": TOGGLES, "measured": 1.28},
}


def label(cell, case):
    text = "/".join(str(case[field]) for field in CELLS[cell]["fields"])
    return text if case["load"] == 1.0 else f"{text} x{case['load']:.2f}"


def fingers(cell, case):
    if cell == "divider":
        return TAIL + 2 * case["clock"] + 2 * case["data"] + 2 * case["hold"]
    if cell == "mux":
        return TAIL + 2 * case["select"] + 4 * case["data"]
    return TAIL + 2 * case["lower"] + 4 * case["upper"]


def slices(cell, case):
    """One slice a finger, two a load head, or the load bodies' length."""
    return max(fingers(cell, case) + 2 * HEAD, math.ceil(LOAD_SLICES * case["load"]))

#=== PRBS7 select and data sources =============================================

pattern = stack_study.pattern


def mux_sources(vdd, rate):
    return stack_study.mux_sources(vdd, rate, (HIGH_DROP, LOW_DROP))

#=== Name clashes ==============================================================
# A node's vector shares the namespace of the control section's vectors, and
# ngspice reads some names as its own variables.

NGSPICE_NAMES = {
    "all", "appendwrite", "brief", "colorid", "cpdebug", "curplot", "curplotdate",
    "curplotname", "curplottitle", "debug", "device", "diff_abstol", "diff_reltol",
    "diff_vntol", "echo", "editor", "filetype", "fourgridsize", "gridsize", "gridstyle",
    "hcopydev", "hcopyfont", "height", "history", "interactive", "lprplot5", "lprps",
    "modelcard", "moremode", "ngbehavior", "noaskquit", "nobjthack", "nobreak",
    "noclobber", "noglob", "nomoremode", "nonomatch", "noparse", "noprintscale",
    "nosort", "nosubckt", "notrnoise", "num_threads", "numdgt", "old_ps", "plotstyle",
    "plottype", "pointchars", "polydegree", "polysteps", "program", "prompt", "rawfile",
    "remote_shell", "rndseed", "sourcepath", "specwindow", "spicepath", "sqrnoise",
    "strict_errorhandling", "subend", "subinvoke", "substart", "term", "ticlist",
    "ticmarks", "units", "width", "wr_singlescale", "wr_vecnames", "xbrushwidth",
    "xfont", "xglinewidth", "x11lineararcs", "temp", "tnom", "time", "frequency",
    "e", "pi", "c", "kelvin", "echarge", "boltz", "planck", "yes", "no", "true",
    "false", "tan", "sin", "cos", "exp", "log", "ln", "abs", "sqrt", "mag", "ph",
}

NODE_COUNTS = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "b": 2, "e": 4, "g": 4}


def top_nodes(netlist):
    """Nodes of the elements outside subcircuits."""
    nodes, depth = set(), 0
    for line in netlist.splitlines():
        words = line.split()
        if not words or words[0].startswith(("*", "+")):
            continue
        first = words[0].lower()
        if first == ".subckt":
            depth += 1
        elif first == ".ends":
            depth -= 1
        elif depth == 0 and first[0] in NODE_COUNTS:
            nodes.update(words[1:1 + NODE_COUNTS[first[0]]])
        elif depth == 0 and first[0] == "x":
            named = [i for i, word in enumerate(words) if "=" in word]
            end = (named[0] if named else len(words)) - 1
            nodes.update(words[1:end])
    return {node.lower() for node in nodes} - {"0"}


def control_names(text):
    names = set(re.findall(r"^\.csparam\s+(\w+)\s*=", text, re.M | re.I))
    for verb in ("let", "set", "foreach", "meas tran"):
        names.update(re.findall(rf"^\s*{verb}\s+(\w+)", text, re.M | re.I))
    return {name.lower() for name in names}


def clashes(text):
    """Top-level nodes that share a name with a control vector, variable or function."""
    lower = text.lower()
    if lower.count(".control") != 1 or lower.count(".endc") != 1:
        raise StudyError("the deck must hold one .control section")
    start, end = lower.index(".control"), lower.index(".endc")
    netlist = text[:start] + text[end:]
    return sorted(top_nodes(netlist) & (control_names(text) | NGSPICE_NAMES))

#=== Decks =====================================================================

def corner_deck(text, corner):
    return stack_study.corner_deck(text, corner, CORNERS)


def run_name(cell, corner, index, rate):
    return f"{cell}_{corner}_{index}_{rate:g}"


def runs():
    """Every run: (folder, cell, corner, case index, rate)."""
    listed = []
    for corner in CORNERS:
        for cell, spec in CELLS.items():
            for index in range(len(spec["cases"])):
                for rate in spec["rates"]:
                    listed.append((run_name(cell, corner, index, rate), cell, corner, index, rate))
    return listed


def stop_time(cell, rate):
    if cell == "mux":
        return (LEAD_BITS + PRBS_LENGTH + 2) / (rate * 1e9)
    stop = (SKIP + PERIODS + 0.1) / (rate * 1e9)
    # the input charge is read up to 4.5 ns in the measured run
    return max(stop, 5e-9) if rate == CELLS[cell]["measured"] else stop


def deck_text(cell, corner, index, rate):
    spec = CELLS[cell]
    case = spec["cases"][index]
    with open(os.path.join(HERE, spec["deck"])) as handle:
        text = corner_deck(handle.read(), corner)
    values = " ".join(f"{field}={case[field]}" for field in spec["fields"])
    replace = stack_study.replace_line
    text = replace(text, ".param tail=", f".param tail={TAIL} {values} load={case['load']}")
    measure = 1 if rate == spec["measured"] else 0
    stop = stop_time(cell, rate)
    text = replace(text, ".param vih=", f".param vih={HIGH_DROP} vil={LOW_DROP} "
                                        f"edge={EDGE * 1e12:g}p wire={WIRE * 1e15:g}f "
                                        f"link={LINK * 1e15:g}f")
    frequency = {"divider": f" fclk={rate}g", "mux": "", "xor": f" ftoggle={rate}g"}[cell]
    text = replace(text, ".param measure=", f".param measure={measure}{frequency} stop={stop:.6g}")
    sources = None
    if cell == "mux":
        sources, _ = mux_sources(CORNERS[corner]["vdd"], rate)
    with open(os.path.join(HERE, "second_unit.inc")) as handle:
        unit = handle.read()
    found = clashes(text + unit + (sources or ""))
    if found:
        raise StudyError(f"{spec['deck']}: nodes named like control names: {', '.join(found)}")
    return text, sources


def decks(work):
    listed = []
    for name, cell, corner, index, rate in runs():
        text, sources = deck_text(cell, corner, index, rate)
        folder = os.path.join(work, name)
        os.makedirs(folder)
        deck = CELLS[cell]["deck"]
        with open(os.path.join(folder, deck), "w") as handle:
            handle.write(text)
        if sources:
            with open(os.path.join(folder, "mux_sources.inc"), "w") as handle:
                handle.write(sources)
        shutil.copy(os.path.join(HERE, "second_unit.inc"), folder)
        shutil.copy(os.path.join(work, ".spiceinit"), folder)
        listed.append(f"{name} {deck}")
    # the longest runs first, so three workers finish together
    listed.sort(key=lambda line: (not line.startswith("mux"), line))
    with open(os.path.join(work, "cases.txt"), "w") as handle:
        handle.write("\n".join(listed) + "\n")

#=== Figures ===================================================================

def figures(path, names):
    """Each figure printed once, as a finite number, or the study stops."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle]
    except OSError as problem:
        raise StudyError(f"cannot read {path}: {problem}") from None
    found = {}
    for figure in names:
        hits = [line for line in lines if len(line) >= 3 and line[0] == figure and line[1] == "="]
        if len(hits) != 1:
            raise StudyError(f"figure {figure} printed {len(hits)} times in {path}")
        try:
            value = float(hits[0][2])
        except ValueError:
            raise StudyError(f"figure {figure} is no number in {path}: {hits[0][2]}") from None
        if not math.isfinite(value):
            raise StudyError(f"figure {figure} is not finite in {path}")
        found[figure] = value
    return found


def levels(vdd, pairs, expected):
    """Worst levels over the vectors; pairs hold (true, complement), expected the true side."""
    if not pairs or len(pairs) != len(expected):
        raise StudyError("levels need one expected value a vector")
    return stack_study.levels(vdd, pairs, expected)


def closed(found):
    return (found["wrong"] == 0 and found["voh"] <= MAX_HIGH and found["vol"] >= MIN_LOW
            and found["swing"] >= MIN_SWING and found["swing_max"] <= MAX_SWING)


def headroom(vectors, groups, tail="xt"):
    """Least Vds - Vdsat of each group's on device over the vectors in which its
    branch carries at least ACTIVE of the tail current. vectors hold, for each
    device, (Vds - Vdsat, drain current)."""
    worst = {}
    for group, parts in groups.items():
        rooms = []
        for devices in vectors:
            reference = devices[tail][1]
            room, current = max((devices[part] for part in parts), key=lambda pair: pair[1])
            if current >= ACTIVE * reference:
                rooms.append(room)
        if not rooms:
            raise StudyError(f"the {group} devices carry the tail current in no vector")
        worst[group] = min(rooms)
    return worst


def capacitance(rise, fall):
    """Input charge over one edge, the larger of the two, over the input swing."""
    return max(abs(rise), abs(fall)) / DRIVE


def highest(passes):
    """Highest rate that passes, or None."""
    passing = [rate for rate, good in passes.items() if good]
    return max(passing) if passing else None

#=== Speed =====================================================================

def read_waves(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as problem:
        raise StudyError(f"cannot read {path}: {problem}") from None
    return Waves(text)


def toggle_judge(waves, out, out_n, period, per_period):
    """Opening after SKIP periods, crossing count and verdict of an output that
    should cross per_period times a period."""
    start, stop = SKIP * period, (SKIP + PERIODS) * period
    try:
        worst, crossings = opening(waves, out, out_n, start, stop)
    except NoBits:
        return 0.0, 0, False
    expected = per_period * PERIODS
    return worst, crossings, abs(crossings - expected) <= 1 and worst >= MIN_OPENING


def mux_judge(waves, rate):
    """Opening, bit errors and verdict of the PRBS7 output zm, znm."""
    bit = 1 / (rate * 1e9)
    bits = pattern()
    first, last = LEAD_BITS, LEAD_BITS + PRBS_LENGTH
    if waves.time[-1] < (last + 1.5) * bit * (1 - 1e-6):
        raise StudyError(f"the mux waveform ends at {waves.time[-1] * 1e9:.3f} ns")
    diff = [a - b for a, b in zip(waves["v(zm)"], waves["v(znm)"])]
    times = waves.time
    crossings = [times[i - 1] + diff[i - 1] / (diff[i - 1] - diff[i]) * (times[i] - times[i - 1])
                 for i in range(1, len(diff)) if diff[i - 1] * diff[i] < 0]
    # output delay as the mean phase of the crossings within a bit
    late = [t for t in crossings if t > first * bit]
    delay = 0.0
    if late:
        angle = math.atan2(sum(math.sin(2 * math.pi * t / bit) for t in late),
                           sum(math.cos(2 * math.pi * t / bit) for t in late))
        delay = (angle / (2 * math.pi) % 1) * bit
    errors = 0
    for i in range(first, last):
        centre = (i + 0.5) * bit + delay
        level = waves.at("v(zm)", centre) - waves.at("v(znm)", centre)
        errors += (level > 0) != bool(bits[i])
    expected = sum(bits[i] != bits[i - 1] for i in range(first, last + 1))
    try:
        worst, count = opening(waves, "zm", "znm", (first - 0.5) * bit + delay,
                               (last + 0.5) * bit + delay)
    except NoBits:
        worst, count = 0.0, 0
    return worst, errors, errors == 0 and abs(count - expected) <= 1 and worst >= MIN_OPENING

#=== Cell figures ==============================================================

DIVIDER_GROUPS = {"tail": ["xt"], "clock": ["xg", "xgn"], "data": ["xd", "xdn"],
                  "hold": ["xh", "xhn"]}
MUX_GROUPS     = {"tail": ["xt"], "select": ["xs", "xsn"],
                  "data": ["xd1", "xd1n", "xd0", "xd0n"]}
XOR_GROUPS     = {"tail": ["xt"], "lower": ["xb", "xbn"],
                  "upper": ["xa1", "xa1n", "xa0", "xa0n"]}


def static(path, vdd, prefix, count, outputs, groups, expected):
    """Levels at the weakest drive (the first half of the vectors), widest swing,
    supply and headroom over all of them."""
    true, false = outputs
    parts = [part for members in groups.values() for part in members]
    names = []
    for n in range(count):
        names += [f"{prefix}{n}_{true}", f"{prefix}{n}_{false}", f"{prefix}{n}_supply"]
        names += [f"{prefix}{n}_{part}_{kind}" for part in parts for kind in ("room", "current")]
    got = figures(path, names)
    pairs = [(got[f"{prefix}{n}_{true}"], got[f"{prefix}{n}_{false}"]) for n in range(count)]
    half = count // 2
    found = levels(vdd, pairs[:half], expected)
    full = levels(vdd, pairs[half:], expected)
    found["swing_max"] = max(found["swing_max"], full["swing_max"])
    found["wrong"] += full["wrong"]
    found["supply"] = max(got[f"{prefix}{n}_supply"] for n in range(count))
    vectors = [{part: (got[f"{prefix}{n}_{part}_room"], got[f"{prefix}{n}_{part}_current"])
                for part in parts} for n in range(count)]
    found["room"] = headroom(vectors, groups)
    found["pairs"] = pairs
    return found


def charges(path, pins):
    names = [f"{pin}_charge_{edge}" for pin in pins for edge in ("rise", "fall")]
    got = figures(path, names)
    return {pin: capacitance(got[f"{pin}_charge_rise"], got[f"{pin}_charge_fall"]) for pin in pins}


def log_path(work, cell, corner, index, rate):
    return os.path.join(work, run_name(cell, corner, index, rate),
                        CELLS[cell]["deck"].replace(".sp", ".log"))


def wave_path(work, cell, corner, index, rate):
    return os.path.join(work, run_name(cell, corner, index, rate), "wave.txt")


def divider_figures(work, corner, index):
    vdd = CORNERS[corner]["vdd"]
    path = log_path(work, "divider", corner, index, 1.28)
    found = static(path, vdd, "state", 8, ("q", "qn"), DIVIDER_GROUPS, [0, 1, 1, 0])
    found["cap"] = charges(path, "dg")
    found["speed"] = {}
    for clock in CLOCKS:
        waves = read_waves(wave_path(work, "divider", corner, index, clock))
        found["speed"][clock] = toggle_judge(waves, "q", "qn", 1 / (clock * 1e9), 1)
    found["highest"] = highest({clock: found["speed"][clock][2] for clock in CLOCKS})
    return found


def mux_figures(work, corner, index):
    vdd = CORNERS[corner]["vdd"]
    path = log_path(work, "mux", corner, index, 2.56)
    expected = [((n >> 1) & 1) if (n >> 2) & 1 else (n & 1) for n in range(8)]
    found = static(path, vdd, "vector", 16, ("z", "zn"), MUX_GROUPS, expected)
    weak = found["pairs"][:8]
    found["voh_d0"] = levels(vdd, weak[:4], expected[:4])["voh"]
    found["voh_d1"] = levels(vdd, weak[4:], expected[4:])["voh"]
    found["cap"] = charges(path, "ds")
    found["speed"] = {}
    for rate in BIT_RATES:
        waves = read_waves(wave_path(work, "mux", corner, index, rate))
        found["speed"][rate] = mux_judge(waves, rate)
    found["highest"] = highest({rate: found["speed"][rate][2] for rate in BIT_RATES})
    return found


def xor_figures(work, corner, index):
    vdd = CORNERS[corner]["vdd"]
    path = log_path(work, "xor", corner, index, 1.28)
    expected = [(n & 1) ^ (n >> 1) for n in range(4)]
    found = static(path, vdd, "vector", 8, ("z", "zn"), XOR_GROUPS, expected)
    found["cap"] = charges(path, "ab")
    found["speed"] = {}
    for frequency in TOGGLES:
        waves = read_waves(wave_path(work, "xor", corner, index, frequency))
        period = 1 / (frequency * 1e9)
        found["speed"][frequency] = {pin: toggle_judge(waves, f"z{pin}", f"zn{pin}", period, 2)
                                     for pin in "ab"}
    return found

#=== Tables ====================================================================

def levels_text(cell, case, corner, found):
    return (f"{label(cell, case):<14}{corner:<4}{slices(cell, case):>5d}"
            f"{found['supply'] * 1e6:7.1f}{found['voh'] * 1e3:6.1f}{found['vol'] * 1e3:7.1f}{found['swing'] * 1e3:7.1f}"
            f"{found['swing_max'] * 1e3:6.0f}{'yes' if closed(found) else 'no':>5}")


def rooms_text(found, groups):
    return "".join(f"{found['room'][group] * 1e3:7.0f}" for group in groups)


def opening_text(judged):
    worst, _, passes = judged
    return f"{worst * 1e3:7.1f}{'' if passes else '*'}"


def rate_text(rate):
    return f"{rate:7.2f}" if rate is not None else f"{'none':>7}"


HEADER = (f"{'case':<14}{'cnr':<4}{'slc':>5}{'I_uA':>7}{'VOH':>6}{'VOL':>7}{'swing':>7}"
          f"{'max':>6}{'cls':>5}")


def table(work):
    print("Stacked cells at 0.40 VDD through an ideal x1 replica loop, pre-layout with")
    print("the extracted buffer's diffusion per 0.70 um finger, 2 fF on each output and")
    print("5 fF on every net between cells. Inputs at VDD - 40 mV and VDD - 350 mV with")
    print("30 ps edges. Levels in mV below VDD at the weakest drive, max the widest swing")
    print("at either drive, room the least Vds - Vdsat of the on device in mV over the")
    print("weakest and the full drive. C in fF as charge over one edge over 310 mV.")
    print("Openings in mV, * where the run fails (opening under 250 mV, wrong count or")
    print("bit errors). Slices are an estimate (one a finger, two a load head).")

    dividers = {(index, corner): divider_figures(work, corner, index)
                for index in range(len(DIVIDERS)) for corner in CORNERS}
    muxes = {(index, corner): mux_figures(work, corner, index)
             for index in range(len(MUXES)) for corner in CORNERS}
    xors = {(index, corner): xor_figures(work, corner, index)
            for index in range(len(XORS)) for corner in CORNERS}

    print("\n1. Divider of two latches, case clock/data/hold fingers, tail of 4")
    print(HEADER + f"{'tail':>7}{'clock':>7}{'data':>7}{'hold':>7}{'CD':>6}{'CG':>6}"
          f"{'o1.28':>8}{'o2.56':>8}{'f_GHz':>7}")
    for (index, corner), found in dividers.items():
        case = DIVIDERS[index]
        print(levels_text("divider", case, corner, found) + rooms_text(found, DIVIDER_GROUPS)
              + f"{found['cap']['d'] * 1e15:6.1f}{found['cap']['g'] * 1e15:6.1f}"
              + opening_text(found["speed"][1.28]).ljust(8)
              + opening_text(found["speed"][2.56]).ljust(8) + rate_text(found["highest"]))

    print("\n   Divider Q opening (mV) at each clock (GHz)")
    print(f"{'case':<14}{'cnr':<4}" + "".join(f"{clock:>8.2f}" for clock in sorted(CLOCKS)))
    for (index, corner), found in dividers.items():
        print(f"{label('divider', DIVIDERS[index]):<14}{corner:<4}"
              + "".join(opening_text(found["speed"][clock]).ljust(8) for clock in sorted(CLOCKS)))

    print("\n2. mux2, case select/data fingers, VOH with D0 and with D1 selected,")
    print("   PRBS7 opening and bit errors, highest passing rate (Gb/s)")
    print(HEADER + f"{'VOH0':>6}{'VOH1':>6}{'tail':>7}{'sel':>7}{'data':>7}{'CD':>6}{'CS':>6}"
          f"{'o2.56':>8}{'err':>4}{'o5.12':>8}{'err':>4}{'Gb/s':>7}")
    for (index, corner), found in muxes.items():
        text = (levels_text("mux", MUXES[index], corner, found)
                + f"{found['voh_d0'] * 1e3:6.1f}{found['voh_d1'] * 1e3:6.1f}"
                + rooms_text(found, MUX_GROUPS)
                + f"{found['cap']['d'] * 1e15:6.1f}{found['cap']['s'] * 1e15:6.1f}")
        for rate in (2.56, 5.12):
            text += opening_text(found["speed"][rate]).ljust(8) + f"{found['speed'][rate][1]:4d}"
        print(text + rate_text(found["highest"]))

    print("\n   mux2 PRBS7 opening (mV) at each rate (Gb/s)")
    print(f"{'case':<14}{'cnr':<4}" + "".join(f"{rate:>8.2f}" for rate in BIT_RATES))
    for (index, corner), found in muxes.items():
        print(f"{label('mux', MUXES[index]):<14}{corner:<4}"
              + "".join(opening_text(found["speed"][rate]).ljust(8) for rate in BIT_RATES))

    print("\n3. xor2, case lower/upper fingers, opening of Z toggling A and B")
    print(HEADER + f"{'tail':>7}{'lower':>7}{'upper':>7}{'CA':>6}{'CB':>6}"
          f"{'A1.28':>8}{'B1.28':>8}{'A0.64':>8}{'B0.64':>8}")
    for (index, corner), found in xors.items():
        text = (levels_text("xor", XORS[index], corner, found) + rooms_text(found, XOR_GROUPS)
                + f"{found['cap']['a'] * 1e15:6.1f}{found['cap']['b'] * 1e15:6.1f}")
        for frequency in TOGGLES:
            for pin in "ab":
                text += opening_text(found["speed"][frequency][pin]).ljust(8)
        print(text)


if __name__ == "__main__":
    commands = {"decks": decks, "table": table}
    if len(sys.argv) != 3 or sys.argv[1] not in commands:
        raise SystemExit("usage: second_stack.py decks|table WORK")
    try:
        commands[sys.argv[1]](sys.argv[2])
    except (StudyError, CharacteriseError) as problem:
        raise SystemExit(f"second_stack: {problem}")
