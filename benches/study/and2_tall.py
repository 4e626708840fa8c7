#-------------------------------------------------------------------------------
# and2_tall.py        and2 pair widths in tall fingers, extracted
#-------------------------------------------------------------------------------

import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from ignis_cml import check, compact, stick, template, writers
from ignis_cml.characterise import CharacteriseError, cells, library
from ignis_cml.characterise.runner import Runner

ROOT = Path(__file__).resolve().parents[2]

FINGER   = 2.15                     # um, tall strip
RATES    = (1.28, 0.64)             # GHz, the link's clock and its half-rate data
LIMITS   = "signoff/cml.limits.toml"

# The first cut set 0.28 VDD with the low drive 250 mV below VDD, the second
# cut sets 0.40 VDD with 350 mV. One half of a folded load, by load factor (um).
CUTS = {
    "first":  {"half": {1.0: 2.68, 1.05: 2.83, 1.1: 2.98}, "low": 0.25,
               "swing": (0.250, 0.400), "tail": 2},
    "second": {"half": {1.0: 3.88, 1.05: 4.09, 1.1: 4.30}, "low": 0.35,
               "swing": (0.350, 0.643), "tail": 4},
}
CUT = CUTS["first"]
HALF = CUT["half"]

# Upper fingers must be odd and lower fingers even for the strip to run from
# Z to Z_N without a break. The B_N side of the lower pair may be narrower
# than the B side, because it conducts only while its drain (Z) sits low. The halves of 2.68 um give the resistance of one
# x1 load with its two heads; the longer ones 1.05 and 1.10 times that.
CASES = [(15, 8, 8, 1.0), (11, 8, 8, 1.0), (9, 8, 8, 1.0), (7, 8, 8, 1.0), (11, 6, 6, 1.0),
         (9, 6, 6, 1.0), (7, 6, 6, 1.0), (5, 6, 6, 1.0), (7, 4, 4, 1.0), (5, 4, 4, 1.0),
         (15, 8, 8, 1.05), (11, 8, 8, 1.05), (9, 8, 8, 1.05), (7, 6, 6, 1.05),
         (15, 8, 8, 1.1), (11, 8, 8, 1.1), (9, 8, 8, 1.1),
         (9, 8, 4, 1.0), (7, 8, 4, 1.0), (11, 8, 4, 1.0), (9, 8, 4, 1.05), (7, 8, 4, 1.05),
         (7, 6, 4, 1.0)]

# At 0.40 VDD the pairs narrow, and B_N takes the width of B to even the edges.
SECOND_CASES = [(3, 6, 6, 1.0), (3, 4, 4, 1.0), (5, 6, 6, 1.0), (5, 4, 4, 1.0), (3, 8, 8, 1.0),
                (5, 8, 8, 1.0), (3, 6, 4, 1.0), (3, 6, 6, 1.05), (5, 6, 6, 1.05), (3, 4, 4, 1.05)]

FIXTURE = "vbias vbias 0 {vdd}\nxbias VBN vbias 0 cml_bias_x1"
PORTS = "A A_N B B_N Z Z_N VBN VDD VSS"

#=== Sources of one case =======================================================


def name(upper, lower, lower_n, load):
    return f"and2_u{upper}_l{lower}_n{lower_n}_r{round(load * 100)}"


def strip_lines(upper, lower, lower_n=None):
    """Z [B_N] Z [A_N] MID [B] MID [A] Z_N in one diffusion."""
    lower_n = lower if lower_n is None else lower_n
    if upper % 2 == 0 or lower % 2 or lower_n % 2:
        raise ValueError(f"upper {upper} must be odd and lower {lower} and {lower_n} even")
    track = {"Z": "up=5", "TAIL": "up=3", "MID": "up=6", "Z_N": "up=4"}
    lines = [f"  sd   Z    {track['Z']}"]
    for gate, nets, count, start in (("B_N", ("Z", "TAIL"), lower_n, "Z"),
                                     ("A_N", ("Z", "MID"), upper, "Z"),
                                     ("B", ("MID", "TAIL"), lower, "MID"),
                                     ("A", ("MID", "Z_N"), upper, "MID")):
        net = start
        pads = (1, count - 2) if count > 3 else (0, count - 1)
        for index in range(count):
            options = (" l=0.13" if index == 0 else "") + (" pad=7" if index in pads else "")
            lines.append(f"  gate {gate:<4}{options}".rstrip())
            net = nets[1] if net == nets[0] else nets[0]
            lines.append(f"  sd   {net:<4} {track[net]}")
    return lines


