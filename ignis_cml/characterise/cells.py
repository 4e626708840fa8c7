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

CONSTRAINT_SLEWS   = (0.06,)                      # ns, constrained and related pin
CONSTRAINT_BRACKET = (0.6e-9, -0.3e-9)            # s, passing end first
CONSTRAINT_EDGE    = 1.5e-9                       # enable edge, and the read after it
STORED             = 0.5                          # share of the settled difference


def middle():
    """Input slew (ns) and load (pF) of the table point near a fan-out of one."""
    return SLEWS[MIDDLE[0]], LOADS[MIDDLE[1]]


def planned(cell):
    """ngspice runs of one cell at one corner: the tables, two bisections of
    STEPS from a checked bracket per toggled input, a latch's setup and hold
    bisections, and the static and VBN runs."""
    if not cell.pairs:
        return 1
    runs = len(cell.pairs) * len(SLEWS) * len(LOADS) + len(cell.toggled) * 2 * (2 + STEPS) + 2
    if cell.latch:
        runs += 2 * 2 * len(CONSTRAINT_SLEWS) ** 2 * (2 + STEPS)
    return runs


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


def pair_sources(names, nodes, points, low, high):
    """A pwl source on a true pin and the mirrored one on its complement, from
    points of (time, share of the way from low to high)."""
    true = [(time, low + share * (high - low)) for time, share in points]
    false = [(time, high - share * (high - low)) for time, share in points]
    return [f"{names[0]} {nodes[0]} 0 {pwl(true)}", f"{names[1]} {nodes[1]} 0 {pwl(false)}"]


def input_sources(cell, corner, pin, points):
    pin_n = cell.pairs[pin]
    return pair_sources((f"v{pin.lower()}", f"v{pin_n.lower()}"), (pin, pin_n), points,
                        *cell.level(pin, corner))


def output_loads(cell, load_pf):
    lines = []
    for out, out_n in cell.outputs.items():
        lines.append(f"cload_{out.lower()} {out} 0 {load_pf * 1e-12:g}")
        lines.append(f"cload_{out_n.lower()} {out_n} 0 {load_pf * 1e-12:g}")
    return lines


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
            lines += pair_sources((f"v{pin.lower()}", f"v{pin_n.lower()}"), (pin, pin_n), points,
                                  low, high)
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
    lines = sources(cell, corner, pin, points) + output_loads(cell, load_pf)
    vectors = [f"v({pin})" for pin in cell.ports if pin not in ("VDD", "VSS", "VBN")]
    vectors += [f"i(v{pin.lower()})" for pair in cell.pairs.items() for pin in pair]
    lines.append(tran(fall + WINDOW, vectors))
    return "\n".join(lines), ramp


def entry(got, middle):
    """Delay from the input's middle, slew and settled levels of one output edge."""
    return got["mid"] - middle, got["slew"], got["first"], got["last"]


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
            found["tables"][(out, "rise" if got["rises"] else "fall")] = entry(got, middle)
        swing = high - low
        charge = waves.integral(f"i(v{pin.lower()})", start, stop)
        charge_n = waves.integral(f"i(v{pin_n.lower()})", start, stop)
        found["charge"][(pin, name)] = abs(charge) / swing
        found["charge"][(pin_n, "fall" if rising else "rise")] = abs(charge_n) / swing
    return found


#=== Enable arcs of a latch ====================================================
# The latch closes on the old value, D turns, and the enable opens it again:
# once with D rising, once with D falling, in one run.

HOLDING = WINDOW


def enable_times():
    """Closing, data and opening edges of the two halves of an enable run."""
    halves = []
    for index in range(2):
        close = START + index * (HOLDING + WINDOW)
        halves.append((close, close + HOLDING / 2, close + HOLDING))
    return halves


