#-------------------------------------------------------------------------------
# stack_study.py      stacked-cell sizing cases and their table
#-------------------------------------------------------------------------------

import math
import os
import re
import shutil
import sys

from ignis_cml.characterise.cells import NoBits, opening
from ignis_cml.characterise.waveform import Waves

HERE = os.path.dirname(os.path.abspath(__file__))

#=== Conditions ================================================================

CORNERS = {
    "tt": {"vdd": 1.2,  "mos": "mos_tt", "res": "res_typ", "cap": "cap_typ", "temp": 25},
    "ss": {"vdd": 1.08, "mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs", "temp": 125},
}

MIN_SWING   = 0.250
MAX_SWING   = 0.400
MAX_HIGH    = 0.040                   # VDD - V_OH
MIN_LOW     = 0.250                   # VDD - V_OL
DRIVE       = 0.210                   # input swing, VDD - 40 mV to VDD - 250 mV

SLICE       = 0.48
Z_WIRE      = 2.0e-15                 # extracted cml_buf_x1, Z against other nets
BUFFER      = 22                      # slices of cml_buf_x1
HEAD        = 2                       # slices of one load head
LOAD_SLICES = 14                      # one x1 load body with its heads

CLOCKS      = [0.5 + 0.25 * i for i in range(15)] + [1.28, 2.56]   # GHz
FLOOR_CLOCK = 1.28
PERIODS     = 16                      # judged clock periods after the first two
SKIP        = 2

BIT_RATES   = [2.56, 5.12]            # Gb/s
PRBS_LENGTH = 127
LEAD_BITS   = 4                       # two select periods left out
EDGE        = 30e-12

#=== Candidates ================================================================
# Finger counts are per device at 0.70 um. Topology 1 is the three-level stack,
# topology 2 puts NMOS source followers in front of the lower pair.

def candidate(topology, k, lower, upper, holds, follower=0, source=0, load=1.0):
    return {"topology": topology, "k": k, "tail": 2 * k, "lower": lower, "upper": upper,
            "load": load, "holds": holds, "follower": follower, "source": source}

# The last three keep the stack with narrower upper pairs, and the longer loads
# raise the swing of the cell over the replica's 0.28 VDD.
CANDIDATES = [
    candidate(1, 1, lower=24, upper=46, holds=(24, 46)),
    candidate(1, 2, lower=48, upper=92, holds=(48, 92)),
    candidate(2, 1, lower=8,  upper=8,  holds=(8, 16),  follower=4, source=1),
    candidate(2, 2, lower=16, upper=16, holds=(16, 32), follower=8, source=2),
    candidate(1, 1, lower=24, upper=24, holds=(24,)),
    candidate(1, 1, lower=24, upper=16, holds=(16,),    load=1.08),
    candidate(1, 1, lower=24, upper=8,  holds=(12, 16), load=1.10),
]


def label(case, hold=None):
    text = f"T{case['topology']} k={case['k']}"
    if case["load"] != 1.0 or case["upper"] < 46 * case["k"] and case["topology"] == 1:
        text += f" {case['lower']}/{case['upper']} x{case['load']:g}"
    return text if hold is None else f"{text} h={hold}"


def fingers(case, cell, hold=0):
    count = case["tail"] + 2 * case["lower"]
    count += {"and2": 2, "mux": 4, "latch": 2}[cell] * case["upper"]
    if cell == "latch":
        count += 2 * hold
    if case["topology"] == 2:
        count += 2 * case["follower"] + 2 * case["source"]
    return count


def slices(case, cell, hold=0):
    """Estimate: one slice a finger, two a load head, and the load bodies' length."""
    k = case["k"]
    return max(fingers(case, cell, hold) + 2 * HEAD * k, LOAD_SLICES * k)


def wire(case, cell, hold=0):
    return Z_WIRE * max(1.0, slices(case, cell, hold) / BUFFER)

#=== PRBS7 select and data sources =============================================

