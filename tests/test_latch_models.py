#-------------------------------------------------------------------------------
# test_latch_models.py  latch decks, setup and hold, Liberty and Verilog
#-------------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from ignis_cml.characterise import CharacteriseError, cells, library, liberty, verilog
from ignis_cml.characterise.__main__ import summary
from ignis_cml.characterise.cells import CONSTRAINT_SLEWS, LOADS, SLEWS

ROOT   = Path(__file__).resolve().parents[1]
PINS   = ("D", "D_N", "G", "G_N", "Q", "Q_N")
LATCH  = library.Cell("cml_dlat_x1", list(PINS) + ["VBN", "VDD", "VSS"],
                      {"D": "D_N", "G": "G_N"}, {"Q": "Q_N"}, {"Q": "IQ", "Q_N": "IQN"},
                      [("D", "Q", "positive_unate"), ("D", "Q_N", "negative_unate"),
                       ("G", "Q", "rising_edge"), ("G", "Q_N", "rising_edge")], "",
                      {pin: ["vdd - 0.35", "vdd - 0.04"] for pin in PINS}, 87.09, 1.28, ("G", "D"))
TT     = library.Corner("tt", "tt", 1.2, 25)
HIGH   = 1.16
LOW    = 0.85


def pwl_points(line):
    numbers = [float(value) for value in re.search(r"pwl\(([^)]*)\)", line)[1].split()]
    return list(zip(numbers[::2], numbers[1::2]))


def source(body, name):
    (line,) = [line for line in body.splitlines() if line.split()[:2] == [f"v{name.lower()}", name]]
    return pwl_points(line)


def mid_time(points, low=LOW, high=HIGH):
    """Time at which a pwl passes the middle of the levels."""
    middle = (low + high) / 2
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 - middle) * (v1 - middle) < 0:
            return t0 + (middle - v0) / (v1 - v0) * (t1 - t0)
    raise AssertionError("the source never crosses its middle")


#=== Description ===============================================================


def test_the_configured_latch():
    cell = library.cell("cml_dlat_x1", "signoff/cml.toml", ROOT)
    assert cell.latch == ("G", "D")
    assert cell.toggled == ["D"]
    assert cell.rate == library.CLOCK_RATE


def test_data_side_state_is_open_and_the_enable_has_none():
    assert LATCH.side("D") == {"G": 1}
    with pytest.raises(CharacteriseError, match="only at an edge"):
        LATCH.side("G")


# Two input pairs of 30 table runs each, one toggled input with two
# bisections of 12, the static and VBN runs, and setup and hold for a rising
# and a falling D at each point of the constraint grid, 12 runs each.
def test_planned_runs_by_hand():
    assert cells.planned(LATCH) == 2 * 30 + 2 * 12 + 2 + 4 * 12
    assert len(CONSTRAINT_SLEWS) == 1


def test_states_open_and_closed():
    found = cells.states(LATCH)
    assert len(found) == 6
    assert all(state["IQ"] == state["D"] for state in found if state["G"])
    closed = {(state["IQ"], state["D"]) for state in found if not state["G"]}
    assert closed == {(0, 0), (0, 1), (1, 0), (1, 1)}


# Q's worst high is the lowest Q of the states storing 1, wherever that
# state stands, and the open and closed states count alike.
@pytest.mark.parametrize("order", [0, 1, 2])
def test_levels_take_the_stored_value(order):
    highs = [1.19, 1.185, 1.18]
    highs[order], highs[2] = highs[2], highs[order]
    states = []
    for state in cells.states(LATCH):
        q, q_n = (highs.pop(0), 0.72) if state["IQ"] else (0.72, 1.19)
        states.append({"state": state, "current": 115e-6, "levels": {"Q": q, "Q_N": q_n}})
    found = cells.worst_levels(LATCH, 1.2, states)
    assert found["voh_drop"] == pytest.approx(0.02)
    assert found["vol_drop"] == pytest.approx(0.48)
    assert found["swing"] == pytest.approx(1.18 - 0.72)


def test_closed_states_open_on_the_stored_value_then_turn_d():
    nodes = {pin: f"s4_{pin}" for pin in LATCH.ports}
    state = {"D": 0, "G": 0, "IQ": 1, "IQN": 0}
    lines = "\n".join(cells.latch_sources(LATCH, TT, 4, state, nodes))
    (enable,) = [line for line in lines.splitlines() if line.startswith("vs4_g ")]
    (data,) = [line for line in lines.splitlines() if line.startswith("vs4_d ")]
    assert pwl_points(enable)[0][1] == pytest.approx(HIGH)
    assert pwl_points(enable)[-1][1] == pytest.approx(LOW)
    assert mid_time(pwl_points(enable)) < mid_time(pwl_points(data)) < cells.LATCH_READ
    assert pwl_points(data)[0][1] == pytest.approx(HIGH)
    assert pwl_points(data)[-1][1] == pytest.approx(LOW)


