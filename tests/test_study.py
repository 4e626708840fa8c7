#-------------------------------------------------------------------------------
# test_study.py       judging code of the sizing study
#-------------------------------------------------------------------------------

import math
import sys

import pytest

from bench import ROOT
from ignis_cml.characterise import CharacteriseError

sys.path.insert(0, str(ROOT / "benches" / "study"))

import and2_tall     # noqa: E402
import buffer_study  # noqa: E402
import stack_study   # noqa: E402


def divider_wave(folder, clock, toggles_every=2, short=None, stop_after=None, tau=20e-12, step=1e-12):
    """Q and Q_N as first-order edges that change every toggles_every half clock periods."""
    half = 0.5 / clock
    periods = stack_study.SKIP + stack_study.PERIODS
    rows = ["time v(q) v(qn)"]
    level, time, high, low = 0.88, 0.0, 1.18, 0.88
    while time <= periods / clock:
        index = int(time / (half * toggles_every))
        target = high if index % 2 else low
        if stop_after is not None and index >= stop_after:
            target = high
        if short and index == short[0]:
            target = short[1]
        level = target + (level - target) * math.exp(-step / tau)
        rows.append(f"{time:.6g} {level:.6g} {high + low - level:.6g}")
        time += step
    (folder / "case").mkdir(exist_ok=True)
    (folder / "case" / "wave.txt").write_text("\n".join(rows) + "\n")


#=== Levels ====================================================================


@pytest.mark.parametrize("pairs", [[(1.18, 0.88), (0.90, 1.17)], [(0.90, 1.17), (1.18, 0.88)]])
def test_worst_levels_in_either_order(pairs):
    expected = [1, 0] if pairs[0][0] > pairs[0][1] else [0, 1]
    found = stack_study.levels(1.2, pairs, expected)
    assert found["voh"] == pytest.approx(0.03)
    assert found["vol"] == pytest.approx(0.30)
    assert found["swing"] == pytest.approx(0.27)
    assert found["wrong"] == 0


def test_wrong_side_is_counted():
    assert stack_study.levels(1.2, [(0.88, 1.18)], [1])["wrong"] == 1


@pytest.mark.parametrize("change, closed", [
    ({}, True),
    ({"voh": 0.0401}, False),
    ({"vol": 0.2499}, False),
    ({"swing": 0.2499}, False),
    ({"swing_max": 0.4001}, False),
    ({"wrong": 1}, False),
])
def test_closed_levels_at_their_limits(change, closed):
    found = {"voh": 0.040, "vol": 0.250, "swing": 0.250, "swing_max": 0.400, "wrong": 0}
    found.update(change)
    assert stack_study.closed(found) is closed


#=== Divider ===================================================================


def test_divider_that_divides_passes(tmp_path):
    divider_wave(tmp_path, 1.28e9)
    worst, crossings, passes = stack_study.divider_pass(str(tmp_path), "case", 1.28)
    assert passes
    assert worst > 0.25


def test_output_at_the_clock_rate_fails(tmp_path):
    divider_wave(tmp_path, 1.28e9, toggles_every=1)
    assert not stack_study.divider_pass(str(tmp_path), "case", 1.28)[2]


def test_output_that_stops_fails(tmp_path):
    divider_wave(tmp_path, 1.28e9, stop_after=6)
    assert not stack_study.divider_pass(str(tmp_path), "case", 1.28)[2]


def test_one_short_bit_fails_the_divider(tmp_path):
    divider_wave(tmp_path, 1.28e9, short=(9, 1.10))
    worst, _, passes = stack_study.divider_pass(str(tmp_path), "case", 1.28)
    assert worst < 0.25
    assert not passes


#=== Buffer ====================================================================


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        buffer_study.judge(tmp_path / "none.txt", 1.28e9)


def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(a1) v(an1)\n0 1.1 0.9\n1e-12 x 0.9\n")
    with pytest.raises(CharacteriseError, match="holds 'x'"):
        buffer_study.judge(path, 1.28e9)


#=== Tall-strip and2 ===========================================================

