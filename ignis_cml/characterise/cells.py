#-------------------------------------------------------------------------------
# cells.py            decks and measurements of one logic cell
#-------------------------------------------------------------------------------

import math

from . import CharacteriseError
from .library import evaluate
from .search import STEPS, bisect
from .waveform import Waves, edge

SLEWS    = (0.01, 0.03, 0.06, 0.12, 0.24, 0.48)  # ns, 20 to 80 % of the input levels
LOADS    = (0.002, 0.006, 0.012, 0.024, 0.048)   # pF on every output
MIDDLE   = (2, 2)                                 # 60 ps and 12 fF, near a fan-out of one
START    = 0.2e-9
WINDOW   = 2.5e-9
STEP     = "5p"
RAMP     = 0.6                                    # share of a straight ramp from 20 to 80 %

TOGGLE_EDGE    = 30e-12
TOGGLE_LOAD    = 5e-15
TOGGLE_PERIODS = 10
TOGGLE_SKIP    = 4                                # bits left out while the output starts
TOGGLE_BRACKET = (0.5, 8.0)                       # GHz, passing end first
LOAD_BRACKET   = (LOADS[0], 0.2)                  # pF, passing end first
MIN_SWING      = 0.25


def middle():
    """Input slew (ns) and load (pF) of the table point near a fan-out of one."""
    return SLEWS[MIDDLE[0]], LOADS[MIDDLE[1]]


def planned(cell):
    """ngspice runs of one cell at one corner: the tables, two bisections of
    STEPS from a checked bracket per input, and the static and VBN runs."""
    if not cell.pairs:
        return 1
    return len(cell.pairs) * (len(SLEWS) * len(LOADS) + 2 * (2 + STEPS)) + 2


def deck(cell, corner, netlists, body, title, fixture=True, dut=True):
    lines = [f"* {cell.name} {title} at {corner.name}", corner.header()]
    lines += [f'.include "{path}"' for path in netlists]
    lines += ["vvdd VDD 0 {vdd}", "vvss VSS 0 0"]
    if fixture:
        lines.append(cell.fixture)
    if dut:
        lines.append(f"xdut {' '.join(cell.ports)} {cell.name}")
    lines += [body, ".end", ""]
    return "\n".join(lines)


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {level:.6g}" for time, level in points) + ")"


def sources(cell, corner, driven=None, points=None):
    """Sources on every input pair: the driven pair follows points, the others hold
    the side state in which it moves the outputs, or sit low with nothing driven."""
    lines = []
    side = cell.side(driven) if driven else {}
    for pin, pin_n in cell.pairs.items():
        low, high = cell.level(pin, corner)
        if side.get(pin):
            low, high = high, low
        if pin == driven:
            true = [(time, low + share * (high - low)) for time, share in points]
            false = [(time, high - share * (high - low)) for time, share in points]
            lines.append(f"v{pin.lower()} {pin} 0 {pwl(true)}")
            lines.append(f"v{pin_n.lower()} {pin_n} 0 {pwl(false)}")
        else:
            lines.append(f"v{pin.lower()} {pin} 0 {low:g}")
            lines.append(f"v{pin_n.lower()} {pin_n} 0 {high:g}")
    return lines


def tran(stop, vectors):
    return "\n".join([".option method=gear reltol=1e-3",
                      ".control",
                      "set num_threads=1",
                      f"tran {STEP} {stop:.6g} 0 {STEP}",
                      "set wr_singlescale",
                      "set wr_vecnames",
                      "wrdata wave.txt " + " ".join(vectors),
                      ".endc"])


#=== Delay and slew tables =====================================================

def arc_body(cell, corner, pin, slew_ns, load_pf):
    ramp = slew_ns * 1e-9 / RAMP
    fall = START + WINDOW
    points = [(0, 0), (START, 0), (START + ramp, 1), (fall, 1), (fall + ramp, 0),
              (fall + WINDOW, 0)]
    lines = sources(cell, corner, pin, points)
    for out, out_n in cell.outputs.items():
        lines.append(f"cload_{out.lower()} {out} 0 {load_pf * 1e-12:g}")
        lines.append(f"cload_{out_n.lower()} {out_n} 0 {load_pf * 1e-12:g}")
    vectors = [f"v({pin})" for pin in cell.ports if pin not in ("VDD", "VSS", "VBN")]
    vectors += [f"i(v{pin.lower()})" for pair in cell.pairs.items() for pin in pair]
    lines.append(tran(fall + WINDOW, vectors))
    return "\n".join(lines), ramp