#=== Enable arcs ===============================================================


# With the slowest table slew the enable must be closed before D turns, and D
# settled before the enable opens again.
def test_enable_run_keeps_its_edges_apart():
    body, ramp = cells.enable_body(LATCH, TT, SLEWS[-1], LOADS[0])
    for close, turn, opening in cells.enable_times():
        assert close + ramp < turn
        assert turn + ramp < opening
    enable, data = source(body, "G"), source(body, "D")
    assert enable[0][1] == pytest.approx(HIGH)
    assert data[0][1] == pytest.approx(LOW)
    assert data[-1][1] == pytest.approx(LOW)


def enable_waves(q_rises_first=True, ramp=20e-12):
    """Q and Q_N that move 100 ps after each opening edge."""
    halves = cells.enable_times()
    stop = halves[-1][2] + cells.WINDOW
    times = [0.0]
    q = [0.72]
    for index, (_, _, opening) in enumerate(halves):
        up = (index == 0) == q_rises_first
        start, end = (0.72, 1.18) if up else (1.18, 0.72)
        times += [opening, opening + 100e-12, opening + 140e-12]
        q += [start, (start + end) / 2, end]
    times.append(stop)
    q.append(q[-1])
    rows = ["time v(q) v(q_n) i(vg) i(vg_n)"]
    for time, value in zip(times, q):
        rows.append(f"{time:.9g} {value:.6g} {1.9 - value:.6g} 0 0")
    return "\n".join(rows) + "\n"


def test_enable_delays_from_the_opening_edges():
    ramp = 20e-12
    found = cells.enable_measure(LATCH, TT, enable_waves(ramp=ramp), ramp)
    assert set(found["tables"]) == {("Q", "rise"), ("Q_N", "fall"), ("Q", "fall"), ("Q_N", "rise")}
    delay, slew, _, _ = found["tables"][("Q", "rise")]
    assert delay == pytest.approx(100e-12 - ramp / 2, abs=0.5e-12)
    # 20 % at 40 ps on the first segment, 80 % at 124 ps on the second
    assert slew == pytest.approx(84e-12, abs=0.5e-12)


def test_output_that_moves_against_the_stored_value_fails():
    ramp = 20e-12
    with pytest.raises(CharacteriseError, match="falls when G opens on a rising data input"):
        cells.enable_measure(LATCH, TT, enable_waves(q_rises_first=False, ramp=ramp), ramp)


#=== Setup and hold ============================================================


@pytest.mark.parametrize("kind, offset", [("setup", 40e-12), ("setup", -20e-12),
                                          ("hold", 40e-12), ("hold", -20e-12)])
def test_constraint_offset_is_between_the_middles(kind, offset):
    body, stop = cells.constraint_body(LATCH, TT, kind, True, 0.06, 0.12, offset)
    closing = mid_time(source(body, "G"))
    turning = mid_time(source(body, "D"))
    assert closing == pytest.approx(cells.CONSTRAINT_CLOSE, abs=1e-15)
    expected = closing - offset if kind == "setup" else closing + offset
    assert turning == pytest.approx(expected, abs=1e-15)
    assert stop == pytest.approx(closing + cells.CONSTRAINT_EDGE)


@pytest.mark.parametrize("kind, rising, old", [("setup", True, 0), ("setup", False, 1),
                                               ("hold", True, 0), ("hold", False, 1)])
def test_constraint_run_opens_on_the_old_value(kind, rising, old):
    body, _ = cells.constraint_body(LATCH, TT, kind, rising, 0.06, 0.06, 30e-12)
    data = source(body, "D")
    assert data[0][1] == pytest.approx(HIGH if old else LOW)
    assert data[-1][1] == pytest.approx(LOW if old else HIGH)
    assert source(body, "G")[0][1] == pytest.approx(HIGH)


def stored_waves(before, after, stop):
    return (f"time v(q) v(q_n)\n0 {0.9 + before / 2} {0.9 - before / 2}\n"
            f"{cells.START} {0.9 + before / 2} {0.9 - before / 2}\n"
            f"{stop} {0.9 + after / 2} {0.9 - after / 2}\n")


