#-------------------------------------------------------------------------------
# test_characterise.py  runner, waveforms, bisection and openings
#-------------------------------------------------------------------------------

import json
import math
import sys
from pathlib import Path

import pytest

from ignis_cml.characterise import CharacteriseError, cells, library
from ignis_cml.characterise import __main__ as characterise
from ignis_cml.characterise.runner import Result, Runner
from ignis_cml.characterise.search import bisect
from ignis_cml.characterise.waveform import SETTLED, Waves, edge

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "characterise"
FAKE  = [sys.executable, str(CASES / "fake_ngspice.py")]


@pytest.fixture
def runner(tmp_path):
    made = Runner(tmp_path, workers=2, ceiling=3, command=FAKE)
    yield made
    made.close()


def table(times, **columns):
    names = ["time"] + [f"v({name})" for name in columns]
    rows = [" ".join(names)]
    for index, time in enumerate(times):
        rows.append(" ".join(f"{value:.9g}" for value in [time] + [column[index] for column in columns.values()]))
    return "\n".join(rows) + "\n"


#=== Runner ====================================================================


def test_ceiling_allows_its_count_and_stops_one_past(runner):
    for _ in range(3):
        runner.run("* deck\n*fake say x = 1\n", "tt")
    runner.run("* deck\n*fake say x = 1\n", "ss")
    with pytest.raises(CharacteriseError, match="past the ceiling"):
        runner.run("* deck\n", "tt")
    assert runner.count("tt") == 3
    assert runner.count("ss") == 1


def test_figures_are_read(runner):
    result, _ = runner.run("* deck\n*fake say x = 1.5\n*fake say y = -2e-3\n", "tt")
    assert result.figures(["x", "y"]) == {"x": 1.5, "y": -2e-3}


@pytest.mark.parametrize("lines, message", [
    (["x = 1"], "printed no y"),
    (["x = 1", "y = 2", "y = 3"], "printed twice"),
    (["x = 1", "y = nothing"], "no number"),
])
def test_bad_figures_fail(lines, message):
    with pytest.raises(CharacteriseError, match=message):
        Result("\n".join(lines), ".").figures(["x", "y"])


# ngspice prints a failed measurement or a division by zero as NAN or INF, in
# either case and with either sign
NON_FINITE = ["nan", "NAN", "-NAN", "-nan", "inf", "INF", "-INF", "+inf"]


@pytest.mark.parametrize("text", NON_FINITE)
def test_non_finite_figure_fails(text):
    with pytest.raises(CharacteriseError, match="not finite"):
        Result(f"x = 1\ny = {text}", ".").figures(["x", "y"])


@pytest.mark.parametrize("text", ["-NAN", "INF", "-INF"])
def test_bias_current_that_is_no_number_fails(tmp_path, text):
    printing = [sys.executable, "-c", f"print('supply = {text}'); print('vbn = 0.9')"]
    made = Runner(tmp_path, workers=1, ceiling=1, command=printing)
    corner = library.Corner("tt", "tt", 1.2, 25)
    cell = library.Cell("cml_bias_x1", ["VBN", "VDD", "VSS"], {}, {}, {}, [], "")
    try:
        with pytest.raises(CharacteriseError, match="supply is not finite"):
            cells.bias_static(made, cell, corner, [])
    finally:
        made.close()


def test_missing_output_file_fails(runner):
    with pytest.raises(CharacteriseError, match="wrote no wave.txt"):
        runner.run("* deck\n", "tt", ["wave.txt"])


def test_output_file_is_taken(runner):
    _, outputs = runner.run(f"* deck\n*fake copy wave.txt {CASES / 'rising.txt'}\n", "tt", ["wave.txt"])
    assert outputs["wave.txt"] == (CASES / "rising.txt").read_text()


@pytest.mark.parametrize("lines", [["*fake exit 1"], ["*fake say Error: no such model"],
                                   ["*fake say doAnalyses: TRAN:  Timestep too small"]])
