#-------------------------------------------------------------------------------
# buffer_study.py     stick variants and waveform figures of buffer.sp
#-------------------------------------------------------------------------------

import sys
from pathlib import Path

from ignis_cml.build import CellRefused, build
from ignis_cml.characterise import CharacteriseError
from ignis_cml.compact import CompactionError
from ignis_cml.stick import StickError
from ignis_cml.characterise.cells import opening
from ignis_cml.characterise.waveform import Waves, edge

PERIODS     = 10                   # judged window ends a quarter period later
SKIP        = 2                    # periods left out while the chain starts
MIN_OPENING = 0.25
DRIVE_SWING = 0.21                 # VDD - 40 mV against VDD - 250 mV
EDGE_PERIOD = 3                    # period whose two edges give delay and charge
X1_GATES    = 18                   # gates in the strip of cml_buf_x1
X1_SLICES   = 22
X1_LEAST    = 14                   # slices under one load body with its heads


#=== Stick variant =============================================================

def strip(pair_fingers, tail_fingers):
    """Tail fingers split over the ends, A on the left, A_N on the right."""
    left, right = (tail_fingers + 1) // 2, tail_fingers // 2
    lines = []
    for i in range(left):
        lines += [diffusion("VSS" if (left - i) % 2 else "TAIL"), "  gate VBN  l=0.50 bias"]
    lines.append(diffusion("TAIL"))
    pad = pair_fingers // 2 + (pair_fingers // 2) % 2
    for gate, out, tracks in (("A", "Z_N", (5, 5)), ("A_N", "Z", (7, 4))):
        for j in range(1, pair_fingers + 1):
            lines.append(f"  gate {gate:<4} l=0.13")
            if j % 2:
                lines.append(diffusion(out, tracks[0] if j == 1 else tracks[1]))
            else:
                lines.append(diffusion("TAIL", pad=gate if j == pad else ""))
    for j in range(1, right + 1):
        lines += ["  gate VBN  l=0.50 bias", diffusion("VSS" if j % 2 else "TAIL")]
    return lines


def diffusion(net, track=0, pad=""):
    mode = {"VSS": "rail", "TAIL": "bus"}.get(net, f"up={track}")
    return f"  sd   {net:<4} {mode}" + (f" pad={pad}" if pad else "")


def loads(units):
    """Loads of k units as bodies of the x1 size: k in parallel, or for 1.5
    one body beside two in series."""
    if units == 1.5:
        bodies = [("Z", "VDD"), ("Z", "M"), ("M", "VDD")]
    elif units == int(units):
        bodies = [("Z", "VDD")] * int(units)
    else:
        raise ValueError(f"no load arrangement for {units} units")
    lines = []
    for index, (left, right) in enumerate(bodies):
        cols = f"{1 + 1000 * index}:{1000 * (index + 1)}"
        for name, level, net in (("RZN", "lower", "Z_N"), ("RZ", "upper", "Z")):
            ends = [net if end == "Z" else (f"{net}_M" if end == "M" else end)
                    for end in (left, right)]
            lines.append(f"resistor {name}_{index} level={level} w=0.50 l=5.63 "
                         f"cols={cols} left={ends[0]} right={ends[1]}")
    return lines


def stick(name, units, pair_fingers, tail_fingers):
    if pair_fingers % 2:
        raise ValueError("each side needs an even number of pair fingers")
    lines = [f"cell {name}", "", "strip col=2 w=0.70"] + strip(pair_fingers, tail_fingers)
    lines += ["end", ""] + loads(units)
    lines += ["", "wire Z_N track=5", "wire Z   track=7", "wire Z   track=4", "",
              "pin in  A A_N", "pin out Z Z_N", ""]
    return "\n".join(lines)


def estimate(units, pair_fingers, tail_fingers):
    """Slices from the gate count against cml_buf_x1, or from the load bodies
    laid end to end at the x1 cell's least width, whichever is more."""
    gates = 2 * pair_fingers + tail_fingers
    bodies = 3 if units == 1.5 else int(units)
    return max(-(-X1_SLICES * gates // X1_GATES), X1_LEAST * bodies)


def width(name, units, pair_fingers, tail_fingers, root, out):
    path = Path(root) / "cells" / name / f"{name}.stick"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(stick(name, units, pair_fingers, tail_fingers))
    try:
        cell = build(name, out, root=root)
    except (StickError, CompactionError, CellRefused) as error:
        message = " ".join(str(error).replace(str(Path(root) / "cells") + "/", "").split())
        print(f"refused: {message}")
        print(f"slices = {estimate(units, pair_fingers, tail_fingers)}")
        print("compacted = 0")
        return
    print(f"slices = {cell.width // 480}")
    print("compacted = 1")


#=== Waveform figures ==========================================================

def crossings(waves, out, out_n, start, stop):
    times = [time for time in waves.time if start <= time <= stop]
    diff = [waves.at(f"v({out})", time) - waves.at(f"v({out_n})", time) for time in times]
    return sum(1 for a, b in zip(diff, diff[1:]) if a * b < 0)


def judge(path, frequency):
    """Stage 1 toggles into a like load, stage 5 ends the chain."""
    waves = Waves(Path(path).read_text())
    period = 1 / frequency
    start, stop = SKIP * period, (PERIODS + 0.25) * period
    expected = 2 * (PERIODS - SKIP)
    print(f"expected = {expected}")
    for stage in (1, 5):
        out, out_n = f"a{stage}", f"an{stage}"
        count = crossings(waves, out, out_n, start, stop)
        print(f"stage{stage}_crossings = {count}")
        if count < 3:
            print(f"stage{stage}_passes = 0")
            continue
        worst, count = opening(waves, out, out_n, start, stop)
        print(f"stage{stage}_opening_mv = {worst * 1000:.1f}")
        print(f"stage{stage}_passes = {int(abs(count - expected) <= 1 and worst >= MIN_OPENING)}")


def edges(path, frequency):
    """Delay of stage 3 driven by stage 2, and the charge drawn by stage 1's A."""
    waves = Waves(Path(path).read_text())
    period = 1 / frequency
    delays, capacitances = [], []
    for index in (2 * EDGE_PERIOD, 2 * EDGE_PERIOD + 1):
        start = period / 4 + index * period / 2
        stop = start + period / 2
        into = edge(waves, "v(a2)", start, stop)
        out = edge(waves, "v(a3)", start, stop)
        if into["rises"] != out["rises"]:
            raise CharacteriseError("stage 3 inverts")
        delays.append(out["mid"] - into["mid"])
        capacitances.append(abs(waves.integral("i(va)", start, stop)) / DRIVE_SWING)
    print(f"delay_ps = {sum(delays) / 2 * 1e12:.1f}")
    print(f"cin_ff = {sum(capacitances) / 2 * 1e15:.2f}")


#=== Command line ==============================================================

def main(argv):
    command, rest = argv[0], argv[1:]
    if command == "width":
        name, units, pair_fingers, tail_fingers, root, out = rest
        width(name, float(units), int(pair_fingers), int(tail_fingers), root, out)
    elif command == "judge":
        judge(rest[0], float(rest[1]))
    elif command == "edges":
        edges(rest[0], float(rest[1]))
    else:
        raise SystemExit(f"buffer_study.py: unknown command {command}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except CharacteriseError as error:
        raise SystemExit(f"buffer_study.py: {error}")