def stick_text(cell, upper, lower, lower_n, load):
    return "\n".join([f"cell {cell}",
                      "strip col=2 w=0.70",
                      "  sd   VSS  rail",
                      "  gate VBN  l=0.50 bias"]
                     + ["  sd   TAIL up=3", "  gate VBN  bias", "  sd   VSS  rail", "  gate VBN  bias"]
                     * (CUT["tail"] // 2 - 1)
                     + ["  sd   TAIL up=3",
                        "  gate VBN  bias",
                        "  sd   VSS  rail",
                        "end",
                      f"strip col=20 w={FINGER:.2f} band=tall"]
                     + strip_lines(upper, lower, lower_n)
                     + ["end",
                        f"resistor RZB  level=lower w=0.50 l={HALF[load]} cols=1:10 left=FZ right=Z@5",
                        f"resistor RZA  level=upper w=0.50 l={HALF[load]} cols=1:10 left=FZ right=VDD",
                        f"resistor RZNB level=lower w=0.50 l={HALF[load]} cols=400:410 left=Z_N@4 "
                        f"right=FZN",
                        f"resistor RZNA level=upper w=0.50 l={HALF[load]} cols=400:410 left=VDD "
                        f"right=FZN",
                        "wire TAIL track=3 metal=2",
                        "wire Z_N  track=4 metal=2",
                        "wire Z    track=5 metal=2",
                        "wire MID  track=6 metal=2",
                        "wire B_N  track=7",
                        "wire A_N  track=7",
                        "wire B    track=7",
                        "wire A    track=7",
                        "pin in  A A_N B B_N",
                        "pin out Z Z_N", ""])


def schematic_text(cell, upper, lower, lower_n, load):
    nmos = "sg13_lv_nmos"
    return "\n".join([
        f".SUBCKT {cell} {PORTS}",
        f"xMT TAIL VBN VSS VSS {nmos} w={0.7 * CUT['tail']:.4g}u l=0.5u ng={CUT['tail']}",
        f"xMB MID B TAIL VSS {nmos} w={lower * FINGER:.4g}u l=0.13u ng={lower}",
        f"xMBN Z B_N TAIL VSS {nmos} w={lower_n * FINGER:.4g}u l=0.13u ng={lower_n}",
        f"xMA Z_N A MID VSS {nmos} w={upper * FINGER:.4g}u l=0.13u ng={upper}",
        f"xMAN Z A_N MID VSS {nmos} w={upper * FINGER:.4g}u l=0.13u ng={upper}",
        f"xRZA VDD FZ VSS rppd w=0.5u l={HALF[load]}u",
        f"xRZB FZ Z VSS rppd w=0.5u l={HALF[load]}u",
        f"xRZNA VDD FZN VSS rppd w=0.5u l={HALF[load]}u",
        f"xRZNB FZN Z_N VSS rppd w=0.5u l={HALF[load]}u",
        "xTAP VSS VSS ptap1",
        ".ENDS", ""])


def build(work, upper, lower, lower_n, load):
    """Layout and schematic of one case; the width in slices."""
    cell = name(upper, lower, lower_n, load)
    rows = template.default()
    drawn = compact.compact(stick.parse(stick_text(cell, upper, lower, lower_n, load), f"{cell}.stick"), rows)
    problems = check.check(drawn, rows.rules)
    if problems:
        raise CharacteriseError(f"{cell} refused by its own check: {problems[0]}")
    writers.write(drawn, Path(work) / "gds" / f"{cell}.gds")
    (Path(work) / "spice").mkdir(parents=True, exist_ok=True)
    (Path(work) / "spice" / f"{cell}.spice").write_text(schematic_text(cell, upper, lower, lower_n, load))
    return drawn.width // 480


def config_text(work, names):
    listed = ", ".join(f'"{cell}"' for cell in names)
    return "\n".join([f'include = "{LIMITS}"',
                      "[library]",
                      f"cells = [{listed}]",
                      f'layout = "{work}/gds/{{cell}}.gds"',
                      f'schematic = "{work}/spice/{{cell}}.spice"',
                      'parasitics = "rc"', ""])


#=== Figures of one case =======================================================


def described(cell):
    pairs, outputs, functions = library.LOGIC["cml_and2_x1"]
    levels = {pin: [f"vdd - {CUT['low']:g}", "vdd - 0.04"] for pin in ("A", "A_N", "B", "B_N")}
    return library.Cell(cell, PORTS.split(), pairs, outputs, functions,
                        library.ARCS["cml_and2_x1"], FIXTURE, levels)


def worst_levels(cell, corner, found):
    levels = cells.worst_levels(cell, corner.vdd, found["states"])
    return {"swing_mv": levels["swing"] * 1e3,
            "voh_drop_mv": levels["voh_drop"] * 1e3,
            "vol_drop_mv": levels["vol_drop"] * 1e3,
            "supply_ua": max(state["current"] for state in found["states"]) * 1e6}


def open_at_rate(runner, cell, corner, paths, pin, rate):
    """Opening (mV) of Z into one x1 input and 5 fF with pin toggling at rate (GHz);
    an output that stops or misses a bit opens 0 mV."""
    try:
        worst, crossings = cells.toggle_opening(runner, cell, corner, paths, pin, rate)
    except cells.NoBits:
        return 0.0
    return worst * 1e3 if cells.once_a_bit(crossings) else 0.0


def delay_into_like(runner, cell, corner, paths, pin):
    """Delay (ps) of Z from pin into a like input of a second cell, slower edge,
    and the charge-over-swing capacitance (fF) of pin, larger edge."""
    side = cell.side(pin)
    low, high = cell.level(pin, corner)
    other = "B" if pin == "A" else "A"
    held = (high, low) if side[other] else (low, high)
    start, width, edge = 0.5e-9, 2e-9, 30e-12
    ports = {"A": "A A_N", "B": "B B_N"}
    load_inputs = {pin: "Z Z_N", other: "hold hold_n"}
    lines = [f"vin {pin} 0 pulse({low:g} {high:g} {start:g} {edge:g} {edge:g} "
             f"{width - edge:g} {2 * width:g})",
             f"vin_n {pin}_N 0 pulse({high:g} {low:g} {start:g} {edge:g} {edge:g} "
             f"{width - edge:g} {2 * width:g})",
             f"vhold hold 0 {held[0]:g}",
             f"vhold_n hold_n 0 {held[1]:g}",
             f"x1 {ports['A'] if pin == 'A' else 'hold hold_n'} "
             f"{ports['B'] if pin == 'B' else 'hold hold_n'} Z Z_N VBN VDD VSS {cell.name}",
             f"x2 {load_inputs['A']} {load_inputs['B']} Y Y_N VBN VDD VSS {cell.name}",
             ".option method=gear reltol=1e-3",
             ".control", "set num_threads=1",
             f"tran 2p {start + 2 * width:g}",
             "let dz = v(Z) - v(Z_N)",
             "let din = v(" + pin + ") - v(" + pin + "_N)",
             f"meas tran in_rise when din=0 rise=1 from={start / 2:g}",
             f"meas tran in_fall when din=0 fall=1 from={start + width / 2:g}",
             f"meas tran out_rise when dz=0 rise=1 from={start / 2:g}",
             f"meas tran out_fall when dz=0 fall=1 from={start + width / 2:g}",
             f"meas tran q_rise integ i(vin) from={start:g} to={start + width:g}",
             f"meas tran q_fall integ i(vin) from={start + width:g} to={start + 2 * width:g}",
             "let delay = 1e12 * max(out_rise - in_rise, out_fall - in_fall)",
             f"let cap = 1e15 * max(abs(q_rise), abs(q_fall)) / {high - low:g}",
             'echo "delay = $&delay"', 'echo "cap = $&cap"', ".endc"]
    text = cells.deck(cell, corner, paths, "\n".join(lines), f"delay of {pin}", dut=False)
    result, _ = runner.run(text, corner.name)
    return result.figures(["delay", "cap"])


def one_case(runner, corner, upper, lower, lower_n, load, extracted):
    cell = described(name(upper, lower, lower_n, load))
    paths = [Path(extracted, f"{cell.name}.spice").resolve(),
             Path(extracted, "cml_bias_x1.spice").resolve(),
             Path(extracted, "cml_buf_x1.spice").resolve()]
    found = worst_levels(cell, corner, cells.static(runner, cell, corner, paths))
    for pin in ("A", "B"):
        for rate in RATES:
            found[(pin, rate)] = open_at_rate(runner, cell, corner, paths, pin, rate)
        timing = delay_into_like(runner, cell, corner, paths, pin)
        found[f"delay_{pin.lower()}_ps"] = timing["delay"]
        found[f"cap_{pin.lower()}_ff"] = timing["cap"]
    return found


#=== Table =====================================================================


def closed(found):
    least, greatest = (1e3 * limit for limit in CUT["swing"])
    return (found["voh_drop_mv"] <= 40 and found["vol_drop_mv"] >= 1e3 * CUT["low"]
            and least <= found["swing_mv"] <= greatest)


def table(rows):
    lines = ["| Upper / lower (B, B_N) fingers | Load | Slices | Corner | Supply (uA) | Swing (mV) | "
             "VDD - V_OH (mV) | VDD - V_OL (mV) | Levels closed | Opening of A, B at "
             f"{RATES[0]} GHz (mV) | The same at {RATES[1]} GHz (mV) | Delay of A, B into a "
             "like input (ps) | Input C of A, B (fF) |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for (upper, lower, lower_n, load, slices, corner), found in rows:
        lines.append(f"| {upper} / {lower}, {lower_n} | x{load:.2f} | {slices} | {corner} | {found['supply_ua']:.1f} | "
                     f"{found['swing_mv']:.1f} | {found['voh_drop_mv']:.1f} | "
                     f"{found['vol_drop_mv']:.1f} | {'yes' if closed(found) else 'no'} | "
                     f"{found[('A', RATES[0])]:.1f}, {found[('B', RATES[0])]:.1f} | "
                     f"{found[('A', RATES[1])]:.1f}, {found[('B', RATES[1])]:.1f} | "
                     f"{found['delay_a_ps']:.1f}, {found['delay_b_ps']:.1f} | "
                     f"{found['cap_a_ff']:.1f}, {found['cap_b_ff']:.1f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python benches/study/and2_tall.py")
    parser.add_argument("--work", default="build/study/and2_tall")
    parser.add_argument("--workers", type=int, default=None)
    parser.add_argument("--cut", choices=sorted(CUTS), default="first")
    args = parser.parse_args(argv)
    global CUT, HALF
    CUT = CUTS[args.cut]
    HALF = CUT["half"]
    cases = CASES if args.cut == "first" else SECOND_CASES
    work = Path(args.work)
    try:
        widths = {case: build(work, *case) for case in cases}
        names = [name(*case) for case in cases]
        (work / "study.toml").write_text(config_text(args.work, names))
        done = subprocess.run(["signoff", "extract", str(work / "study.toml")] + names,
                              capture_output=True, text=True)
        if done.returncode != 0:
            raise CharacteriseError("signoff extract failed: " + (done.stderr or done.stdout)[-400:])
        corners = library.corners(LIMITS)
        runner = Runner(work / "runs", args.workers)
        try:
            with ThreadPoolExecutor(max_workers=len(CASES) * len(corners)) as threads:
                jobs = {(upper, lower, lower_n, load, widths[(upper, lower, lower_n, load)], corner.name):
                        threads.submit(one_case, runner, corner, upper, lower, lower_n, load,
                                       "build/extracted")
                        for (upper, lower, lower_n, load) in cases for corner in corners}
                rows = [(key, job.result()) for key, job in jobs.items()]
            runs = sum(runner.count(corner.name) for corner in corners)
        finally:
            runner.close()
    except (CharacteriseError, ValueError, stick.StickError, compact.CompactionError) as error:
        print(f"and2_tall: {error}", file=sys.stderr)
        return 1
    print(table(rows))
    print(f"\n{runs} ngspice runs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