def enable_body(cell, corner, slew_ns, load_pf):
    enable, data = cell.latch
    ramp = slew_ns * 1e-9 / RAMP
    halves = enable_times()
    stop = halves[-1][2] + WINDOW
    clock, value = [(0, 1)], [(0, 0)]
    for index, (close, turn, open_) in enumerate(halves):
        old, new = index, 1 - index
        clock += [(close, 1), (close + ramp, 0), (open_, 0), (open_ + ramp, 1)]
        value += [(turn, old), (turn + ramp, new)]
    clock.append((stop, 1))
    value.append((stop, value[-1][1]))
    lines = input_sources(cell, corner, enable, clock) + input_sources(cell, corner, data, value)
    lines += output_loads(cell, load_pf)
    vectors = [f"v({pin})" for pin in cell.ports if pin not in ("VDD", "VSS", "VBN")]
    vectors += [f"i(v{pin.lower()})" for pin in (enable, cell.pairs[enable])]
    lines.append(tran(stop, vectors))
    return "\n".join(lines), ramp


def enable_measure(cell, corner, text, ramp):
    """Delays and slews from the opening edges, and the enable pins' charges."""
    enable, _ = cell.latch
    enable_n = cell.pairs[enable]
    low, high = cell.level(enable, corner)
    waves = Waves(text)
    found = {"tables": {}, "charge": {}}
    for index, (close, _, open_) in enumerate(enable_times()):
        rising = index == 0
        stop = open_ + WINDOW
        middle = open_ + ramp / 2
        for related, out, _ in cell.arcs:
            if related != enable:
                continue
            got = edge(waves, f"v({out})", open_, stop)
            expected = rising == (cell.functions[out] == "IQ")
            if got["rises"] != expected:
                raise CharacteriseError(f"{cell.name}: {out} {'rises' if got['rises'] else 'falls'} "
                                        f"when {enable} opens on {'a rising' if rising else 'a falling'} "
                                        f"data input")
            found["tables"][(out, "rise" if got["rises"] else "fall")] = entry(got, middle)
        if index == 0:
            swing = high - low
            for start, end, edge_name in ((open_, stop, "rise"),
                                          (close, close + HOLDING / 2, "fall")):
                charge = waves.integral(f"i(v{enable.lower()})", start, end)
                charge_n = waves.integral(f"i(v{enable_n.lower()})", start, end)
                found["charge"][(enable, edge_name)] = abs(charge) / swing
                found["charge"][(enable_n, "fall" if edge_name == "rise" else "rise")] = \
                    abs(charge_n) / swing
    return found


def tables(runner, cell, corner, netlists):
    jobs = {}
    for pin in cell.pairs:
        for i, slew in enumerate(SLEWS):
            for j, load in enumerate(LOADS):
                if cell.latch and pin == cell.latch[0]:
                    body, ramp = enable_body(cell, corner, slew, load)
                    text = deck(cell, corner, netlists, body, f"opening arcs of {pin}, slew "
                                f"{slew} ns, load {load} pF")
                    jobs[(pin, i, j)] = (runner.submit(text, corner.name, ["wave.txt"]), ramp)
                    continue
                body, ramp = arc_body(cell, corner, pin, slew, load)
                text = deck(cell, corner, netlists, body, f"arcs of {pin}, slew {slew} ns, load {load} pF")
                jobs[(pin, i, j)] = (runner.submit(text, corner.name, ["wave.txt"]), ramp)
    result = {"delay": {}, "slew": {}, "capacitance": {}}
    for (pin, i, j), (job, ramp) in jobs.items():
        _, outputs = job.result()
        if cell.latch and pin == cell.latch[0]:
            found = enable_measure(cell, corner, outputs["wave.txt"], ramp)
        else:
            found = arc_measure(cell, corner, pin, outputs["wave.txt"], ramp)
        for (out, kind), (delay, slew, _, _) in found["tables"].items():
            result["delay"].setdefault((pin, out, kind), [[None] * len(LOADS) for _ in SLEWS])[i][j] = delay
            result["slew"].setdefault((pin, out, kind), [[None] * len(LOADS) for _ in SLEWS])[i][j] = slew
        if (i, j) == MIDDLE:
            result["capacitance"].update(found["charge"])
    return result


#=== Supply current and levels =================================================