def prbs7():
    state = [1] * 7
    bits = []
    for _ in range(PRBS_LENGTH):
        bit = state[6] ^ state[5]
        bits.append(state[6])
        state = [bit] + state[:6]
    return bits


def pattern():
    bits = prbs7()
    total = LEAD_BITS + PRBS_LENGTH + 2
    return [bits[i % PRBS_LENGTH] for i in range(total)]


def pwl(levels, times):
    points = [(0.0, levels[0])]
    for time, before, after in zip(times, levels, levels[1:]):
        if before != after:
            points += [(time, before), (time + EDGE, after)]
    return "pwl(" + " ".join(f"{t:.9g} {v:.6g}" for t, v in points) + ")"


def mux_sources(vdd, rate, drops=(0.04, 0.25)):
    """S low for even bits and high for odd bits; each data input changes mid-way
    through the other input's bit, so it is steady while it is selected."""
    bit = 1 / (rate * 1e9)
    high, low = vdd - drops[0], vdd - drops[1]
    level = lambda value: high if value else low
    bits = pattern()
    even, odd = bits[0::2], bits[1::2]
    lines = []
    count = len(bits) // 2
    select = [i % 2 for i in range(len(bits))]
    select_times = [(i + 1) * bit for i in range(len(bits) - 1)]
    even_times = [(2 * j + 1.5) * bit for j in range(count)]
    odd_times = [(2 * j + 2.5) * bit for j in range(count)]
    for name, values, times in (("s", select, select_times), ("d0", even, even_times),
                                ("d1", odd, odd_times)):
        true = [level(v) for v in values]
        false = [level(1 - v) for v in values]
        lines.append(f"v{name} {name} 0 {pwl(true, times)}")
        lines.append(f"v{name}n {name}n 0 {pwl(false, times)}")
    return "\n".join(lines) + "\n", len(bits) * bit

#=== Decks =====================================================================

def corner_deck(text, corner, corners=CORNERS):
    values = corners[corner]
    swaps = [(".param vdd=1.2", f".param vdd={values['vdd']}"),
             (".lib cornerMOSlv.lib mos_tt", f".lib cornerMOSlv.lib {values['mos']}"),
             (".lib cornerRES.lib res_typ", f".lib cornerRES.lib {values['res']}"),
             (".lib cornerCAP.lib cap_typ", f".lib cornerCAP.lib {values['cap']}"),
             (".temp 25", f".temp {values['temp']}")]
    for old, new in swaps:
        text = replace_line(text, old, new)
    return text


def replace_line(text, start, new):
    lines = text.split("\n")
    hits = [i for i, line in enumerate(lines)
            if line == start or line.startswith(start + ("" if start.endswith("=") else " "))]
    if len(hits) != 1:
        raise SystemExit(f"stack_study: deck line '{start}' found {len(hits)} times")
    lines[hits[0]] = new
    return "\n".join(lines)


def case_line(case, cell, hold=0):
    names = ["topology", "k", "tail", "lower", "upper", "load"]
    line = ".param " + " ".join(f"{name}={case[name]}" for name in names)
    if cell == "latch":
        line += f" hold={hold}"
    line += f" follower={max(case['follower'], 1)} source={max(case['source'], 1)}"
    return line + f" wire={wire(case, cell, hold) * 1e15:.3f}f"


def write_case(work, name, deck, corner, case, cell, hold=0, extra=None, sources=None):
    folder = os.path.join(work, name)
    os.makedirs(folder)
    with open(os.path.join(HERE, deck)) as handle:
        text = corner_deck(handle.read(), corner)
    text = replace_line(text, ".param topology=", case_line(case, cell, hold))
    if extra:
        text = replace_line(text, ".param measure=", extra)
    with open(os.path.join(folder, deck), "w") as handle:
        handle.write(text)
    if sources:
        with open(os.path.join(folder, "mux_sources.inc"), "w") as handle:
            handle.write(sources)
    for file in (".spiceinit", "cml_buf_x1_extracted.spice"):
        shutil.copy(os.path.join(work, file), folder)
    return f"{name} {deck}"