def test_failed_ngspice_fails(runner, lines):
    with pytest.raises(CharacteriseError, match="ngspice failed"):
        runner.run("* deck\n" + "\n".join(lines) + "\n", "tt")


def test_stale_output_is_not_taken(runner):
    runner.run(f"* deck\n*fake copy wave.txt {CASES / 'rising.txt'}\n", "tt", ["wave.txt"])
    runner.run(f"* deck\n*fake copy wave.txt {CASES / 'rising.txt'}\n", "tt", ["wave.txt"])
    with pytest.raises(CharacteriseError, match="wrote no wave.txt"):
        runner.run("* deck\n", "tt", ["wave.txt"])


#=== Waveforms =================================================================


@pytest.mark.parametrize("name, message", [
    ("short_row.txt", "no samples|values"),
    ("garbled_value.txt", "holds 'abc'"),
    ("garbled_header.txt", "header is garbled"),
    ("time_back.txt", "does not increase"),
    ("nan_value.txt", "holds 'nan'"),
])
def test_garbled_waveforms_fail(name, message):
    with pytest.raises(CharacteriseError, match=message):
        Waves((CASES / name).read_text())


def test_empty_waveform_fails():
    with pytest.raises(CharacteriseError, match="no samples"):
        Waves("")


def test_missing_column_fails():
    with pytest.raises(CharacteriseError, match="no column v\\(q\\)"):
        Waves((CASES / "rising.txt").read_text())["v(q)"]


def test_edge_of_a_straight_ramp():
    waves = Waves((CASES / "rising.txt").read_text())
    got = edge(waves, "v(z)", 1e-10, 2e-9)
    assert got["rises"]
    assert got["first"] == pytest.approx(0.88)
    assert got["last"] == pytest.approx(1.18)
    assert got["mid"] == pytest.approx(2.5e-10)
    assert got["slew"] == pytest.approx(0.6e-10)


def test_edge_falls():
    times = [0, 1e-10, 2e-10, 1e-9]
    waves = Waves(table(times, z=[1.2, 1.2, 0.9, 0.9]))
    got = edge(waves, "v(z)", 0, 1e-9)
    assert not got["rises"]
    assert got["mid"] == pytest.approx(1.5e-10)
    assert got["slew"] == pytest.approx(0.6e-10)


@pytest.mark.parametrize("share, settled", [(SETTLED * 0.98, True), (SETTLED * 1.02, False)])
def test_edge_must_settle(share, settled):
    # The last tenth of the window still moves by share of the swing.
    times = [0, 1e-10, 2e-10, 0.9e-9, 1e-9]
    waves = Waves(table(times, z=[0.9, 0.9, 1.2 - 0.3 * share, 1.2 - 0.3 * share, 1.2]))
    if settled:
        edge(waves, "v(z)", 0, 1e-9)
    else:
        with pytest.raises(CharacteriseError, match="not settled"):
            edge(waves, "v(z)", 0, 1e-9)


def test_edge_that_never_moves_fails():
    waves = Waves(table([0, 1e-9], z=[1.2, 1.2]))
    with pytest.raises(CharacteriseError, match="does not move"):
        edge(waves, "v(z)", 0, 1e-9)


def test_charge_of_a_current_pulse():
    waves = Waves(table([0, 1e-10, 2e-10, 3e-10], i=[0, 1e-4, 1e-4, 0]).replace("v(i)", "i(va)"))
    assert waves.integral("i(va)", 0, 3e-10) == pytest.approx(2e-14)
    assert waves.integral("i(va)", 1e-10, 2e-10) == pytest.approx(1e-14)


#=== Bisection =================================================================


