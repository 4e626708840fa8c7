#-------------------------------------------------------------------------------
# set_point.py        buffer and bias at three set points, extracted
#-------------------------------------------------------------------------------

import argparse
import math
import re
import statistics
import subprocess
import sys
import threading
import time
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass
from pathlib import Path

from and2_tall import config_text
from ignis_cml import build as cell_build
from ignis_cml import compact, lef, stick
from ignis_cml.characterise import CharacteriseError, cells, chain, library
from ignis_cml.characterise.runner import Runner
from ignis_cml.characterise.waveform import Waves

ROOT   = Path(__file__).resolve().parents[2]


class StudyError(Exception):
    pass

#=== Conditions ================================================================

CORNERS = {
    "tt": library.Corner("tt", "tt", 1.20, 25,  "typ", "typ"),
    "ss": library.Corner("ss", "ss", 1.08, 125, "wcs", "wcs"),
    "ff": library.Corner("ff", "ff", 1.32, -40, "bcs", "bcs"),
}
MISMATCH_CORNERS = ("ss", "ff")

SET_POINTS   = (0.37, 0.40, 0.43)
DRAWN        = 0.40                 # set point of the committed cells
HIGH_DROP    = 0.040                # V below VDD, weakest legal high
LOW_DROP     = 0.350                # V below VDD at 0.40 VDD, scaled with the set point

LOAD         = 8.04                 # um, x1 load at 0.40 VDD
HEAD         = 140.6                # ohm, both rppd heads at tt, w = 0.5 um
SHEET        = 507.6                # ohm/um, rppd body at tt, w = 0.5 um
UPPER        = 10.00                # um, RTOP and RBOT_A
REFERENCE    = 20.90                # um, RNB_A + RNB_B + RNB_C

FINGER       = 0.70                 # um
PAIR_FINGERS = (3, 4, 5, 6)
STEER        = 0.85                 # least share of the replica swing at ss

#  tail      fingers  length (um)
TAILS = {
    "2.8/0.5": (4, 0.50),
    "2.8/1.0": (4, 1.00),
    "5.6/1.0": (8, 1.00),
}
NOMINAL_TAIL = "2.8/0.5"

RATES       = sorted({round(0.75 + 0.25 * i, 2) for i in range(14)} | {1.28, 2.56})  # GHz
MIN_OPENING = cells.MIN_SWING
EDGE        = 30e-12
WIRE        = 5e-15
CAP_RATE    = 0.75                  # GHz, run whose input charge is read

SAMPLES     = 200
COPIES      = 20                    # mismatch samples a deck, each its own bias and buffers

WORKERS     = 3
SLICE       = 480                   # nm

#=== Sizes =====================================================================


def resistance(length):
    """rppd of w = 0.5 um at tt, both heads included (ohm)."""
    return HEAD + SHEET * length


def load_length(set_point):
    """Load (um) that carries the tail unit of the 0.40 VDD load at set_point."""
    if not 0 < set_point < 1:
        raise StudyError(f"set point {set_point} is outside 0 to 1")
    length = (resistance(LOAD) * set_point / DRAWN - HEAD) / SHEET
    return round(length, 2)


def divider_lengths(set_point):
    """RTOP and RBOT_A, RBOT_B with RNB_A, and RNB_B with RNB_C (um).

    RBOT_B takes an even count of 10 nm, so that RNB_B and RNB_C split the
    rest of the reference resistor on the 10 nm grid."""
    if not 0 < set_point < 0.5:
        raise StudyError(f"set point {set_point}: RTOP = RBOT_A holds only set points below 0.5")
    far = (resistance(UPPER) * (1 / set_point - 2) - HEAD) / SHEET
    far = round(far / 0.02) * 0.02
    if far <= 0.5:
        raise StudyError(f"set point {set_point}: RBOT_B of {far:.2f} um is too short")
    piece = (REFERENCE - far) / 2
    if piece <= 0.5:
        raise StudyError(f"set point {set_point}: RNB_B of {piece:.2f} um is too short")
    return UPPER, round(far, 2), round(piece, 2)


def divider_ratio(upper, near, far):
    return resistance(upper) / (resistance(upper) + resistance(near) + resistance(far))


def low_drop(set_point):
    return LOW_DROP * set_point / DRAWN


def levels(set_point):
    """Weakest legal (low, high) drops below VDD."""
    return low_drop(set_point), HIGH_DROP


