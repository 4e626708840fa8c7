#-------------------------------------------------------------------------------
# test_second_stack.py  judging code of the 0.40 VDD stacked study
#-------------------------------------------------------------------------------

import math
import sys

import pytest

from bench import ROOT
from ignis_cml.characterise import CharacteriseError
from ignis_cml.characterise.waveform import Waves

sys.path.insert(0, str(ROOT / "benches" / "study"))

import second_stack  # noqa: E402
from second_stack import StudyError  # noqa: E402


def wave_text(names, level_at, stop, tau=10e-12, step=2e-12, high=1.18, low=0.78):
    """An output pair that settles with tau toward level_at(time): 1 high, 0 low,
    or a level in volts."""
    rows = ["time " + " ".join(f"v({name})" for name in names)]
    level, time = high, 0.0
    while time <= stop:
        target = level_at(time)
        target = {1: high, 0: low}.get(target, target)
        level = target + (level - target) * math.exp(-step / tau)
        rows.append(f"{time:.6g} {level:.6g} {high + low - level:.6g}")
        time += step
    return "\n".join(rows) + "\n"


def divider_waves(clock, per_period=1, swing=0.40, stop_after=None, short=None, periods=None):
    period = 1 / clock
    periods = periods or second_stack.SKIP + second_stack.PERIODS + 0.1
    high, low = 1.18, 1.18 - swing

    def level_at(time):
        index = int(time / (period / per_period))
        if stop_after is not None and index >= stop_after:
            return 1
        if short and index == short[0]:
            return short[1]
        return index % 2

    return Waves(wave_text(["q", "qn"], level_at, periods * period, high=high, low=low))

#=== Levels ====================================================================


@pytest.mark.parametrize("pairs, expected", [
    ([(1.19, 0.75), (0.78, 1.16)], [1, 0]),
    ([(0.78, 1.16), (1.19, 0.75)], [0, 1]),
])
def test_worst_levels_in_either_order(pairs, expected):
    found = second_stack.levels(1.2, pairs, expected)
    assert found["voh"] == pytest.approx(0.04)
    assert found["vol"] == pytest.approx(0.42)
    assert found["swing"] == pytest.approx(0.38)
    assert found["swing_max"] == pytest.approx(0.44)
    assert found["wrong"] == 0


def test_wrong_side_is_counted():
    assert second_stack.levels(1.2, [(0.78, 1.18)], [1])["wrong"] == 1


@pytest.mark.parametrize("expected", [[], [1, 0, 1]])
def test_levels_without_one_expected_value_a_vector_fail(expected):
    with pytest.raises(StudyError):
        second_stack.levels(1.2, [(1.19, 0.75), (0.78, 1.16)], expected)


@pytest.mark.parametrize("change, closed", [
    ({}, True),
    ({"voh": 0.0401}, False),
    ({"vol": 0.3499}, False),
    ({"swing": 0.3499}, False),
    ({"swing_max": 0.6431}, False),
    ({"wrong": 1}, False),
])
def test_closed_levels_at_their_limits(change, closed):
    found = {"voh": 0.040, "vol": 0.350, "swing": 0.350, "swing_max": 0.643, "wrong": 0}
    found.update(change)
    assert second_stack.closed(found) is closed

#=== Headroom ==================================================================

GROUPS = {"tail": ["xt"], "data": ["xd", "xdn"]}


def vector(tail, xd, xdn):
    return {"xt": tail, "xd": xd, "xdn": xdn}


@pytest.mark.parametrize("order", [1, -1])
def test_least_headroom_in_either_order(order):
    vectors = [vector((0.10, 1e-4), (0.05, 1e-4), (0.60, 1e-8)),
               vector((-0.02, 1e-4), (0.60, 1e-8), (-0.03, 1e-4))][::order]
    found = second_stack.headroom(vectors, GROUPS)
    assert found == {"tail": pytest.approx(-0.02), "data": pytest.approx(-0.03)}


@pytest.mark.parametrize("parts", [["xd", "xdn"], ["xdn", "xd"]])
def test_on_device_is_the_one_with_the_current(parts):
    vectors = [vector((0.10, 1e-4), (0.04, 9e-5), (-0.10, 1e-5))]
    assert second_stack.headroom(vectors, {"data": parts})["data"] == pytest.approx(0.04)


@pytest.mark.parametrize("current, counted", [(0.5e-4, True), (0.4999e-4, False)])
def test_branch_counts_from_half_the_tail_current(current, counted):
    vectors = [vector((0.10, 1e-4), (-0.20, current), (0.60, 1e-8)),
               vector((0.10, 1e-4), (0.05, 1e-4), (0.60, 1e-8))]
    found = second_stack.headroom(vectors, GROUPS)["data"]
    assert found == pytest.approx(-0.20 if counted else 0.05)