def arc_measure(cell, corner, pin, text, ramp):
    """Delays, slews and input charges of one run: a rising then a falling input edge."""
    waves = Waves(text)
    low, high = cell.level(pin, corner)
    pin_n = cell.pairs[pin]
    fall = START + WINDOW
    found = {"tables": {}, "charge": {}}
    for name, start, rising in (("rise", START, True), ("fall", fall, False)):
        stop = start + WINDOW
        middle = start + ramp / 2
        for related, out, sense in cell.arcs:
            if related != pin:
                continue
            got = edge(waves, f"v({out})", start, stop)
            if got["rises"] != (rising == (sense == "positive_unate")):
                raise CharacteriseError(f"{cell.name}: {out} {'rises' if got['rises'] else 'falls'} "
                                        f"on a {name} of {pin}, against its {sense} sense")
            kind = "rise" if got["rises"] else "fall"
            found["tables"][(out, kind)] = (got["mid"] - middle, got["slew"], got["first"], got["last"])
        swing = high - low
        charge = waves.integral(f"i(v{pin.lower()})", start, stop)
        charge_n = waves.integral(f"i(v{pin_n.lower()})", start, stop)
        found["charge"][(pin, name)] = abs(charge) / swing
        found["charge"][(pin_n, "fall" if rising else "rise")] = abs(charge_n) / swing
    return found


def tables(runner, cell, corner, netlists):
    jobs = {}
    for pin in cell.pairs:
        for i, slew in enumerate(SLEWS):
            for j, load in enumerate(LOADS):
                body, ramp = arc_body(cell, corner, pin, slew, load)
                text = deck(cell, corner, netlists, body, f"arcs of {pin}, slew {slew} ns, load {load} pF")
                jobs[(pin, i, j)] = (runner.submit(text, corner.name, ["wave.txt"]), ramp)
    result = {"delay": {}, "slew": {}, "capacitance": {}}
    for (pin, i, j), (job, ramp) in jobs.items():
        _, outputs = job.result()
        found = arc_measure(cell, corner, pin, outputs["wave.txt"], ramp)
        for (out, kind), (delay, slew, _, _) in found["tables"].items():
            result["delay"].setdefault((pin, out, kind), [[None] * len(LOADS) for _ in SLEWS])[i][j] = delay
            result["slew"].setdefault((pin, out, kind), [[None] * len(LOADS) for _ in SLEWS])[i][j] = slew
        if (i, j) == MIDDLE:
            result["capacitance"].update(found["charge"])
    return result


#=== Supply current and levels =================================================

def states(cell):
    pins = list(cell.pairs)
    return [{pin: (index >> bit) & 1 for bit, pin in enumerate(pins)}
            for index in range(2 ** len(pins))]


def static(runner, cell, corner, netlists):
    lines = []
    names = ["vbn"]
    echoes = ['echo "vbn = $&vbn_op"']
    lets = ["let vbn_op = v(VBN)"]
    for index, state in enumerate(states(cell)):
        nodes = {pin: f"s{index}_{pin}" for pin in cell.ports}
        nodes["VBN"], nodes["VSS"] = "VBN", "VSS"
        for pin, pin_n in cell.pairs.items():
            low, high = cell.level(pin, corner)
            on, off = (high, low) if state[pin] else (low, high)
            lines.append(f"vs{index}_{pin.lower()} {nodes[pin]} 0 {on:g}")
            lines.append(f"vs{index}_{pin_n.lower()} {nodes[pin_n]} 0 {off:g}")
        lines.append(f"vs{index}_vdd {nodes['VDD']} 0 {{vdd}}")
        lines.append(f"xs{index} {' '.join(nodes[pin] for pin in cell.ports)} {cell.name}")
        lets.append(f"let supply{index} = -i(vs{index}_vdd)")
        echoes.append(f'echo "supply{index} = $&supply{index}"')
        names.append(f"supply{index}")
        for out, out_n in cell.outputs.items():
            for pin in (out, out_n):
                lets.append(f"let level{index}_{pin.lower()} = v({nodes[pin]})")
                echoes.append(f'echo "level{index}_{pin.lower()} = $&level{index}_{pin.lower()}"')
                names.append(f"level{index}_{pin.lower()}")
    body = "\n".join(lines + [".control", "set num_threads=1", "op"] + lets + echoes + [".endc"])
    text = deck(cell, corner, netlists, body, "supply current and levels", dut=False)
    result, _ = runner.run(text, corner.name)
    figures = result.figures(names)
    found = {"vbn": figures["vbn"], "states": []}
    for index, state in enumerate(states(cell)):
        supply = figures[f"supply{index}"]
        if supply <= 0:
            raise CharacteriseError(f"{cell.name} draws no current from VDD in state {state}")
        levels = {pin: figures[f"level{index}_{pin.lower()}"]
                  for out, out_n in cell.outputs.items() for pin in (out, out_n)}
        found["states"].append({"state": state, "current": supply, "levels": levels})
    return found