def case_names():
    """Every run: (folder, cell, corner, candidate index, hold, rate)."""
    runs = []
    for corner in ("ss", "tt"):
        for index, case in enumerate(CANDIDATES):
            runs.append((f"and2_{corner}_{index}", "and2", corner, index, 0, 0))
            for rate in BIT_RATES:
                runs.append((f"mux_{corner}_{index}_{rate}", "mux", corner, index, 0, rate))
            for hold in case["holds"]:
                for clock in CLOCKS:
                    runs.append((f"divider_{corner}_{index}_{hold}_{clock}", "latch", corner,
                                 index, hold, clock))
    return runs


def decks(work):
    listed = []
    for name, cell, corner, index, hold, rate in case_names():
        case = CANDIDATES[index]
        vdd = CORNERS[corner]["vdd"]
        if cell == "and2":
            listed.append(write_case(work, name, "stack_and2.sp", corner, case, cell))
        elif cell == "mux":
            sources, stop = mux_sources(vdd, rate)
            measure = 1 if rate == BIT_RATES[0] else 0
            extra = f".param measure={measure} stop={stop:.6g}"
            listed.append(write_case(work, name, "stack_mux.sp", corner, case, cell,
                                     extra=extra, sources=sources))
        else:
            stop = (SKIP + PERIODS + 0.1) / (rate * 1e9)
            measure = 1 if rate == FLOOR_CLOCK else 0
            extra = f".param measure={measure} fclk={rate}g stop={stop:.6g}"
            listed.append(write_case(work, name, "stack_divider.sp", corner, case, cell,
                                     hold, extra=extra))
    # the slowest runs first, so three workers finish together
    listed.sort(key=lambda line: (not line.startswith("mux"), line))
    with open(os.path.join(work, "cases.txt"), "w") as handle:
        handle.write("\n".join(listed) + "\n")

#=== Figures ===================================================================

def figures(work, name, deck, names):
    """Each figure once, as a number, or the study stops."""
    path = os.path.join(work, name, deck.replace(".sp", ".log"))
    with open(path) as handle:
        lines = [line.split() for line in handle]
    found = {}
    for figure in names:
        hits = [line for line in lines if len(line) >= 3 and line[0] == figure and line[1] == "="]
        if len(hits) != 1:
            raise SystemExit(f"stack_study: figure {figure} printed {len(hits)} times in {name}")
        try:
            value = float(hits[0][2])
        except ValueError:
            raise SystemExit(f"stack_study: figure {figure} is no number in {name}: {hits[0][2]}")
        if not math.isfinite(value):
            raise SystemExit(f"stack_study: figure {figure} is not finite in {name}")
        found[figure] = value
    return found


def waves(work, name):
    with open(os.path.join(work, name, "wave.txt")) as handle:
        return Waves(handle.read())


def levels(vdd, pairs, expected):
    """Worst levels over the vectors; pairs hold (true, complement), expected the true side."""
    highs, lows, swings, wrong = [], [], [], 0
    for (true, false), value in zip(pairs, expected):
        high, low = max(true, false), min(true, false)
        highs.append(vdd - high)
        lows.append(vdd - low)
        swings.append(high - low)
        if (true > false) != bool(value):
            wrong += 1
    return {"voh": max(highs), "vol": min(lows), "swing": min(swings),
            "swing_max": max(swings), "wrong": wrong}


def closed(found):
    return (found["wrong"] == 0 and found["voh"] <= MAX_HIGH and found["vol"] >= MIN_LOW
            and MIN_SWING <= found["swing"] and found["swing_max"] <= MAX_SWING)


def cell_levels(work, name, deck, vdd, prefix, count, true, false, expected):
    names = []
    for n in range(count):
        names += [f"{prefix}{n}_{true}", f"{prefix}{n}_{false}", f"{prefix}{n}_supply"]
    got = figures(work, name, deck, names)
    pairs = [(got[f"{prefix}{n}_{true}"], got[f"{prefix}{n}_{false}"]) for n in range(count)]
    found = levels(vdd, pairs, expected)
    found["supply"] = max(got[f"{prefix}{n}_supply"] for n in range(count))
    return found