from ignis_cml import stick  # noqa: E402

CHOSEN = (3, 4, 4, 1.0)


# The committed cell is the second cut's chosen case, so the study's figures
# hold for it: the same strips, finger width and load halves.
def test_committed_and2_is_the_chosen_case(monkeypatch):
    monkeypatch.setattr(and2_tall, "CUT", and2_tall.CUTS["second"])
    monkeypatch.setattr(and2_tall, "HALF", and2_tall.CUTS["second"]["half"])
    committed = stick.read(ROOT / "cells" / "cml_and2_x1" / "cml_and2_x1.stick")
    studied = stick.parse(and2_tall.stick_text("cml_and2_x1", *CHOSEN), "chosen")
    assert len(committed.strips) == len(studied.strips) == 2
    for ours, theirs in zip(committed.strips, studied.strips):
        assert (ours.kind, ours.width) == (theirs.kind, theirs.width)
        assert [(type(item).__name__, item.net) for item in ours.items] == \
               [(type(item).__name__, item.net) for item in theirs.items]
    assert sorted((r.name, r.length, r.left, r.right) for r in committed.resistors) == \
           sorted((r.name, r.length, r.left, r.right) for r in studied.resistors)


# The first cut's tail strip has two fingers and the second cut's four.
@pytest.mark.parametrize("cut, fingers", [("first", 2), ("second", 4)])
def test_tail_fingers_of_each_cut(monkeypatch, cut, fingers):
    monkeypatch.setattr(and2_tall, "CUT", and2_tall.CUTS[cut])
    monkeypatch.setattr(and2_tall, "HALF", and2_tall.CUTS[cut]["half"])
    tail = stick.parse(and2_tall.stick_text("c", *CHOSEN), "cut").strips[0]
    assert [item.net for item in tail.items[1::2]] == ["VBN"] * fingers
    assert f"ng={fingers}" in and2_tall.schematic_text("c", *CHOSEN).splitlines()[1]


@pytest.mark.parametrize("upper, lower, lower_n", [(8, 8, 8), (9, 7, 8), (10, 5, 4), (9, 8, 3)])
def test_strip_needs_odd_upper_and_even_lower(upper, lower, lower_n):
    with pytest.raises(ValueError, match="must be odd"):
        and2_tall.strip_lines(upper, lower, lower_n)


def test_strip_runs_from_z_to_z_n():
    lines = and2_tall.strip_lines(5, 6, 4)
    diffusions = [line.split()[1] for line in lines if line.split()[0] == "sd"]
    gates = [line.split()[1] for line in lines if line.split()[0] == "gate"]
    assert diffusions[0] == "Z" and diffusions[-1] == "Z_N"
    assert gates == ["B_N"] * 4 + ["A_N"] * 5 + ["B"] * 6 + ["A"] * 5


LEVELS = {"voh_drop_mv": 30.0, "vol_drop_mv": 280.0, "swing_mv": 270.0}


@pytest.mark.parametrize("change, closed", [
    ({}, True),
    ({"voh_drop_mv": 40.0}, True), ({"voh_drop_mv": 40.01}, False),
    ({"vol_drop_mv": 250.0}, True), ({"vol_drop_mv": 249.99}, False),
    ({"swing_mv": 250.0}, True), ({"swing_mv": 249.99}, False),
    ({"swing_mv": 400.0}, True), ({"swing_mv": 400.01}, False),
])
def test_and2_levels_closed_at_their_limits(change, closed):
    assert and2_tall.closed({**LEVELS, **change}) is closed


# A wire on track 7 joins at least two pads, so three fingers take theirs on
# the outer gates.
@pytest.mark.parametrize("upper, pads", [(3, [0, 2]), (5, [1, 3])])
def test_upper_pads_of_a_narrow_pair(upper, pads):
    lines = and2_tall.strip_lines(upper, 4, 4)
    gates = [line for line in lines if line.split()[0] == "gate" and line.split()[1] == "A"]
    assert [index for index, line in enumerate(gates) if "pad=7" in line] == pads