@pytest.mark.parametrize("good, bad", [(0.5, 8.0), (8.0, 0.5)])
def test_bisection_either_order(good, bad):
    calls = []
    boundary = 2.3

    def passes(value):
        calls.append(value)
        return value <= boundary if good < bad else value >= boundary

    found = bisect(passes, good, bad)
    assert len(calls) == 12
    assert abs(found - boundary) <= abs(bad - good) / 2 ** 10
    assert passes(found)


def test_bracket_whose_good_end_fails():
    with pytest.raises(CharacteriseError, match="passing end 0.5 fails"):
        bisect(lambda value: value < 0.4, 0.5, 8.0)


def test_bracket_whose_bad_end_passes():
    with pytest.raises(CharacteriseError, match="failing end 8 passes"):
        bisect(lambda value: value < 8.1, 0.5, 8.0)


def test_bracket_just_inside_either_end():
    assert bisect(lambda value: value <= 0.5, 0.5, 8.0) == pytest.approx(0.5)
    assert bisect(lambda value: value < 8.0, 0.5, 8.0) == pytest.approx(8.0 - 7.5 / 1024)


#=== Openings at speed =========================================================


def square(bits, high=1.18, low=0.88, step=1e-12, bit=100e-12, short=None):
    """Differential pair of first-order edges; short = (bit index, level it reaches)."""
    times, z, zn = [], [], []
    level = low
    total = len(bits) * bit
    time = 0.0
    tau = 10e-12
    while time <= total:
        index = min(int(time / bit), len(bits) - 1)
        target = high if bits[index] else low
        if short and index == short[0]:
            target = short[1]
        level = target + (level - target) * math.exp(-step / tau)
        times.append(time)
        z.append(level)
        zn.append(high + low - level)
        time += step
    return Waves(table(times, z=z, zn=zn))


def test_opening_of_a_clean_toggle():
    waves = square([0, 1] * 8)
    worst, crossings = cells.opening(waves, "z", "zn", 150e-12, 1.6e-9)
    # A first-order edge sampled a quarter period after its crossing opens
    # the swing times 1 - exp(-T/4 tau).
    assert worst == pytest.approx(0.30 * (1 - math.exp(-50e-12 / 10e-12)), abs=5e-4)
    assert crossings == 14


def test_one_short_bit_fails_though_peak_to_peak_passes():
    waves = square([0, 1] * 8, short=(9, 1.12))
    worst, _ = cells.opening(waves, "z", "zn", 150e-12, 1.6e-9)
    levels = waves["v(z)"]
    assert max(levels) - min(levels) > 0.29
    assert worst < 0.25


@pytest.mark.parametrize("order", [("z", "zn"), ("zn", "z")])
def test_opening_takes_the_worse_output(order):
    # zn alone has a short bit, so the worst must come from it in either order.
    clean = square([0, 1] * 8)
    bad = square([0, 1] * 8, short=(9, 0.95))
    waves = Waves(table(clean.time, z=clean["v(z)"], zn=bad["v(zn)"]))
    first, second = order
    worst, _ = cells.opening(waves, first, second, 150e-12, 1.6e-9)
    assert worst < 0.25


@pytest.mark.parametrize("worst, crossings, passes", [
    (0.25, 16, True), (0.2499, 16, False),
    (0.30, 15, True), (0.30, 17, True),
    (0.30, 14, False), (0.30, 18, False),
    (0.30, 8, False), (0.30, 32, False),
])
def test_toggle_judgement_at_its_limits(worst, crossings, passes):
    # Ten periods less the two left out give sixteen crossings; half of them is
    # an output at half the rate, twice as many one at double the rate.
    assert cells.judged(worst, crossings) is passes


def test_no_toggle_has_no_bits():
    waves = square([1] * 16)
    with pytest.raises(CharacteriseError, match="no bits"):
        cells.opening(waves, "z", "zn", 150e-12, 1.6e-9)


#=== Arc sense =================================================================