#=== Speed =====================================================================

def divider_pass(work, name, rate):
    """Opening of Q and whether it toggles once a clock period."""
    period = 1 / (rate * 1e9)
    got = waves(work, name)
    try:
        worst, crossings = opening(got, "q", "qn", SKIP * period, got.time[-1])
    except NoBits:
        return 0.0, 0, False
    return worst, crossings, abs(crossings - PERIODS) <= 1 and worst >= MIN_SWING


def mux_judge(work, name, rate):
    """Opening, crossing count and bit errors of the PRBS7 output."""
    bit = 1 / (rate * 1e9)
    bits = pattern()
    got = waves(work, name)
    diff = [a - b for a, b in zip(got["v(zm)"], got["v(znm)"])]
    crossings = [got.time[i - 1] + diff[i - 1] / (diff[i - 1] - diff[i]) * (got.time[i] - got.time[i - 1])
                 for i in range(1, len(diff)) if diff[i - 1] * diff[i] < 0]
    # output delay as the mean phase of the crossings within a bit
    late = [t for t in crossings if t > LEAD_BITS * bit]
    if late:
        angle = math.atan2(sum(math.sin(2 * math.pi * t / bit) for t in late),
                           sum(math.cos(2 * math.pi * t / bit) for t in late))
        delay = (angle / (2 * math.pi) % 1) * bit
    else:
        delay = 0.0
    first, last = LEAD_BITS, LEAD_BITS + PRBS_LENGTH
    errors = 0
    for i in range(first, last):
        centre = (i + 0.5) * bit + delay
        level = got.at("v(zm)", centre) - got.at("v(znm)", centre)
        errors += (level > 0) != bool(bits[i])
    start, stop = (first - 0.5) * bit + delay, (last + 0.5) * bit + delay
    expected = sum(bits[i] != bits[i - 1] for i in range(first, last + 1))
    try:
        worst, count = opening(got, "zm", "znm", start, stop)
    except NoBits:
        worst, count = 0.0, 0
    passes = errors == 0 and abs(count - expected) <= 1 and worst >= MIN_SWING
    return worst, errors, passes

#=== Table =====================================================================