def states(cell):
    """Input states, and for a latch the stored value IQ: open with D stored, or
    closed on either value with D either way."""
    pins = list(cell.pairs)
    if cell.latch:
        enable, data = cell.latch
        found = [{data: value, enable: 1, "IQ": value, "IQN": 1 - value} for value in (0, 1)]
        found += [{data: value, enable: 0, "IQ": stored, "IQN": 1 - stored}
                  for stored in (0, 1) for value in (0, 1)]
        return found
    return [{pin: (index >> bit) & 1 for bit, pin in enumerate(pins)}
            for index in range(2 ** len(pins))]


LATCH_CLOSE = 1e-9
LATCH_TURN  = 1.5e-9
LATCH_READ  = 3e-9


def latch_sources(cell, corner, index, state, nodes):
    """A closed state is reached by opening on the stored value, closing at
    LATCH_CLOSE and turning D to its state at LATCH_TURN."""
    enable, data = cell.latch
    lines = []
    for pin, pin_n in cell.pairs.items():
        low, high = cell.level(pin, corner)
        if pin == enable:
            points = [(0, 1)] if state[enable] else [(0, 1), (LATCH_CLOSE, 1),
                                                     (LATCH_CLOSE + TOGGLE_EDGE, 0)]
        else:
            points = [(0, state["IQ"]), (LATCH_TURN, state["IQ"]),
                      (LATCH_TURN + TOGGLE_EDGE, state[data])]
        lines += pair_sources((f"vs{index}_{pin.lower()}", f"vs{index}_{pin_n.lower()}"),
                              (nodes[pin], nodes[pin_n]), points, low, high)
    return lines


def static(runner, cell, corner, netlists):
    """Supply current and output levels in every state: operating points, or
    for a latch the end of a transient that sets each state."""
    lines = []
    names = ["vbn"]
    last = "[length(time) - 1]" if cell.latch else ""
    echoes = ['echo "vbn = $&vbn_op"']
    lets = [f"let vbn_op = v(VBN){last}"]
    for index, state in enumerate(states(cell)):
        nodes = {pin: f"s{index}_{pin}" for pin in cell.ports}
        nodes["VBN"], nodes["VSS"] = "VBN", "VSS"
        if cell.latch:
            lines += latch_sources(cell, corner, index, state, nodes)
        else:
            for pin, pin_n in cell.pairs.items():
                low, high = cell.level(pin, corner)
                on, off = (high, low) if state[pin] else (low, high)
                lines.append(f"vs{index}_{pin.lower()} {nodes[pin]} 0 {on:g}")
                lines.append(f"vs{index}_{pin_n.lower()} {nodes[pin_n]} 0 {off:g}")
        lines.append(f"vs{index}_vdd {nodes['VDD']} 0 {{vdd}}")
        lines.append(f"xs{index} {' '.join(nodes[pin] for pin in cell.ports)} {cell.name}")
        lets.append(f"let supply{index} = -i(vs{index}_vdd){last}")
        echoes.append(f'echo "supply{index} = $&supply{index}"')
        names.append(f"supply{index}")
        for out, out_n in cell.outputs.items():
            for pin in (out, out_n):
                lets.append(f"let level{index}_{pin.lower()} = v({nodes[pin]}){last}")
                echoes.append(f'echo "level{index}_{pin.lower()} = $&level{index}_{pin.lower()}"')
                names.append(f"level{index}_{pin.lower()}")
    analysis = [".option method=gear", ".control", "set num_threads=1",
                f"tran {STEP} {LATCH_READ:g} 0 {STEP}"] if cell.latch else \
        [".control", "set num_threads=1", "op"]
    body = "\n".join(lines + analysis + lets + echoes + [".endc"])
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


#=== Setup and hold of a latch =================================================
# The latch is open on the old value. Setup moves D to the new value before
# the enable falls and asks that the new value is stored; hold moves D after
# the enable falls and asks that the old value is kept without the outputs
# moving by more than half their difference on the way. Offsets are between
# the 50 % points of the two edges, and positive on the constraint's side.

CONSTRAINT_CLOSE = START + 1.8e-9