def test_output_against_its_sense_fails():
    cell = library.Cell("cml_buf_x1", ["A", "A_N", "Z", "Z_N", "VBN", "VDD", "VSS"], {"A": "A_N"},
                        {"Z": "Z_N"}, {"Z": "A", "Z_N": "!A"},
                        [("A", "Z", "positive_unate"), ("A", "Z_N", "negative_unate")], "",
                        {"A": ["vdd - 0.25", "vdd - 0.04"]})
    corner = library.Corner("tt", "tt", 1.2, 25)
    start, window, ramp = cells.START, cells.WINDOW, 20e-12
    times = [0, start, start + ramp, start + 100e-12, start + window, start + window + ramp,
             start + window + 100e-12, start + 2 * window]
    high, low = 1.18, 0.88
    # Z falls on the rising edge of A: the sense is swapped.
    z = [high, high, high, low, low, low, high, high]
    zn = [low, low, low, high, high, high, low, low]
    a = [0.95, 0.95, 1.16, 1.16, 1.16, 0.95, 0.95, 0.95]
    text = table(times, a=a, a_n=[2.11 - value for value in a], z=z, z_n=zn)
    text = text.replace("\n", " 0 0\n").replace("v(z_n) 0 0", "v(z_n) i(va) i(va_n)", 1)
    with pytest.raises(CharacteriseError, match="against its positive_unate sense"):
        cells.arc_measure(cell, corner, "A", text, ramp)


def test_cut_waveform_is_refused_not_read_as_no_toggle():
    waves = square([0, 1] * 8)
    with pytest.raises(CharacteriseError, match="waveform spans") as raised:
        cells.opening(waves, "z", "zn", 150e-12, 2.0e-9)
    assert not isinstance(raised.value, cells.NoBits)


def test_no_toggle_is_a_measured_failure():
    with pytest.raises(cells.NoBits):
        cells.opening(square([1] * 16), "z", "zn", 150e-12, 1.6e-9)


#=== Functions and side states =================================================

AND2 = library.Cell("cml_and2_x1", ["A", "A_N", "B", "B_N", "Z", "Z_N", "VBN", "VDD", "VSS"],
                    {"A": "A_N", "B": "B_N"}, {"Z": "Z_N"}, {"Z": "A&B", "Z_N": "!(A&B)"},
                    [("A", "Z", "positive_unate"), ("A", "Z_N", "negative_unate"),
                     ("B", "Z", "positive_unate"), ("B", "Z_N", "negative_unate")], "",
                    {pin: ["vdd - 0.25", "vdd - 0.04"] for pin in ("A", "A_N", "B", "B_N")})
TT = library.Corner("tt", "tt", 1.2, 25)


@pytest.mark.parametrize("function, values, result", [
    ("A&B",       {"A": 1, "B": 1}, 1),
    ("A&B",       {"A": 1, "B": 0}, 0),
    ("!(A&B)",    {"A": 1, "B": 1}, 0),
    ("!(A&B)",    {"A": 0, "B": 1}, 1),
    ("A|B&C",     {"A": 1, "B": 0, "C": 0}, 1),
    ("A|B&C",     {"A": 0, "B": 1, "C": 0}, 0),
    ("A^B&C",     {"A": 1, "B": 1, "C": 0}, 1),
    ("!A^B",      {"A": 0, "B": 1}, 0),
    ("(A|B)&!C",  {"A": 0, "B": 1, "C": 0}, 1),
])
def test_evaluate(function, values, result):
    assert library.evaluate(function, values) == result


@pytest.mark.parametrize("function, message", [
    ("A&",    "ends early"),
    ("A&&B",  "names &"),
    ("A B",   "left over"),
    ("(A&B",  "ends early"),
    ("A&C",   "names C"),
    ("A+B",   "not read"),
    ("A&B)",  "left over"),
])
def test_garbled_function_fails(function, message):
    with pytest.raises(CharacteriseError, match=message):
        library.evaluate(function, {"A": 1, "B": 0})