def worst_levels(cell, vdd, states):
    """Least swing, greatest VDD - V_OH and least VDD - V_OL (V) over every state.

    Each output's swing is its lowest high level less its highest low level,
    which may come from different states."""
    swings, highs, lows = [], [], []
    for out, out_n in cell.outputs.items():
        for pin in (out, out_n):
            high = [state["levels"][pin] for state in states
                    if evaluate(cell.functions[pin], state["state"])]
            low = [state["levels"][pin] for state in states
                   if not evaluate(cell.functions[pin], state["state"])]
            if not high or not low:
                raise CharacteriseError(f"{cell.name}: {pin} holds one level in every state")
            swings.append(min(high) - max(low))
            highs.append(min(high))
            lows.append(max(low))
    return {"swing": min(swings), "voh_drop": vdd - min(highs), "vol_drop": vdd - max(lows)}


def bias_static(runner, cell, corner, netlists):
    """Supply current of a bias cell on its own supply, with VBN unloaded."""
    body = "\n".join([f"xdut VBN VDD VSS {cell.name}", ".control", "set num_threads=1", "op",
                      "let supply = -i(vvdd)", "let vbn = v(VBN)",
                      'echo "supply = $&supply"', 'echo "vbn = $&vbn"', ".endc"])
    text = deck(cell, corner, netlists, body, "supply current", fixture=False, dut=False)
    result, _ = runner.run(text, corner.name)
    figures = result.figures(["supply", "vbn"])
    if figures["supply"] <= 0:
        raise CharacteriseError(f"{cell.name} draws no current from VDD")
    return {"vbn": figures["vbn"], "states": [{"state": {}, "current": figures["supply"],
                                               "levels": {}}]}


def bias_capacitance(runner, cell, corner, netlists, vbn):
    """Capacitance of VBN at its operating point, from an AC run at 1 MHz."""
    lines = [f"vbn VBN 0 dc {vbn:.6g} ac 1"] + sources(cell, corner)
    body = "\n".join(lines + [".control", "set num_threads=1", "ac lin 1 1e6 1e6",
                              "let cap = abs(imag(i(vbn)))/(2*3.14159265358979*1e6)",
                              'echo "cap = $&cap"', ".endc"])
    text = deck(cell, corner, netlists, body, "VBN capacitance", fixture=False)
    result, _ = runner.run(text, corner.name)
    return result.figures(["cap"])["cap"]


#=== Maximum toggle rate =======================================================

class NoBits(CharacteriseError):
    """The outputs cross too seldom to bound two bits: a measured failure, not a bad file."""


def opening(waves, out, out_n, start, stop):
    """Smallest level change between the centres of neighbouring bits, either output.

    Bits are bounded by the crossings of out and out_n; the first crossing
    starts the count. A waveform that ends before stop is refused, so a cut
    run cannot read as an output that stopped toggling."""
    if waves.time[0] > start or waves.time[-1] < stop - (stop - start) * 1e-3:
        raise CharacteriseError(f"the waveform spans {waves.time[0] * 1e9:.3f} to "
                                f"{waves.time[-1] * 1e9:.3f} ns, not {start * 1e9:.3f} to "
                                f"{stop * 1e9:.3f} ns")
    times = [time for time in waves.time if start <= time <= stop]
    diff = [waves.at(f"v({out})", time) - waves.at(f"v({out_n})", time) for time in times]
    crossings = []
    for index in range(1, len(times)):
        if diff[index - 1] * diff[index] < 0:
            share = diff[index - 1] / (diff[index - 1] - diff[index])
            crossings.append(times[index - 1] + share * (times[index] - times[index - 1]))
    if len(crossings) < 3:
        raise NoBits(f"{out} crosses {out_n} {len(crossings)} times: no bits to open")
    centres = [(a + b) / 2 for a, b in zip(crossings, crossings[1:])]
    worst = math.inf
    for pin in (out, out_n):
        levels = [waves.at(f"v({pin})", time) for time in centres]
        worst = min(worst, min(abs(b - a) for a, b in zip(levels, levels[1:])))
    return worst, len(crossings)