def test_group_that_never_carries_the_tail_fails():
    vectors = [vector((0.10, 1e-4), (0.05, 1e-6), (0.60, 1e-8))]
    with pytest.raises(StudyError, match="data"):
        second_stack.headroom(vectors, GROUPS)

#=== Capacitance and rates =====================================================


@pytest.mark.parametrize("rise, fall", [(-2e-15, 3e-15), (3e-15, -2e-15)])
def test_capacitance_takes_the_larger_edge(rise, fall):
    assert second_stack.capacitance(rise, fall) == pytest.approx(3e-15 / 0.31)


@pytest.mark.parametrize("passes, rate", [
    ({1.0: True, 2.0: True, 1.5: False}, 2.0),
    ({2.0: True, 1.0: True, 2.5: False}, 2.0),
    ({1.0: False, 2.0: False}, None),
])
def test_highest_passing_rate(passes, rate):
    assert second_stack.highest(passes) == rate

#=== Figures ===================================================================


def test_figures_read_each_once(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("state0_q = 0.728121\nstate0_q_room = -2.1E-01\n")
    assert second_stack.figures(log, ["state0_q", "state0_q_room"]) == \
        {"state0_q": pytest.approx(0.728121), "state0_q_room": pytest.approx(-0.21)}


@pytest.mark.parametrize("text, match", [
    ("state0_qn = 1.19\n", "printed 0 times"),
    ("state0_q = 0.72\nstate0_q = 0.73\n", "printed 2 times"),
    ("state0_q = 0Note: Starting dynamic gmin stepping\n", "no number"),
    ("state0_q = nan\n", "not finite"),
])
def test_missing_or_garbled_figure_fails(tmp_path, text, match):
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(StudyError, match=match):
        second_stack.figures(log, ["state0_q"])


def test_missing_log_fails(tmp_path):
    with pytest.raises(StudyError, match="cannot read"):
        second_stack.figures(tmp_path / "none.log", ["state0_q"])

def static_log(path, weak, full):
    """Two vectors, the first at the weakest and the second at full drive; each
    holds (z, zn, supply)."""
    lines = []
    for n, (z, zn, supply) in enumerate((weak, full)):
        lines += [f"vector{n}_z = {z}", f"vector{n}_zn = {zn}", f"vector{n}_supply = {supply}",
                  f"vector{n}_xt_room = 0.1", f"vector{n}_xt_current = {supply}"]
    path.write_text("\n".join(lines) + "\n")
    return second_stack.static(path, 1.2, "vector", 2, ("z", "zn"), {"tail": ["xt"]}, [1])


@pytest.mark.parametrize("order", [1, -1])
def test_static_takes_levels_at_the_weakest_drive_and_worst_of_both(tmp_path, order):
    weak, full = [(1.19, 0.75, 1.1e-4), (1.20, 0.70, 1.2e-4)][::order]
    found = static_log(tmp_path / "run.log", weak, full)
    assert found["voh"] == pytest.approx(1.2 - weak[0])
    assert found["swing"] == pytest.approx(weak[0] - weak[1])
    assert found["swing_max"] == pytest.approx(0.50)
    assert found["supply"] == pytest.approx(1.2e-4)


def test_wrong_side_at_full_drive_is_counted(tmp_path):
    found = static_log(tmp_path / "run.log", (1.19, 0.75, 1e-4), (0.70, 1.20, 1e-4))
    assert found["wrong"] == 1
    assert not second_stack.closed(found)


def test_charges_over_the_input_swing(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("d_charge_rise = -3.1e-15\nd_charge_fall = 2.9e-15\n")
    assert second_stack.charges(log, "d")["d"] == pytest.approx(10e-15)
    log.write_text("d_charge_rise = -3.1e-15\n")
    with pytest.raises(StudyError, match="d_charge_fall"):
        second_stack.charges(log, "d")

#=== Divider and toggle ========================================================

CLOCK = 1.28e9


def judge(waves, per_period=1):
    return second_stack.toggle_judge(waves, "q", "qn", 1 / CLOCK, per_period)


def test_divider_that_divides_passes():
    worst, crossings, passes = judge(divider_waves(CLOCK))
    assert passes
    assert crossings == second_stack.PERIODS
    assert worst == pytest.approx(0.40, abs=0.005)


@pytest.mark.parametrize("swing, passes", [(0.255, True), (0.245, False)])
def test_opening_just_past_its_limit(swing, passes):
    assert judge(divider_waves(CLOCK, swing=swing))[2] is passes


def test_output_at_the_clock_rate_fails_the_divider():
    assert not judge(divider_waves(CLOCK, per_period=2))[2]


def test_output_at_twice_a_period_passes_the_toggle():
    assert judge(divider_waves(CLOCK, per_period=2), per_period=2)[2]


def test_output_that_stops_fails():
    assert not judge(divider_waves(CLOCK, stop_after=6))[2]


def test_output_that_never_starts_fails():
    assert judge(divider_waves(CLOCK, stop_after=1)) == (0.0, 0, False)


def test_one_short_bit_fails():
    worst, _, passes = judge(divider_waves(CLOCK, short=(9, 1.01)))
    assert worst < 0.25
    assert not passes


def test_cut_waveform_fails():
    with pytest.raises(CharacteriseError, match="spans"):
        judge(divider_waves(CLOCK, periods=10))


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(StudyError, match="cannot read"):
        second_stack.read_waves(tmp_path / "wave.txt")


def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(q) v(qn)\n0 1.1 0.9\n1e-12 x 0.9\n2e-12 1.1 0.9\n")
    with pytest.raises(CharacteriseError, match="holds 'x'"):
        second_stack.read_waves(path)

#=== mux PRBS7 =================================================================

RATE = 2.56


def mux_waves(flip=None, delay=60e-12, swing=0.40, bits_long=None):
    bit = 1 / (RATE * 1e9)
    bits = second_stack.pattern()
    if flip is not None:
        bits[flip] ^= 1
    count = bits_long or len(bits)

    def level_at(time):
        index = int((time - delay) / bit)
        return bits[min(max(index, 0), len(bits) - 1)]

    return Waves(wave_text(["zm", "znm"], level_at, count * bit, low=1.18 - swing))


def test_prbs7_through_the_mux_passes():
    worst, errors, passes = second_stack.mux_judge(mux_waves(), RATE)
    assert (errors, passes) == (0, True)
    assert worst == pytest.approx(0.40, abs=0.005)


def test_flipped_bit_is_an_error():
    worst, errors, passes = second_stack.mux_judge(mux_waves(flip=40), RATE)
    assert errors == 1
    assert not passes


@pytest.mark.parametrize("swing, passes", [(0.255, True), (0.245, False)])
def test_mux_opening_just_past_its_limit(swing, passes):
    assert second_stack.mux_judge(mux_waves(swing=swing), RATE)[2] is passes


def test_cut_mux_waveform_fails():
    with pytest.raises(StudyError, match="ends"):
        second_stack.mux_judge(mux_waves(bits_long=100), RATE)

#=== Decks =====================================================================

DECK = """* clash
vstop  stop   0      1
vn     n      0      1
xa     n      tan    out    0      cell   w=1u
.control
set stop = 1
let n = 0
.endc
"""


def test_nodes_named_like_control_names_are_found():
    assert second_stack.clashes(DECK) == ["n", "stop", "tan"]


def test_deck_without_control_section_fails():
    with pytest.raises(StudyError, match="control"):
        second_stack.clashes("* no control\nv1 a 0 1\n")


@pytest.mark.parametrize("cell, rate", [("divider", 1.28), ("mux", 2.56), ("xor", 0.64)])
def test_study_decks_take_their_corner_and_case(cell, rate):
    text, _ = second_stack.deck_text(cell, "ff", 0, rate)
    for line in (".param vdd=1.32", ".lib cornerMOSlv.lib mos_ff", ".lib cornerRES.lib res_bcs",
                 ".lib cornerCAP.lib cap_bcs", ".temp -40",
                 ".param vih=0.04 vil=0.35 edge=30p wire=2f link=5f"):
        assert line in text.split("\n")
    assert ".param tail=4 " in text


def test_divider_width_estimate():
    assert second_stack.slices("divider", second_stack.divider(16, 6, 8)) == 68
    assert second_stack.slices("xor", second_stack.xor(2, 1)) == 20


#=== Corner decks ==============================================================


def test_corner_deck_at_ff():
    text = (ROOT / "benches" / "study" / "second_divider.sp").read_text()
    lines = second_stack.corner_deck(text, "ff").splitlines()
    for line in (".param vdd=1.32", ".lib cornerMOSlv.lib mos_ff", ".lib cornerRES.lib res_bcs",
                 ".lib cornerCAP.lib cap_bcs", ".temp -40"):
        assert line in lines


def test_corner_deck_without_its_temperature_fails():
    text = (ROOT / "benches" / "study" / "second_divider.sp").read_text().replace(".temp 25", "")
    with pytest.raises(SystemExit, match="'.temp 25' found 0 times"):
        second_stack.corner_deck(text, "ss")