@pytest.mark.parametrize("after, value, passes", [
    (0.2005, 1, True),          # just over half of 0.4 V
    (0.1995, 1, False),         # just under
    (-0.39, 1, False),          # the other value
    (-0.2005, 0, True),
    (-0.1995, 0, False),
    (0.39, 0, False),
])
def test_stored_at_its_limits(after, value, passes):
    assert cells.stored(LATCH, stored_waves(0.4, after, 3e-9), 3e-9, value) is passes


@pytest.mark.parametrize("before", [0.4, -0.4])
def test_stored_takes_the_open_difference_of_either_sign(before):
    assert cells.stored(LATCH, stored_waves(before, 0.25, 3e-9), 3e-9, 1)
    assert not cells.stored(LATCH, stored_waves(before * 2, 0.25, 3e-9), 3e-9, 1)


def glitch_waves(before, dip, stop):
    """Q - Q_N at before, moved by dip at 1 ns and back by stop."""
    rows = [(0, before), (cells.START, before), (1e-9, before + dip), (stop, before)]
    return "time v(q) v(q_n)\n" + "".join(f"{time} {0.9 + value / 2} {0.9 - value / 2}\n"
                                          for time, value in rows)


# A held output may move by half its open difference and no more, either way
@pytest.mark.parametrize("before, dip, passes", [(0.4, -0.199, True), (0.4, -0.201, False),
                                                 (-0.4, 0.199, True), (-0.4, 0.201, False)])
def test_steady_output_at_its_limit(before, dip, passes):
    value = 1 if before > 0 else 0
    text = glitch_waves(before, dip, 3e-9)
    assert cells.stored(LATCH, text, 3e-9, value, steady=True) is passes
    assert cells.stored(LATCH, text, 3e-9, value)


@pytest.mark.parametrize("text, message", [
    ("time v(q) v(q_n)\n0 0.9 0.9\n2e-10 0.9 0.9\n3e-9 1.1 0.7\n", "equal while open"),
    ("time v(q)\n0 0.9\n2e-10 0.9\n3e-9 1.1\n", "no column v\\(Q_N\\)"),
    ("time v(q) v(q_n)\n0 0.9 x\n2e-10 0.9 0.7\n3e-9 1.1 0.7\n", "holds 'x'"),
    ("time v(q) v(q_n)\n0 1.1 0.7\n2e-10 1.1 0.7\n1e-9 1.1 0.7\n", "not sampled"),
])
def test_stored_refuses_what_it_cannot_read(text, message):
    with pytest.raises(CharacteriseError, match=message):
        cells.stored(LATCH, text, 3e-9, 1)


# The setup search takes the least passing offset; a latch that stores the
# new value from 37 ps ahead of the closing edge is found within a step of
# the bracket over 2 ** STEPS.
def test_constraint_search_finds_the_boundary(monkeypatch):
    seen = []

    def passes(runner, cell, corner, netlists, kind, rising, constrained, related, offset):
        seen.append(offset)
        return offset >= 37e-12

    monkeypatch.setattr(cells, "constraint_passes", passes)
    found = cells.constraint(None, LATCH, TT, [], "setup", True, 0.06, 0.06)
    good, bad = cells.CONSTRAINT_BRACKET
    assert seen[:2] == [good, bad]
    assert 37e-12 <= found <= 37e-12 + (good - bad) / 2 ** cells.STEPS
    assert len(seen) == 2 + cells.STEPS


def test_constraint_bracket_that_never_stores_fails(monkeypatch):
    monkeypatch.setattr(cells, "constraint_passes", lambda *args: False)
    with pytest.raises(CharacteriseError, match="passing end"):
        cells.constraint(None, LATCH, TT, [], "hold", False, 0.06, 0.06)


#=== Liberty and Verilog =======================================================

KEYS = [("D", "Q", "rise"), ("D", "Q", "fall"), ("D", "Q_N", "rise"), ("D", "Q_N", "fall"),
        ("G", "Q", "rise"), ("G", "Q", "fall"), ("G", "Q_N", "rise"), ("G", "Q_N", "fall")]
SETUP = {("setup", "rise"): 51e-12, ("setup", "fall"): 49e-12,
         ("hold", "rise"): -47e-12, ("hold", "fall"): -45e-12}


def results(constraints=SETUP):
    grid = lambda base: [[(base + 10 * i + j) * 1e-12 for j in range(len(LOADS))]
                         for i in range(len(SLEWS))]
    tables = {"delay": {}, "slew": {}, "capacitance": {}}
    for number, key in enumerate(KEYS):
        tables["delay"][key] = grid(100 * (number + 1))
        tables["slew"][key] = [[30e-12] * len(LOADS) for _ in SLEWS]
    for pin in ("D", "D_N", "G", "G_N"):
        for kind in ("rise", "fall"):
            tables["capacitance"][(pin, kind)] = 9e-15
    static = {"vbn": 0.66, "states": [{"state": state, "current": 115e-6, "levels": {}}
                                      for state in cells.states(LATCH)]}
    found = {key: [[value] * len(CONSTRAINT_SLEWS) for _ in CONSTRAINT_SLEWS]
             for key, value in constraints.items()}
    return {"cml_dlat_x1": {"tables": tables, "static": static, "bias_capacitance": 9e-15,
                            "max_load_pf": {"D": 0.03}, "constraints": found}}