@dataclass(frozen=True)
class Case:
    set_point: float
    fingers: int
    tail: str

    @property
    def tag(self):
        fingers, length = TAILS[self.tail]
        width = fingers * FINGER
        return (f"s{round(self.set_point * 100)}_p{self.fingers}_"
                f"w{round(width * 10)}l{round(length * 10):02d}")

    @property
    def buffer(self):
        return f"cml_buf_{self.tag}"

    @property
    def bias(self):
        return f"cml_bias_{self.tag}"

#=== Stick sources =============================================================


def replace_once(text, old, new):
    if text.count(old) != 1:
        raise StudyError(f"'{old}' appears {text.count(old)} times in the stick source")
    return text.replace(old, new)


def replace_strip(text, column, items):
    """The items of the strip that starts at column, replaced."""
    lines = text.split("\n")
    starts = [i for i, line in enumerate(lines) if re.match(rf"strip col={column}\b", line)]
    if len(starts) != 1:
        raise StudyError(f"strip col={column} appears {len(starts)} times in the stick source")
    start = starts[0]
    ends = [i for i in range(start + 1, len(lines)) if lines[i].strip() == "end"]
    if not ends:
        raise StudyError(f"strip col={column} has no end")
    return "\n".join(lines[:start + 1] + items + lines[ends[0]:])


def set_resistor(text, name, length=None, columns=None):
    lines = text.split("\n")
    hits = [i for i, line in enumerate(lines) if re.match(rf"resistor\s+{name}\s", line)]
    if len(hits) != 1:
        raise StudyError(f"resistor {name} appears {len(hits)} times in the stick source")
    line = lines[hits[0]]
    for key, value in (("l", length), ("cols", columns)):
        if value is None:
            continue
        line, count = re.subn(rf"\b{key}=\S+", f"{key}={value}", line)
        if count != 1:
            raise StudyError(f"resistor {name} has {count} {key}= options")
    lines[hits[0]] = line
    return "\n".join(lines)


def shift_columns(text, after, by):
    """Every strip and resistor column past after moved right by `by`."""
    if by <= 0:
        return text
    move = lambda value: str(int(value) + by if int(value) > after else int(value))
    text = re.sub(r"(?m)^(strip col=)(\d+)", lambda m: m[1] + move(m[2]), text)
    return re.sub(r"\bcols=(\d+):(\d+)", lambda m: f"cols={move(m[1])}:{move(m[2])}", text)