def table(work):
    print("Stacked cells through an ideal replica loop, pre-layout with the extracted")
    print("buffer's diffusion per finger and scaled wiring, inputs at VDD - 40 mV and")
    print("VDD - 250 mV with 30 ps edges. tt: mos_tt, res_typ, cap_typ, 25 C, 1.20 V.")
    print("ss: mos_ss, res_wcs, cap_wcs, 125 C, 1.08 V. Levels in mV below VDD, worst")
    print("over every input vector. Slices are an estimate (one a 0.70 um finger, two a")
    print("load head). Delay into one like load and 5 fF, capacitance as charge over 210 mV.")
    title = (f"{'cell':<6}{'case':<13}{'corner':<7}{'slices':>7}{'I_uA':>8}{'VOH':>7}{'VOL':>7}"
             f"{'swing':>7}{'max':>6}{'closed':>7}")

    print("\n1. and2 (Z = A & B), delay and capacitance of A and B")
    print(title + f"{'tA_ps':>7}{'tB_ps':>7}{'CA_fF':>7}{'CB_fF':>7}")
    for corner in ("tt", "ss"):
        vdd = CORNERS[corner]["vdd"]
        for index, case in enumerate(CANDIDATES):
            name = f"and2_{corner}_{index}"
            found = cell_levels(work, name, "stack_and2.sp", vdd, "vector", 4, "z", "zn",
                                [n == 3 for n in range(4)])
            speed = figures(work, name, "stack_and2.sp", ["a_delay", "b_delay", "a_cap", "b_cap"])
            print(row("and2", label(case), corner, slices(case, "and2"), found)
                  + f"{speed['a_delay'] * 1e12:7.1f}{speed['b_delay'] * 1e12:7.1f}"
                  + f"{speed['a_cap'] * 1e15:7.1f}{speed['b_cap'] * 1e15:7.1f}")

    print("\n2. mux2 (Z = S ? D1 : D0), PRBS7 opening in mV and bit errors at 2.56 and 5.12 Gb/s")
    print(title + f"{'tD_ps':>7}{'tS_ps':>7}{'CD_fF':>7}{'CS_fF':>7}"
          f"{'o2.56':>7}{'err':>5}{'o5.12':>7}{'err':>5}")
    for corner in ("tt", "ss"):
        vdd = CORNERS[corner]["vdd"]
        for index, case in enumerate(CANDIDATES):
            name = f"mux_{corner}_{index}_{BIT_RATES[0]}"
            expected = [((n >> 1) & 1) if (n >> 2) & 1 else (n & 1) for n in range(8)]
            found = cell_levels(work, name, "stack_mux.sp", vdd, "vector", 8, "z", "zn", expected)
            speed = figures(work, name, "stack_mux.sp", ["d_delay", "s_delay", "d_cap", "s_cap"])
            text = (row("mux", label(case), corner, slices(case, "mux"), found)
                    + f"{speed['d_delay'] * 1e12:7.1f}{speed['s_delay'] * 1e12:7.1f}"
                    + f"{speed['d_cap'] * 1e15:7.1f}{speed['s_cap'] * 1e15:7.1f}")
            for rate in BIT_RATES:
                worst, errors, _ = mux_judge(work, f"mux_{corner}_{index}_{rate}", rate)
                text += f"{worst * 1e3:7.1f}{errors:5d}"
            print(text)

    print("\n3. Divider of two latches (h: hold pair fingers), latch levels open and holding,")
    print("   D delay and capacitance of D and G, highest passing clock and Q opening in mV")
    print(title + f"{'tD_ps':>7}{'CD_fF':>7}{'CG_fF':>7}{'f_GHz':>7}{'o1.28':>7}{'o2.56':>7}")
    for corner in ("tt", "ss"):
        vdd = CORNERS[corner]["vdd"]
        for index, case in enumerate(CANDIDATES):
            for hold in case["holds"]:
                base = f"divider_{corner}_{index}_{hold}"
                name = f"{base}_{FLOOR_CLOCK}"
                found = cell_levels(work, name, "stack_divider.sp", vdd, "state", 4, "q", "qn",
                                    [0, 1, 1, 0])
                speed = figures(work, name, "stack_divider.sp", ["d_delay", "d_cap", "g_cap"])
                passing = [clock for clock in CLOCKS[:15] if divider_pass(work, f"{base}_{clock}", clock)[2]]
                highest = f"{max(passing):7.2f}" if passing else f"{'none':>7}"
                text = (row("latch", label(case, hold), corner, slices(case, "latch", hold), found)
                        + f"{speed['d_delay'] * 1e12:7.1f}{speed['d_cap'] * 1e15:7.1f}"
                        + f"{speed['g_cap'] * 1e15:7.1f}{highest}")
                for clock in (1.28, 2.56):
                    worst, _, passes = divider_pass(work, f"{base}_{clock}", clock)
                    text += f"{worst * 1e3:6.1f}{'' if passes else '*'}"
                print(text)
    print("\n* the divider fails at that clock (opening under 250 mV or a wrong toggle count)")


def row(cell, name, corner, width, found):
    return (f"{cell:<6}{name:<13}{corner:<7}{width:7d}{found['supply'] * 1e6:8.1f}"
            f"{found['voh'] * 1e3:7.1f}{found['vol'] * 1e3:7.1f}{found['swing'] * 1e3:7.1f}"
            f"{found['swing_max'] * 1e3:6.0f}{'yes' if closed(found) else 'no':>7}")


if __name__ == "__main__":
    if len(sys.argv) != 3 or sys.argv[1] not in ("decks", "table"):
        raise SystemExit("usage: stack_study.py decks|table WORK")
    {"decks": decks, "table": table}[sys.argv[1]](sys.argv[2])