@pytest.fixture
def written(tmp_path):
    path = tmp_path / "latch_tt.lib"
    liberty.write(path, TT, [LATCH], results(), "cases")
    return path


def test_liberty_holds_the_latch_and_its_checks(written):
    cell = liberty.read(written).one("cell", "cml_dlat_x1")
    latch = cell.one("latch")
    assert latch.args == ["IQ", "IQN"]
    assert latch.attributes == {"enable": "G", "data_in": "D"}
    data = cell.one("pin", "D")
    kinds = {timing.attributes["timing_type"]: timing for timing in data.find("timing")}
    assert set(kinds) == {"setup_falling", "hold_falling"}
    assert kinds["setup_falling"].one("rise_constraint").table() == [[0.051]]
    assert kinds["hold_falling"].one("fall_constraint").table() == [[-0.045]]
    (enable,) = [timing for timing in cell.one("pin", "Q").find("timing")
                 if timing.attributes["related_pin"] == "G"]
    assert enable.attributes["timing_type"] == "rising_edge"
    assert enable.attributes["timing_sense"] == "non_unate"
    whens = [group.attributes["when"] for group in cell.find("leakage_power")]
    assert "!D&D_N&!G&G_N&Q&!Q_N" in whens


def test_incomplete_constraint_table_is_not_written(tmp_path):
    found = results({key: value for key, value in SETUP.items() if key != ("hold", "fall")})
    with pytest.raises(CharacteriseError, match="hold fall table is incomplete"):
        liberty.write(tmp_path / "cut.lib", TT, [LATCH], found, "cases")


def test_verilog_latch_with_its_checks(written, tmp_path):
    path, = verilog.write(written, tmp_path / "v")
    text = path.read_text()
    assert "reg IQ;" in text
    assert re.search(r"always @\(\*\)\s+if \(G\)\s+IQ = D;", text)
    assert "assign Q = IQ;" in text and "assign Q_N = IQN;" in text
    # each check is the greater of its rise and fall tables
    assert "$setup(D, negedge G, 0.051000);" in text
    assert "$hold(negedge G, D, -0.045000);" in text
    # entry (2, 2) of G to Q: 500 + 22 and 600 + 22 ps
    assert "(posedge G => (Q : D)) = (0.522000, 0.622000);" in text


@pytest.mark.parametrize("order", [(51e-12, 53e-12), (53e-12, 51e-12)])
def test_verilog_setup_is_the_greater_either_order(tmp_path, order):
    constraints = dict(SETUP)
    constraints[("setup", "rise")], constraints[("setup", "fall")] = order
    path = tmp_path / "order.lib"
    liberty.write(path, TT, [LATCH], results(constraints), "cases")
    text = verilog.write(path, tmp_path / "v")[0].read_text()
    assert "$setup(D, negedge G, 0.053000);" in text


@pytest.mark.parametrize("old, new, message", [
    ("timing_type : setup_falling;", "timing_type : recovery_falling;", "recovery_falling arc"),
    ('enable : "G";', "", "needs two state names, an enable and a data_in"),
    ("timing_type : rising_edge;", "timing_type : falling_edge;", "falling_edge, which the writer"),
])
def test_verilog_refuses_what_it_does_not_model(written, tmp_path, old, new, message):
    written.write_text(written.read_text().replace(old, new))
    with pytest.raises(CharacteriseError, match=message):
        verilog.write(written, tmp_path / "v")


def test_summary_gives_setup_and_hold_in_ps():
    found = results()["cml_dlat_x1"]
    found["static"]["states"] = [{"state": state, "current": 115e-6,
                                  "levels": {"Q": 1.18 if state["IQ"] else 0.72,
                                             "Q_N": 0.72 if state["IQ"] else 1.18}}
                                 for state in cells.states(LATCH)]
    found["toggle_ghz"] = {"D": 2.0}
    figures = summary(LATCH, TT, found)
    assert figures["constraint_ps"]["setup/rise"] == pytest.approx(51.0)
    assert figures["constraint_ps"]["hold/fall"] == pytest.approx(-45.0)
    assert figures["swing_mv"] == pytest.approx(460.0)