def tail_items(fingers, length, drain, track):
    if fingers < 2 or fingers % 2:
        raise StudyError(f"a tail of {fingers} fingers: tails take an even count")
    items = ["  sd   VSS  rail"]
    for index in range(fingers // 2):
        items += [f"  gate VBN  l={length:.2f} bias" if index == 0 else "  gate VBN  bias",
                  f"  sd   {drain:<4} up={track}",
                  "  gate VBN  bias",
                  "  sd   VSS  rail"]
    return items


def pair_items(fingers):
    """A_N fingers then A fingers in one diffusion, sharing TAIL in the middle."""
    if fingers < 1:
        raise StudyError("a pair needs one finger a side")
    tracks = {"TAIL": 3, "Z": 7, "Z_N": 5}
    items = []
    net = "TAIL" if fingers % 2 == 0 else "Z"
    items.append(f"  sd   {net:<4} up={tracks[net]}")
    for gate, drain, pad in (("A_N", "Z", 6), ("A", "Z_N", 4)):
        for index in range(fingers):
            options = " l=0.13" if index == 0 else ""
            options += f" pad={pad}" if index in (0, fingers - 1) else ""
            items.append(f"  gate {gate:<4}{options}".rstrip())
            net = drain if net == "TAIL" else "TAIL"
            items.append(f"  sd   {net:<4} up={tracks[net]}")
    if items[len(items) // 2].split()[1] != "TAIL":
        raise StudyError("the pair's middle diffusion is not TAIL")
    return items


def replica_items(fingers):
    """Replica pair with its gates on VDD: RT and REP alternate from RT."""
    if fingers < 2:
        raise StudyError("the replica pair needs two fingers or more")
    nets = ["RT" if index % 2 == 0 else "REP" for index in range(fingers + 1)]
    tails = [index for index, net in enumerate(nets) if net == "RT"]
    padded = tails[len(tails) // 2]
    items = []
    for index, net in enumerate(nets):
        if net == "REP":
            items.append("  sd   REP  up=5")
        elif index == padded:
            items.append("  sd   RT   bus pad=VDD")
        else:
            items.append("  sd   RT   bus up=4")
        if index < fingers:
            items.append("  gate VDD  l=0.13" if index == 0 else "  gate VDD")
    return items


# The committed buffer holds its pair strip from column 10, its tail strip from
# column 40 and the right heads of its loads at column 60. The committed bias
# holds the replica's tail from column 62 and its pair up to column 80, and
# everything past column 80 moves right when the replica grows.

def buffer_stick(text, case):
    tail_fingers, tail_length = TAILS[case.tail]
    load = load_length(case.set_point)
    text = replace_once(text, "cell cml_buf_x1", f"cell {case.buffer}")
    text = replace_strip(text, 40, tail_items(tail_fingers, tail_length, "TAIL", 3))
    text = replace_strip(text, 10, pair_items(case.fingers))
    if 10 + 4 * case.fingers >= 40 or 40 + 2 * tail_fingers >= 60:
        raise StudyError(f"{case.buffer}: the strips outgrow their columns")
    middle = 10 + 2 * case.fingers
    for name in ("RZ", "RZN"):
        text = set_resistor(text, name, f"{load:.2f}", f"{middle}:60")
    return text


def bias_stick(text, case):
    tail_fingers, tail_length = TAILS[case.tail]
    load = load_length(case.set_point)
    upper, far, piece = divider_lengths(case.set_point)
    text = replace_once(text, "cell cml_bias_x1", f"cell {case.bias}")
    pair_start = 62 + 2 * tail_fingers + 2
    pair_end = pair_start + 2 * case.fingers
    text = shift_columns(text, 80, pair_end - 80)
    text = replace_strip(text, 62, tail_items(tail_fingers, tail_length, "RT", 4))
    text = replace_once(text, "strip col=72 ", f"strip col={pair_start} ")
    text = replace_strip(text, pair_start, replica_items(case.fingers))
    text = set_resistor(text, "RTOP", f"{upper:.2f}")
    text = set_resistor(text, "RBOT_A", f"{upper:.2f}")
    text = set_resistor(text, "RBOT_B", f"{far:.2f}")
    text = set_resistor(text, "RNB_A", f"{far:.2f}")
    text = set_resistor(text, "RNB_B", f"{piece:.2f}")
    text = set_resistor(text, "RNB_C", f"{piece:.2f}")
    return set_resistor(text, "RREP", f"{load:.2f}")

#=== Schematic netlists ========================================================


def buffer_schematic(case):
    tail_fingers, tail_length = TAILS[case.tail]
    load = load_length(case.set_point)
    pair = f"w={case.fingers * FINGER:.4g}u l=0.13u ng={case.fingers}"
    return "\n".join([
        f".SUBCKT {case.buffer} A A_N Z Z_N VBN VDD VSS",
        f"xMT TAIL VBN VSS VSS sg13_lv_nmos w={tail_fingers * FINGER:.4g}u "
        f"l={tail_length:g}u ng={tail_fingers}",
        f"xMA Z_N A TAIL VSS sg13_lv_nmos {pair}",
        f"xMAN Z A_N TAIL VSS sg13_lv_nmos {pair}",
        f"xRZN VDD Z_N VSS rppd w=0.5u l={load:.2f}u",
        f"xRZ VDD Z VSS rppd w=0.5u l={load:.2f}u",
        "xTAP VSS VSS ptap1",
        ".ENDS", ""])


def bias_schematic(case):
    tail_fingers, tail_length = TAILS[case.tail]
    load = load_length(case.set_point)
    upper, far, piece = divider_lengths(case.set_point)
    return "\n".join([
        f".SUBCKT {case.bias} VBN VDD VSS",
        f"xRREP VDD REP VSS rppd w=0.5u l={load:.2f}u",
        f"xMRP REP VDD RT VSS sg13_lv_nmos w={case.fingers * FINGER:.4g}u l=0.13u "
        f"ng={case.fingers}",
        f"xMRT RT VBN VSS VSS sg13_lv_nmos w={tail_fingers * FINGER:.4g}u "
        f"l={tail_length:g}u ng={tail_fingers}",
        f"xRTOP VDD REF VSS rppd w=0.5u l={upper:.2f}u",
        f"xRBOT_A REF RBY VSS rppd w=0.5u l={upper:.2f}u",
        f"xRBOT_B RBY VSS VSS rppd w=0.5u l={far:.2f}u",
        f"xRNB VDD NB VSS rppd w=0.5u l={far + 2 * piece:.2f}u",
        "xMNB NB NB VSS VSS sg13_lv_nmos w=2.8u l=1u ng=4",
        "xMNT TL NB VSS VSS sg13_lv_nmos w=0.7u l=4u ng=1",
        "xM1 D1 REP TL VSS sg13_lv_nmos w=4.2u l=2u ng=6",
        "xM2 VBN REF TL VSS sg13_lv_nmos w=4.2u l=2u ng=6",
        "xM3 D1 D1 VDD VDD sg13_lv_pmos w=4u l=1u ng=4",
        "xM4 VBN D1 VDD VDD sg13_lv_pmos w=4u l=1u ng=4",
        "xMC VSS VBN VSS VSS sg13_lv_nmos w=2.8u l=5u ng=4",
        "xPTAP VSS VSS ptap1",
        "xNTAP VDD VDD ntap1",
        ".ENDS", ""])

#=== Layout and extraction =====================================================


def build_case(work, case):
    """Stick sources, GDS, LEF and schematics of one case; slices of both cells."""
    source = Path(work) / "source" / "cells"
    texts = {case.buffer: buffer_stick((ROOT / "cells/cml_buf_x1/cml_buf_x1.stick").read_text(), case),
             case.bias: bias_stick((ROOT / "cells/cml_bias_x1/cml_bias_x1.stick").read_text(), case)}
    schematics = {case.buffer: buffer_schematic(case), case.bias: bias_schematic(case)}
    slices = {}
    for name, text in texts.items():
        folder = source / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / f"{name}.stick").write_text(text)
        try:
            drawn = cell_build.build(name, work, root=Path(work) / "source")
        except (stick.StickError, compact.CompactionError, cell_build.CellRefused,
                lef.LefError) as error:
            raise StudyError(f"{name}: {error}") from None
        (Path(work) / "spice").mkdir(parents=True, exist_ok=True)
        (Path(work) / "spice" / f"{name}.spice").write_text(schematics[name])
        slices[name] = drawn.width // SLICE
    return slices[case.buffer], slices[case.bias]


def extract(work, cases, label):
    names = [name for case in cases for name in (case.buffer, case.bias)]
    config = Path(work) / f"{label}.toml"
    config.write_text(config_text(work, names))
    done = subprocess.run(["signoff", "extract", str(config), *names, "-j", str(WORKERS),
                           "--to", str(Path(work) / "extracted"),
                           "--out", str(Path(work) / "extract" / label)],
                          capture_output=True, text=True, cwd=ROOT)
    if done.returncode != 0:
        raise StudyError("signoff extract failed: " + (done.stderr or done.stdout)[-600:])
    for name in names:
        if not (Path(work) / "extracted" / f"{name}.spice").is_file():
            raise StudyError(f"signoff extract wrote no {name}.spice")


def devices(netlist, cell):
    """(instance, drain, gate, source) of every MOSFET of a cell, net names
    without the extractor's suffixes."""
    found, inside = [], False
    for line in netlist.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if inside and words[0][0] in "Xx" and len(words) > 5 and words[5].startswith("sg13_lv_"):
            base = lambda net: net.split("__")[0].lower()
            found.append((words[0].lower(), base(words[1]), base(words[2]), base(words[3])))
    if not found:
        raise StudyError(f"no transistor of {cell} in its extracted netlist")
    return found


def fingers_of(found, gate, conducting=None, expected=None, what=""):
    hits = [device for device, drain, gate_net, source in found
            if gate_net == gate and (conducting is None or conducting in (drain, source))]
    if expected is not None and len(hits) != expected:
        raise StudyError(f"{what}: {len(hits)} fingers in the extracted netlist, not {expected}")
    return hits

#=== Decks =====================================================================


def header(corner, seed=None):
    if seed is None:
        return corner.header()
    return "\n".join([f".lib cornerMOSlv.lib mos_{corner.process}_mismatch",
                      f".lib cornerRES.lib res_{corner.res}_mismatch",
                      f".lib cornerCAP.lib cap_{corner.cap}",
                      f".option seed={seed}",
                      f".temp {corner.temp:g}",
                      f".param vdd={corner.vdd:g}"])


def deck(title, corner, netlists, body, seed=None):
    lines = [f"* {title} at {corner.name}", header(corner, seed)]
    lines += [f'.include "{Path(path).resolve()}"' for path in netlists]
    return "\n".join(lines + [body, ".end", ""])


def operating(device, name):
    return f"@n.{device}.nsg13_lv_nmos[{name}]"


def static_body(case, tail, pair):
    low, high = levels(case.set_point)
    lines = ["vbias vbias 0 {vdd}",
             f"xbias vbn vbias 0 {case.bias}",
             "vone vone 0 {vdd}",
             "vzero vzero 0 {vdd}",
             f"vhigh high 0 {{vdd-{high:g}}}",
             f"vlow low 0 {{vdd-{low:.6g}}}",
             f"xone high low z1 zn1 vbn vone 0 {case.buffer}",
             f"xzero low high z0 zn0 vbn vzero 0 {case.buffer}",
             ".control", "set num_threads=1", "op"]
    figures = {"supply_one": "-i(vone)", "supply_zero": "-i(vzero)",
               "one_z": "v(z1)", "one_zn": "v(zn1)", "zero_z": "v(z0)", "zero_zn": "v(zn0)",
               "supply": "v(vone)", "replica": "v(vbias)-v(xbias.rep)"}
    for index, device in enumerate(tail):
        for name in ("vds", "vdss"):
            figures[f"tail{index}_{name}"] = f"abs({operating('xone.' + device, name)})"
    for index, device in enumerate(pair):
        for name in ("vds", "vdss"):
            figures[f"pair{index}_{name}"] = f"abs({operating('xone.' + device, name)})"
    for name, expression in figures.items():
        lines += [f"let fig_{name} = {expression}", f'echo "{name} = $&fig_{name}"']
    return "\n".join(lines + [".endc"]), list(figures)


def chain_body(case):
    low, high = levels(case.set_point)
    words = " ".join(f"{rate:g}e9" for rate in RATES)
    stages = [f"x{i} a{i - 1} an{i - 1} a{i} an{i} vbn {'vone' if i == 1 else 'vdd'} 0 "
              f"{case.buffer}" for i in range(1, 7)]
    wires = [f"c{i}{side} a{side}{i} 0 {{wire}}" for i in range(1, 7) for side in ("", "n")]
    return "\n".join([
        f".param freq=1.28e9 edge={EDGE:g} wire={WIRE:g}",
        "vbias vbias 0 {vdd}",
        f"xbias vbn vbias 0 {case.bias}",
        "vdd vdd 0 {vdd}",
        "vone vone 0 {vdd}",
        f"va a0 0 pulse({{vdd-{low:.6g}}} {{vdd-{high:g}}} 0 {{edge}} {{edge}} "
        "{0.5/freq-edge} {1/freq})",
        f"van an0 0 pulse({{vdd-{high:g}}} {{vdd-{low:.6g}}} 0 {{edge}} {{edge}} "
        "{0.5/freq-edge} {1/freq})",
        *stages, *wires,
        ".option method=gear",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"foreach rate {words}",
        "  alterparam freq = $rate",
        "  reset",
        f"  let stop = {chain.PERIODS} / $rate",
        '  set stop = "$&stop"',
        "  tran 5p $stop 0 5p",
        "  wrdata chain_$rate v(a0) i(va) v(a1) v(an1) v(a5) v(an5)",
        "  destroy all",
        "end",
        ".endc"]), [f"chain_{rate:g}e9" for rate in RATES]


def mismatch_body(case, copies, tail, replica):
    low, high = levels(case.set_point)
    lines = [f"vhigh high 0 {{vdd-{high:g}}}", f"vlow low 0 {{vdd-{low:.6g}}}"]
    for k in range(copies):
        lines += [f"vb{k} vb{k} 0 {{vdd}}",
                  f"xb{k} vbn{k} vb{k} 0 {case.bias}",
                  f"vone{k} vone{k} 0 {{vdd}}",
                  f"vzero{k} vzero{k} 0 {{vdd}}",
                  f"xone{k} high low z1_{k} zn1_{k} vbn{k} vone{k} 0 {case.buffer}",
                  f"xzero{k} low high z0_{k} zn0_{k} vbn{k} vzero{k} 0 {case.buffer}"]
    lines += [".control", "set num_threads=1", "op"]
    names = []
    for k in range(copies):
        figures = {
            f"high_z_{k}": f"v(vone{k})-v(z1_{k})",
            f"high_zn_{k}": f"v(vzero{k})-v(zn0_{k})",
            f"tail_{k}": "+".join(f"abs({operating(f'xone{k}.{device}', 'ids')})"
                                  for device in tail),
            f"replica_{k}": "+".join(f"abs({operating(f'xb{k}.{device}', 'ids')})"
                                     for device in replica)}
        for name, expression in figures.items():
            lines += [f"let fig_{name} = {expression}", f'echo "{name} = $&fig_{name}"']
        names += list(figures)
    return "\n".join(lines + [".endc"]), names

#=== Judging ===================================================================


def highest_rate(openings, floor=MIN_OPENING):
    """Highest rate whose opening reaches the floor, or None."""
    passing = [rate for rate, opening in openings.items() if opening >= floor]
    return max(passing) if passing else None


def fewest_fingers(shares, floor=STEER):
    """Fewest fingers a side that steer at least floor of the replica swing, or None."""
    passing = [fingers for fingers, share in shares.items() if share >= floor]
    return min(passing) if passing else None


def headroom(pairs):
    """Least Vds - Vdsat (V) over the fingers of one device, from (vds, vdss) pairs."""
    if not pairs:
        raise StudyError("no finger to judge")
    return min(vds - vdss for vds, vdss in pairs)


def input_capacitance(waves, rate, swing, source="i(va)"):
    """Larger charge of one rising and one falling half period of the last whole
    period but one, over the input swing (F)."""
    if swing <= 0:
        raise StudyError(f"input swing of {swing} V")
    period = 1 / rate
    start = (chain.PERIODS - 2) * period
    rise = waves.integral(source, start, start + period / 2)
    fall = waves.integral(source, start + period / 2, start + period)
    return max(abs(rise), abs(fall)) / swing


def spread(values):
    """Mean and sample standard deviation; fewer than two samples, a non-finite
    value or no spread at all stops the study."""
    values = list(values)
    if len(values) < 2:
        raise StudyError(f"{len(values)} mismatch samples")
    if not all(math.isfinite(value) for value in values):
        raise StudyError("a mismatch sample is not finite")
    sigma = statistics.stdev(values)
    if sigma == 0:
        raise StudyError("every mismatch sample is the same, so mismatch did not act")
    return statistics.fmean(values), sigma


def static_figures(case, corner, figures, tail_count, pair_count):
    """Levels, supply, replica swing and headroom of one static run."""
    vdd = figures["supply"]
    if abs(vdd - corner.vdd) > 1e-6:
        raise StudyError(f"{case.buffer} at {corner.name}: VDD reads {vdd} V")
    buffer = library.Cell(case.buffer, [], *library.LOGIC["cml_buf_x1"], [], "")
    states = [{"state": {"A": 1}, "current": figures["supply_one"],
               "levels": {"Z": figures["one_z"], "Z_N": figures["one_zn"]}},
              {"state": {"A": 0}, "current": figures["supply_zero"],
               "levels": {"Z": figures["zero_z"], "Z_N": figures["zero_zn"]}}]
    if min(state["current"] for state in states) <= 0:
        raise StudyError(f"{case.buffer} at {corner.name} draws no current")
    worst = cells.worst_levels(buffer, vdd, states)
    tail = [(figures[f"tail{i}_vds"], figures[f"tail{i}_vdss"]) for i in range(tail_count)]
    pair = [(figures[f"pair{i}_vds"], figures[f"pair{i}_vdss"]) for i in range(pair_count)]
    return {"swing_mv": worst["swing"] * 1e3,
            "voh_drop_mv": worst["voh_drop"] * 1e3,
            "vol_drop_mv": worst["vol_drop"] * 1e3,
            "supply_ua": max(state["current"] for state in states) * 1e6,
            "replica_mv": figures["replica"] * 1e3,
            "steer": worst["swing"] / figures["replica"],
            "tail_headroom_mv": headroom(tail) * 1e3,
            "pair_headroom_mv": headroom(pair) * 1e3}


def chain_figures(case, outputs):
    openings, first = {}, {}
    for rate in RATES:
        text = outputs[f"chain_{rate:g}e9"]
        openings[rate] = chain.judge(text, rate * 1e9)[0]
        first[rate] = chain.judge(text, rate * 1e9, stage=1)[0]
        if rate == CAP_RATE:
            low, high = levels(case.set_point)
            capacitance = input_capacitance(Waves(text), rate * 1e9, low - high)
    return {"rate5_ghz": highest_rate(openings), "rate1_ghz": highest_rate(first),
            "open5_1g28_mv": openings[1.28] * 1e3, "open5_2g56_mv": openings[2.56] * 1e3,
            "cap_ff": capacitance * 1e15}


def mismatch_figures(samples):
    """V_OH drop (mean + 3 sigma, mV) and the tail's share of its replica
    (mean and 3 sigma, %), from per-sample figures."""
    highs = [max(sample["high_z"], sample["high_zn"]) * 1e3 for sample in samples]
    shares = [100 * (sample["tail"] / sample["replica"] - 1) for sample in samples]
    high_mean, high_sigma = spread(highs)
    share_mean, share_sigma = spread(shares)
    return {"samples": len(samples), "voh_3s_mv": high_mean + 3 * high_sigma,
            "tail_offset_pct": share_mean, "tail_3s_pct": 3 * share_sigma}

#=== Runs ======================================================================


class TimedRunner(Runner):
    """A runner that also adds up the seconds of its runs."""

    def __init__(self, *args, **kwargs):
        super().__init__(*args, **kwargs)
        self.seconds = 0.0
        self._clock = threading.Lock()

    def _run(self, deck_text, corner, outputs):
        start = time.monotonic()
        try:
            return super()._run(deck_text, corner, outputs)
        finally:
            with self._clock:
                self.seconds += time.monotonic() - start


class Study:

    def __init__(self, work, runner):
        self.work = Path(work)
        self.runner = runner
        self.parsed = {}

    def netlists(self, case):
        folder = self.work / "extracted"
        return [folder / f"{case.buffer}.spice", folder / f"{case.bias}.spice"]

    def parts(self, case):
        """Extracted finger instances: buffer tail, A fingers, replica tail."""
        if case not in self.parsed:
            buffer_path, bias_path = self.netlists(case)
            tail_fingers, _ = TAILS[case.tail]
            buffer = devices(buffer_path.read_text(), case.buffer)
            bias = devices(bias_path.read_text(), case.bias)
            self.parsed[case] = (
                fingers_of(buffer, "vbn", None, tail_fingers, f"{case.buffer} tail"),
                fingers_of(buffer, "a", None, case.fingers, f"{case.buffer} A"),
                fingers_of(bias, "vbn", "rt", tail_fingers, f"{case.bias} replica tail"))
        return self.parsed[case]

    def static(self, case, corner):
        tail, pair, _ = self.parts(case)
        body, names = static_body(case, tail, pair)
        text = deck(f"{case.buffer} levels and headroom", corner, self.netlists(case), body)
        result, _ = self.runner.run(text, corner.name)
        return static_figures(case, corner, result.figures(names), len(tail), len(pair))

    def chain(self, case, corner):
        body, outputs = chain_body(case)
        text = deck(f"{case.buffer} chain of five", corner, self.netlists(case), body)
        _, texts = self.runner.run(text, corner.name, outputs)
        return chain_figures(case, texts)

    def mismatch(self, case, corner, seed, copies):
        tail, _, replica = self.parts(case)
        body, names = mismatch_body(case, copies, tail, replica)
        text = deck(f"{case.buffer} mismatch, seed {seed}", corner, self.netlists(case), body,
                    seed)
        result, _ = self.runner.run(text, corner.name)
        figures = result.figures(names)
        return [{key: figures[f"{key}_{k}"] for key in ("high_z", "high_zn", "tail", "replica")}
                for k in range(copies)]


def seeds(case_index, corner_index, samples, copies):
    if samples % copies:
        raise StudyError(f"{samples} samples do not split into decks of {copies}")
    return [10_000 * (corner_index + 1) + 100 * case_index + deck + 1
            for deck in range(samples // copies)]

#=== Table =====================================================================


def rate_text(rate):
    return "below 0.75" if rate is None else f"{rate:g}"


def table(rows, slices):
    lines = ["| Set point | Pair fingers | Tail (um) | Slices, buffer / bias | Corner | Supply (uA) | "
             "Replica swing (mV) | Swing (mV) | Steered (%) | VDD - V_OH (mV) | VDD - V_OL (mV) | "
             "Chain rate, stage 5 / stage 1 (GHz) | Stage 5 at 1.28 / 2.56 GHz (mV) | "
             "Tail Vds - Vdsat (mV) | On-pair Vds - Vdsat (mV) | Input C of A (fF) | "
             "VDD - V_OH, mean + 3 sigma (mV) | Tail against replica, mean / 3 sigma (%) |",
             "|" + "---|" * 18]
    order = {name: index for index, name in enumerate(CORNERS)}
    for (case, corner), found in sorted(rows.items(), key=lambda item: (
            item[0][0].set_point, item[0][0].fingers, item[0][0].tail, order[item[0][1]])):
        spread_text = ("-", "-")
        if "voh_3s_mv" in found:
            spread_text = (f"{found['voh_3s_mv']:.1f}",
                           f"{found['tail_offset_pct']:+.2f} / {found['tail_3s_pct']:.2f}")
        lines.append(
            f"| {case.set_point:.2f} | {case.fingers}{' (chosen)' if found['chosen'] else ''} | "
            f"{case.tail} | {slices[case][0]} / {slices[case][1]} | {corner} | "
            f"{found['supply_ua']:.1f} | {found['replica_mv']:.1f} | {found['swing_mv']:.1f} | "
            f"{100 * found['steer']:.1f} | {found['voh_drop_mv']:.1f} | {found['vol_drop_mv']:.1f} | "
            f"{rate_text(found['rate5_ghz'])} / {rate_text(found['rate1_ghz'])} | "
            f"{found['open5_1g28_mv']:.0f} / {found['open5_2g56_mv']:.0f} | "
            f"{found['tail_headroom_mv']:.0f} | {found['pair_headroom_mv']:.0f} | "
            f"{found['cap_ff']:.2f} | {spread_text[0]} | {spread_text[1]} |")
    return "\n".join(lines)


def sizes_table():
    lines = ["| Set point | Low input (VDD - mV) | Load (um) | RTOP = RBOT_A (um) | "
             "RBOT_B = RNB_A (um) | RNB_B = RNB_C (um) | Divider at tt |",
             "|---|---|---|---|---|---|---|"]
    for set_point in SET_POINTS:
        upper, far, piece = divider_lengths(set_point)
        lines.append(f"| {set_point:.2f} | {low_drop(set_point) * 1e3:.1f} | "
                     f"{load_length(set_point):.2f} | {upper:.2f} | {far:.2f} | {piece:.2f} | "
                     f"{divider_ratio(upper, upper, far):.4f} |")
    return "\n".join(lines)

#=== Main ======================================================================


def settled(futures):
    """Waits for every future, or raises the first failure as soon as it comes."""
    done, _ = wait(list(futures), return_when=FIRST_EXCEPTION)
    for future in done:
        if future.exception() is not None:
            raise future.exception()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python benches/study/set_point.py")
    parser.add_argument("--work", default="build/study/set_point")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--copies", type=int, default=COPIES)
    args = parser.parse_args(argv)
    work = Path(args.work)
    if not work.is_absolute():
        work = ROOT / work
    work.mkdir(parents=True, exist_ok=True)
    began = time.monotonic()

    try:
        # pair widths at the drawn tail
        first = [Case(s, fingers, NOMINAL_TAIL) for s in SET_POINTS for fingers in PAIR_FINGERS]
        slices = {case: build_case(work, case) for case in first}
        extract(work, first, "pairs")

        runner = TimedRunner(work / "runs", WORKERS)
        threads = ThreadPoolExecutor(max_workers=4 * WORKERS)
        study = Study(work, runner)
        try:
            steering = {case: threads.submit(study.static, case, CORNERS["ss"]) for case in first}
            settled(steering.values())
            chosen = {}
            for s in SET_POINTS:
                shares = {case.fingers: steering[case].result()["steer"]
                          for case in first if case.set_point == s}
                chosen[s] = fewest_fingers(shares)
                if chosen[s] is None:
                    raise StudyError(f"no pair of {PAIR_FINGERS[0]} to {PAIR_FINGERS[-1]} "
                                     f"fingers steers {STEER:.0%} at {s} VDD")

            # longer tails at the chosen pair width
            longer = [Case(s, chosen[s], tail) for s in SET_POINTS for tail in TAILS
                      if tail != NOMINAL_TAIL]
            slices.update({case: build_case(work, case) for case in longer})
            extract(work, longer, "tails")
            every = first + longer

            jobs, sampled = {}, {}
            for case in every:
                for name, corner in CORNERS.items():
                    static = steering.get(case) if name == "ss" else None
                    static = static or threads.submit(study.static, case, corner)
                    jobs[(case, name)] = (static, threads.submit(study.chain, case, corner))
            for case_index, case in enumerate(every):
                if case.fingers != chosen[case.set_point]:
                    continue
                for corner_index, name in enumerate(CORNERS):
                    if name in MISMATCH_CORNERS:
                        sampled[(case, name)] = [
                            threads.submit(study.mismatch, case, CORNERS[name], seed, args.copies)
                            for seed in seeds(case_index, corner_index, args.samples, args.copies)]
            settled([job for pair in jobs.values() for job in pair]
                    + [job for listed in sampled.values() for job in listed])

            rows = {}
            for (case, name), (static, chained) in jobs.items():
                found = {**static.result(), **chained.result(),
                         "chosen": case.fingers == chosen[case.set_point]}
                if (case, name) in sampled:
                    samples = [sample for job in sampled[(case, name)] for sample in job.result()]
                    found.update(mismatch_figures(samples))
                rows[(case, name)] = found
        finally:
            # queued runs are dropped first, so that a failure ends the study quickly
            runner.close()
            threads.shutdown(wait=True, cancel_futures=True)
        runs = sum(runner.count(name) for name in CORNERS)
        seconds = runner.seconds
    except (StudyError, CharacteriseError, OSError) as error:
        print(f"set_point: {error}", file=sys.stderr)
        return 1

    elapsed = time.monotonic() - began
    text = "\n\n".join([
        "Sizes of each set point:", sizes_table(),
        "Figures of each case and corner:", table(rows, slices),
        f"{runs} ngspice runs, {WORKERS} at a time, {seconds:.0f} s of ngspice in "
        f"{elapsed:.0f} s of wall-clock time; mismatch from {args.samples} samples in decks "
        f"of {args.copies}."]) + "\n"
    (work / "results.md").write_text(text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