def test_side_state_of_each_and2_input():
    assert AND2.side("A") == {"B": 1}
    assert AND2.side("B") == {"A": 1}


@pytest.mark.parametrize("function", ["A^B", "A"])
def test_side_state_must_be_one(function):
    cell = library.Cell("two", [], {"A": "A_N", "B": "B_N"}, {"Z": "Z_N"},
                        {"Z": function, "Z_N": f"!({function})"}, [], "")
    with pytest.raises(CharacteriseError, match="side states"):
        cell.side("B")


def levels_of(lines, name):
    (line,) = [line for line in lines if line.split()[:2] == [f"v{name.lower()}", name]]
    return line


def test_arc_deck_holds_the_other_input_at_its_side_state():
    lines = cells.sources(AND2, TT, "A", [(0, 0), (1e-9, 1)])
    assert levels_of(lines, "B").split()[3] == "1.16"
    assert levels_of(lines, "B_N").split()[3] == "0.95"
    lines = cells.sources(AND2, TT, "B", [(0, 0), (1e-9, 1)])
    assert levels_of(lines, "A").split()[3] == "1.16"
    assert levels_of(lines, "A_N").split()[3] == "0.95"


def test_toggle_deck_holds_the_other_input_at_its_side_state():
    body, _, _ = cells.toggle_body(AND2, TT, "B", 1e9, "cml_buf_x1")
    lines = body.splitlines()
    assert levels_of(lines, "A").split()[3] == "1.16"
    assert levels_of(lines, "A_N").split()[3] == "0.95"


def test_undriven_deck_sits_low():
    lines = cells.sources(AND2, TT)
    assert levels_of(lines, "A").split()[3] == "0.95"
    assert levels_of(lines, "B").split()[3] == "0.95"


#=== Worst levels over the states ==============================================

def found_with(levels):
    """A characterisation result whose static part holds the given (Z, Z_N) per state."""
    states = [{"state": {"A": index & 1, "B": index >> 1}, "current": 100e-6,
               "levels": {"Z": z, "Z_N": zn}} for index, (z, zn) in enumerate(levels)]
    delay = [[1e-11] * len(cells.LOADS) for _ in cells.SLEWS]
    return {"static": {"states": states, "vbn": 0.5},
            "tables": {"delay": {("A", "Z", "rise"): delay}, "capacitance": {}},
            "toggle_ghz": {"A": 2.0}, "max_load_pf": {"A": 0.02}}


# Z is high only with A = B = 1. Its worst low is the highest of the three
# low states, wherever that state stands; Z_N's worst high likewise.
@pytest.mark.parametrize("order", [0, 1, 2])
def test_summary_takes_the_worst_low_state_in_any_place(order):
    from ignis_cml.characterise.__main__ import summary
    lows = [0.88, 0.87, 0.86]
    lows[order], lows[0] = lows[0], lows[order]
    highs = [1.17, 1.165, 1.175]
    levels = [(lows[index], highs[index]) for index in range(3)] + [(1.18, 0.85)]
    found = summary(AND2, TT, found_with(levels))
    assert found["vol_drop_mv"] == pytest.approx(1.2e3 - 880.0)
    assert found["voh_drop_mv"] == pytest.approx(1.2e3 - 1165.0)
    # Z: 1180 - 880 = 300 mV; Z_N: 1165 - 850 = 315 mV
    assert found["swing_mv"] == pytest.approx(300.0)


def test_summary_refuses_an_output_stuck_in_every_state():
    from ignis_cml.characterise.__main__ import summary
    with pytest.raises(CharacteriseError, match="holds one level"):
        summary(library.Cell("stuck", [], {"A": "A_N", "B": "B_N"}, {"Z": "Z_N"},
                             {"Z": "A|!A", "Z_N": "A&!A"}, [], ""),
                TT, found_with([(1.18, 0.85)] * 4))


#=== Rates of max_capacitance ==================================================