def constraint_body(cell, corner, kind, rising, constrained_ns, related_ns, offset):
    enable, data = cell.latch
    new = 1 if rising else 0
    old = 1 - new
    close = CONSTRAINT_CLOSE
    turn = close - offset if kind == "setup" else close + offset
    enable_ramp = related_ns * 1e-9 / RAMP
    data_ramp = constrained_ns * 1e-9 / RAMP
    stop = close + CONSTRAINT_EDGE
    edges = {enable: [(0, 1), (close - enable_ramp / 2, 1), (close + enable_ramp / 2, 0),
                      (stop, 0)],
             data: [(0, old), (turn - data_ramp / 2, old), (turn + data_ramp / 2, new),
                    (stop, new)]}
    lines = [line for pin, points in edges.items()
             for line in input_sources(cell, corner, pin, points)]
    lines += output_loads(cell, LOADS[MIDDLE[1]])
    out, out_n = next(iter(cell.outputs.items()))
    lines.append(tran(stop, [f"v({out})", f"v({out_n})"]))
    return "\n".join(lines), stop


def stored(cell, text, stop, value, steady=False):
    """The latch holds value at stop: Q - Q_N has its sign and at least
    STORED of the difference it had while open at START. A steady output must
    also stay within STORED of that difference from its level at START."""
    waves = Waves(text)
    out, out_n = next(iter(cell.outputs.items()))
    before = waves.at(f"v({out})", START) - waves.at(f"v({out_n})", START)
    after = waves.at(f"v({out})", stop) - waves.at(f"v({out_n})", stop)
    if before == 0:
        raise CharacteriseError(f"{cell.name}: {out} and {out_n} are equal while open")
    wanted = 1 if value else -1
    if steady:
        moved = max(abs(waves[f"v({out})"][index] - waves[f"v({out_n})"][index] - before)
                    for index, time in enumerate(waves.time) if START <= time <= stop)
        if moved > STORED * abs(before):
            return False
    return after * wanted > 0 and abs(after) >= STORED * abs(before)


def constraint_passes(runner, cell, corner, netlists, kind, rising, constrained_ns,
                      related_ns, offset):
    body, stop = constraint_body(cell, corner, kind, rising, constrained_ns, related_ns, offset)
    title = (f"{kind} of {cell.latch[1]} {'rising' if rising else 'falling'} at "
             f"{offset * 1e12:.2f} ps")
    text = deck(cell, corner, netlists, body, title)
    _, outputs = runner.run(text, corner.name, ["wave.txt"])
    new = 1 if rising else 0
    if kind == "setup":
        return stored(cell, outputs["wave.txt"], stop, new)
    return stored(cell, outputs["wave.txt"], stop, 1 - new, steady=True)


def constraint(runner, cell, corner, netlists, kind, rising, constrained_ns, related_ns):
    """Least offset (s) that passes, by bisection from the checked bracket."""
    good, bad = CONSTRAINT_BRACKET
    return bisect(lambda offset: constraint_passes(runner, cell, corner, netlists, kind, rising,
                                                   constrained_ns, related_ns, offset),
                  good, bad)


def constraints(runner, cell, corner, netlists):
    """Setup and hold tables, {(kind, rise or fall): rows over the constrained
    slew of columns over the related slew}, in seconds."""
    from concurrent.futures import ThreadPoolExecutor
    points = [(kind, edge_name, i, j) for kind in ("setup", "hold") for edge_name in ("rise", "fall")
              for i in range(len(CONSTRAINT_SLEWS)) for j in range(len(CONSTRAINT_SLEWS))]
    with ThreadPoolExecutor(max_workers=len(points)) as threads:
        jobs = {point: threads.submit(constraint, runner, cell, corner, netlists, point[0],
                                      point[1] == "rise", CONSTRAINT_SLEWS[point[2]],
                                      CONSTRAINT_SLEWS[point[3]])
                for point in points}
        found = {}
        for (kind, edge_name, i, j), job in jobs.items():
            rows = found.setdefault((kind, edge_name), [[None] * len(CONSTRAINT_SLEWS)
                                                        for _ in CONSTRAINT_SLEWS])
            rows[i][j] = job.result()
    return found