def toggle_body(cell, corner, pin, frequency, load_cell, load=TOGGLE_LOAD):
    period = 1 / frequency
    low, high = cell.level(pin, corner)
    pin_n = cell.pairs[pin]
    width = period / 2 - TOGGLE_EDGE
    lines = [f"v{pin.lower()} {pin} 0 pulse({low:g} {high:g} {period / 4:.6g} {TOGGLE_EDGE:g} "
             f"{TOGGLE_EDGE:g} {width:.6g} {period:.6g})",
             f"v{pin_n.lower()} {pin_n} 0 pulse({high:g} {low:g} {period / 4:.6g} {TOGGLE_EDGE:g} "
             f"{TOGGLE_EDGE:g} {width:.6g} {period:.6g})"]
    side = cell.side(pin)
    for other, other_n in cell.pairs.items():
        if other != pin:
            low, high = cell.level(other, corner)
            true, false = (high, low) if side[other] else (low, high)
            lines.append(f"v{other.lower()} {other} 0 {true:g}")
            lines.append(f"v{other_n.lower()} {other_n} 0 {false:g}")
    out, out_n = next(iter(cell.outputs.items()))
    if load_cell:
        lines.append(f"xload {out} {out_n} load_z load_zn VBN VDD VSS {load_cell}")
    lines.append(f"cload_z {out} 0 {load:g}")
    lines.append(f"cload_zn {out_n} 0 {load:g}")
    stop = period * (TOGGLE_PERIODS + 0.25)
    lines.append(tran(stop, [f"v({out})", f"v({out_n})"]))
    return "\n".join(lines), period, stop


def toggle_opening(runner, cell, corner, netlists, pin, frequency, load_pf=None):
    """Opening (V) and crossings of one run at a frequency (GHz): into one x1 input
    and 5 fF, or into load_pf alone. Raises NoBits where the output stops."""
    if load_pf is None:
        body, period, stop = toggle_body(cell, corner, pin, frequency * 1e9, "cml_buf_x1")
        title = f"toggle of {pin} at {frequency:.4f} GHz"
    else:
        body, period, stop = toggle_body(cell, corner, pin, frequency * 1e9, None, load_pf * 1e-12)
        title = f"toggle of {pin} at {frequency:.4f} GHz into {load_pf:.5f} pF"
    text = deck(cell, corner, netlists, body, title)
    _, outputs = runner.run(text, corner.name, ["wave.txt"])
    waves = Waves(outputs["wave.txt"])
    out, out_n = next(iter(cell.outputs.items()))
    return opening(waves, out, out_n, period * TOGGLE_SKIP / 2, stop)


def toggle_passes(runner, cell, corner, netlists, pin, frequency, load_pf=None):
    try:
        return judged(*toggle_opening(runner, cell, corner, netlists, pin, frequency, load_pf))
    except NoBits:
        return False


def once_a_bit(crossings, expected=2 * (TOGGLE_PERIODS - TOGGLE_SKIP / 2)):
    """The output crosses once a bit, give or take the window's ends."""
    return abs(crossings - expected) <= 1


def judged(worst, crossings):
    return once_a_bit(crossings) and worst >= MIN_SWING


def max_load(runner, cell, corner, netlists, pin):
    """Largest load (pF) on each output that still opens the minimum swing at the cell's rate."""
    good, bad = LOAD_BRACKET
    return bisect(lambda load: toggle_passes(runner, cell, corner, netlists, pin, cell.rate, load),
                  good, bad)


def toggle_rate(runner, cell, corner, netlists, pin):
    """Highest square-wave frequency (GHz) at which every bit opens the minimum swing."""
    good, bad = TOGGLE_BRACKET
    return bisect(lambda frequency: toggle_passes(runner, cell, corner, netlists, pin, frequency),
                  good, bad)