@pytest.mark.parametrize("name, rate", [("cml_buf_x1", 1.28), ("cml_and2_x1", 1.28)])
def test_rate_of_max_capacitance(name, rate):
    assert library.cell(name, "signoff/cml.toml", ROOT).rate == rate


def test_cell_without_a_rate_is_refused(monkeypatch):
    monkeypatch.delitem(library.RATE, "cml_and2_x1")
    with pytest.raises(CharacteriseError, match="no cell of the characteriser"):
        library.cell("cml_and2_x1", "signoff/cml.toml", ROOT)


# Both cells take the clock rate, so the and2 is given a rate of its own here
# to tell the cell's rate from a constant.
def test_max_load_searches_at_the_cells_rate(monkeypatch):
    monkeypatch.setitem(library.RATE, "cml_and2_x1", 0.64)
    seen = []
    monkeypatch.setattr(cells, "toggle_passes",
                        lambda runner, cell, corner, paths, pin, rate, load: seen.append(rate) or load < 0.01)
    found = cells.max_load(None, library.cell("cml_and2_x1", "signoff/cml.toml", ROOT), TT, [], "A")
    assert set(seen) == {0.64}
    assert found == pytest.approx(0.01, abs=0.0002)


#=== Progress ==================================================================
# The buffer has one input pair, the and2 two: 30 table runs and two
# bisections of 12 runs each per pair, with the static and VBN runs, and one
# run for the bias cell.

def test_planned_runs_by_hand():
    buf = library.Cell("cml_buf_x1", [], {"A": "A_N"}, {"Z": "Z_N"}, {}, [], "")
    and2 = library.Cell("cml_and2_x1", [], {"A": "A_N", "B": "B_N"}, {"Z": "Z_N"}, {}, [], "")
    bias = library.Cell("cml_bias_x1", [], {}, {}, {}, [], "")
    assert [cells.planned(cell) for cell in (buf, and2, bias)] == [56, 110, 1]


@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_planned_runs_are_the_runs_taken(corner):
    path = ROOT / "build" / "lib" / f"ignis_cml_{corner}.json"
    assert path.is_file(), f"{path} is missing: run make extract characterise"
    report = json.loads(path.read_text())
    described = [library.cell(name, "signoff/cml.toml", ROOT) for name in report["cells"]]
    assert sum(cells.planned(cell) for cell in described) == report["runs"]


class CountingRunner:
    def __init__(self):
        self.decks = []

    def submit(self, deck, corner, outputs=()):
        self.decks.append(deck)
        return Done()


class Done:
    def result(self):
        return "result"


def test_tally_counts_runs_and_submissions():
    inner = CountingRunner()
    tally = characterise.Tally(inner)
    assert tally.run("a", "tt") == "result"
    tally.submit("b", "tt")
    assert tally.runs == 2 and inner.decks == ["a", "b"]


@pytest.mark.parametrize("order", [("cml_buf_x1", "cml_and2_x1"), ("cml_and2_x1", "cml_buf_x1")])
def test_progress_adds_up_in_either_order(order):
    pairs = {"cml_buf_x1": {"A": "A_N"}, "cml_and2_x1": {"A": "A_N", "B": "B_N"}}
    runs = {"cml_buf_x1": 56, "cml_and2_x1": 110}
    progress = characterise.Progress(2, 166)
    lines = []
    for name in order:
        tally = characterise.Tally(CountingRunner())
        tally.runs = runs[name]
        cell = library.Cell(name, [], pairs[name], {"Z": "Z_N"}, {}, [], "")
        lines.append(progress.line("tt", cell, tally))
    first, second = order
    assert lines[0] == (f"characterise: tt {first} done, {runs[first]} of {runs[first]} planned "
                        f"runs (1 of 2 cells and corners, {runs[first]} of 166 runs)")
    assert lines[1].endswith("(2 of 2 cells and corners, 166 of 166 runs)")
